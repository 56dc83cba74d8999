# khuri-shaper

khuri-shaper is a noise-shaping SAR ADC, delivered as a hard IP
block for an industrial strain and pressure sensor chip on IHP SG13G2. It
converts a 2 kHz band at an oversampling ratio of 32 (128 kS/s from a
2.048 MHz clock, sixteen cycles a conversion) and is built from sg13_lv MOS,
MIM capacitors and poly resistors on a 1.2 V supply (1.08 to 1.32 V, −40 to
105 °C). Full scale is 2 V peak-to-peak differential against a 1.0 V
reference, so one 10-bit LSB is 1.953 mV.

A differential 10-bit bottom-plate capacitor DAC samples the input and runs
the search against one comparator. After the last decision one more DAC step
applies the final bit, so that the top plates hold the conversion's true
residue. A fully differential op-amp moves that residue into the integrator
capacitor C3, and during the next conversion the integrator output drives the
comparator's second input pair. This error feedback gives the noise transfer
function 1 − z⁻¹ (leaky by 1 − k, with k ≈ 0.9).

A second-order mode, selected by the static input `order2`, adds one held
residue capacitor per side, a pair used in turn. After the integration the
held capacitor copies the integrator output S[n], and before the next
decisions the one that holds S[n−1] is switched into the feedback path in the
positive sense, so that the comparator sees F[n+1] = S[n] + g (S[n] − c S[n−1])
with g = 1 (H = C3 / 2) and c = 1 by construction. The noise transfer function
becomes (1 − z⁻¹)² / (1 − (1 − k)(2z⁻¹ − z⁻²)).

## 1. Block diagram

```
 vinp ─┐    ┌──────── cdac (2 × 1024 Cu) ───────┐ topp/topn    ┌────────┐ pair 1 ┌────────┐
 vinn ─┴─▶  │ input / vref / vssa switch per bit │─────────────▶│        │───────▶│        │
 vref ───▶  └────────────────▲──────────────────┘   integrate  │ preamp │        │ latch  │─▶ cmp
                             │ dac[9:0]             ──────────▶ │        │ pair 2 │ (SA+SR)│
 clk, rst_n, pd, ─▶ sequencer ┤                    integrator  │        │◀─ out ─┘        │
 order2                      │                    opamp + C3  └────────┘        └────▲───┘
 dout, valid, ovr, ready ◀───┘ track, top_reset,   + held H a/b                          cmp_clk
                               integrate, int_reset, copy[1:0], transfer[1:0], cmp_clk, analog_pd
 bias: constant-gm currents, start-up, power-down; vcm = 0.65 V from vref
```

## 2. Results

Every figure below comes from one `.ci/run` on a clean clone with an empty
HOME at commit ee8afb2 (exit 0: `ns_sar.toml` SIGNOFF OPEN, its two open
rows being those of `signoff/pending`; `opamp.toml` SIGNOFF PASS), read from
its report and run folders, unless a row names another run. Circuit figures come from ngspice with the op-amp's extracted layout
(capacitance only, parallel fingers merged and couplings under 1 fF grounded,
section 5) and the other blocks from their schematics with estimated wire
loads. Model figures come from the behavioural loop fed by block runs at the
same corner and seed.

| Row | Limit | typ | Worst (corner) | Source |
|---|---|---|---|---|
| SNDR, −1 dBFS at 601.6 Hz, 2 kHz band, ten seeds a corner (sndr; stretch 78 dB) | ≥ 72 dB | 80.7 to 87.8 | 80.4 (fast_hot) | model |
| SNDR in the second-order mode, same tone and seeds, own row (sndr2) | ≥ 72 dB | 80.7 to 86.9 | 80.2 (fast_hot) | model |
| Model against transistors, mean of eight codes at code 637.30 (agreement) | ≤ 1 LSB | 0 | typ only | model and extracted op-amp, dc |
| DAC residue after the final step, conversions 3 to 10 (residue) | ≤ 1.25 LSB | 0.703 | 0.757 (fast_hot) | transistors, dc |
| Mean of eight codes against the ideal transfer (conversion) | ≤ 1 LSB | 0.052 | 0.052 (every corner) | transistors, dc |
| Mean code error at Vdiff = −0.9 and +0.9 V (span) | ≤ 1 LSB | 0.05, 0.05 | typ only | transistors, span |
| First valid code after power-up, one input without mismatch, own row (first_code; with mismatch the first code can miss 1 LSB by several LSB) | ≤ 1 LSB | 0.302 | 0.302 (every corner) | transistors, dc |
| Active power from vdda, sequencer excluded (power; power_aim ≤ 150 uW at typ) | ≤ 300 uW | 148.1 | typ only (276.8 at fast_hot) | transistors, dc |
| Average vref current while converting, own row (reference_current) | ≤ 20 uA | 6.49 | 6.77 (fast_cold) | transistors, dc |
| Second-order run: pd release to the first valid code, own row (order2_first_time) | ≤ 10 us | 9.24 | typ only | transistors, dc |
| Second-order run: residue against code − input, own row (order2_residue) | ≤ 0.25 LSB | 0.0043 | typ only | transistors, dc |
| Second-order model against transistors at code 600.30, own row (order2_agreement) | ≤ 1 LSB | 0.125 | typ only | model and transistors, dc |
| Power-down current, vdda and vref (pd_current) | ≤ 5 uA | | 3.51 (fast_hot only) | transistors, pd |
| Op-amp DC gain (opamp_gain; opamp_leak_gain ≥ 68.4 dB) | ≥ 66 dB | 81.9 | 75.5 (slow_hot) | extracted, opamp |
| Op-amp gain with the choppers crossed, sign kept, own row (chopper_gain_crossed) | ≥ 2630 | 12398 | 5958 (slow_hot) | extracted, cm |
| Integrator settling to 0.25 LSB of a 0.2 V step, first order and copying (settling; settling_aim ≤ 200 ns pending) | ≤ 300 ns | 164.2 | 266.1 (slow_cold) | extracted, settle |
| Settling after a held capacitor's transfer of a 6-code step, own row (transfer_settling) | ≤ 1465 ns | 115.2 | 151.7 (slow_hot) | extracted, settle |
| Output CM moved by the int_reset release, own row (release_kick, pending) | ≤ 3.5 mV | 5.33 | 6.40 (fast_hot) | extracted, settle |
| DM phase margin, worst of five networks (dm_stability) | ≥ 60° | 70.1 | 61.0 (fast_hot, hold) | extracted, opamp |
| CM phase margin, worst of the five (cm_stability) | ≥ 45° | 51.4 | 48.7 (fast_cold, reset) | extracted, opamp |
| Static output CM against vcm over ten seeds, own row (cm_error, mean ± 3σ) | ±6 mV | −4.70 to 2.44 | −5.10 (fast_cold) to 3.40 (fast_hot) | extracted, cm |
| Wake-up to 10 mV of the output common mode, 5-cycle hold, wake bench without the DAC array (wakeup; stretch 3 us, missed at slow_cold in the whole converter) | ≤ 10 us | 2.49 | 2.91 (slow_cold) | transistors, wake |
| The same over ten seeds at typ, own row (wakeup_samples) | ≤ 10 us | 2.45 to 2.66 | typ only | transistors, wake |
| Bias start-up to 95% of its current (startup) | ≤ 5 us | 0.076 | 0.106 (slow_hot) | transistors, startup |
| Loop gain k, ten seeds a corner, own row (k; k_typ ≤ 1) | 0.75 to 1 | 0.888 to 0.918 | 0.875 to 0.930 (all corners) | block runs, model |
| Transfer gain g, ten seeds a corner, own row (g; g_typ) | 0.98 to 1.02 | 0.9984 to 1.0005 | 0.9982 (slow_hot) | block runs, model |
| Two-frame mean c̄ of the held capacitors, own row (c_mean) | 0.995 to 1.006 | 1.0005 to 1.0009 | 1.0014 (fast_hot) | block runs, model |
| Op-amp offset left by the choppers at the input, own row (offset_residual) | ≤ 0.03 LSB | 0.0009 to 0.0080 | 0.0126 (slow_hot) | block runs, model |
| Conversions to recover from four at 1.1 V, first order, own row (recovery) | ≤ 40 | 6 to 40 | 40 (typ) | model |
| The same in the second-order mode, 2 LSB band, own row (recovery2) | ≤ 40 | 9 to 19 | 19 (typ) | model |
| Sequencer testbench failures (logic_bench) | 0 | 0 of 7,948,908 checks, 4 listed misses | no corner | Icarus, logic |
| Unknown outputs after reset (logic_reset) | 0 | 0 | no corner | Icarus, logic |
| Detailed-route violations of the sequencer (flow_routing) | 0 | 0 | no corner | ORFS, flow |
| Worst setup slack, slow and fast Liberty, 5% derate (flow_setup) | ≥ 0 ns | | 59.44 (slow) | ORFS, flow |
| Worst hold slack, slow and fast Liberty, 5% derate (flow_hold) | ≥ 0 ns | | 0.119 (fast) | ORFS, flow |

The whole-converter statements in the first_code and wakeup rows and in
section 8 come from a one-off transistor run of `ns_sar_analog` (op-amp
extracted, other blocks from their schematics, sequencer co-simulated) at
every corner, and at slow_cold also with three mismatch samples. It is not
one of the project's benches, and no bench or make target repeats it.

The first-order converter runs at code 637.30 give codes 637 and 638 from the
third conversion on at every corner, and the model at typ gives the same mean
(637.25). The second-order run at typ gives the mean of its model within
0.125 LSB.

The drawn op-amp alone (`signoff run signoff/opamp.toml` in the same CI run,
SIGNOFF PASS) has no DRC error, its LVS matches 92 devices and 10 ports, its
area is 78,185 um² and its wiring 2341 fF; its own gain row gives 75.6 dB at
the worst corner. Its DC gain in the op-amp bench of `ns_sar.toml`,
extracted, is 81.9 dB at typ and 75.5 dB at slow_hot.

Active power depends on the corner, because the constant-gm bias moves every
current. The runs of the same CI run give the figures below; the op-amp's
share comes from the operating point of the `cm` deck.

| Corner | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Active power from vdda (uW) | 148.1 | 76.8 | 141.8 | 158.2 | 276.8 |
| Of it the op-amp (uW) | 99.6 | 50.4 | 96.3 | 105.9 | 189.3 |
| Average vref current (uA) | 6.49 | 6.37 | 6.27 | 6.77 | 6.67 |
| α, the top plates' charge-sharing ratio, mean of ten samples (typ without mismatch 0.950) | 0.950 | 0.956 | 0.955 | 0.945 | 0.944 |

Seven planted faults are patches applied to a copy of `ns_sar.toml`'s
project, and the CI run at ee8afb2 caught all seven (faults 7 of 7, 116 s):
the op-amp's slow load on the sense pairs' reference side (cm_error), the
inner chopper's crossed pair wired straight (chopper_gain_crossed), the
integrator reset across C3 (wakeup), C3 of two units (k_typ), an overload
counter not cleared and the mode taken at every conversion (logic_bench),
and a held capacitor of one unit (g_typ). An eighth, a cross-quad finger of the op-amp
joined to the other side, fails LVS in `opamp.toml` (faults 1 of 1 in the same run).

## 3. Interface

The converter's ports are listed in the table below. Logic levels are those
of the 1.2 V supply.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode vref / 2, each 0 to vref |
| vref | analog in | 1.0 V reference; vssa is the low reference |
| vdda, vssa | supply | analog supply and ground |
| clk | in | 2.048 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down, active high |
| order2 | in | second-order mode when high; static, taken when a wake-up wait ends |
| dout[9:0] | out | conversion result, offset binary (code 512 at 0 V) |
| valid | out | one-cycle strobe with each new dout |
| ovr | out | 32 end codes in a row; falls with the first code in range |
| ready | out | high once the wake-up wait is over |

The reference draws 6.3 to 6.8 uA on average while the converter runs (dc,
every corner), most of it from the low-resistance vcm divider, which is
switched in only while the top plates or the integrator are reset, and about
1.2 uA in power-down (pd bench, fast_hot). The ideal transfer is mean code =
512 + Vdiff / LSB.

After a release of pd the sequencer holds the integrator and both held
capacitors reset and the DAC top plates at vcm for 5 clock cycles (2.44 us)
before the first conversion, so the first valid code follows the release by
about 9.2 us. The first conversion after a reset starts no sooner than 22
cycles (10.7 us) after the release of rst_n, because vcm may start from 0 V
after a supply ramp. No code before the first conversion is marked valid. A
host that holds pd for 22 cycles after the release of rst_n gets the short
wait at its first release of pd. `order2` is taken at the start of the first
conversion after each wait and held until the next one.

## 4. Benches

Every bench feeds its circuit through a real source impedance with real edges
and loads each block with its next stage. The impedances are given below.

| Source | Impedance | Benches |
|---|---|---|
| vdda | 0.5 Ω, ramped from 0 V over 2 us | dc, span, pd |
| vref | 2 Ω | dc, span, pd |
| vinp, vinn | 100 Ω (sensor driver) | dc, span, pd |
| clk, rst_n, pd | 100 Ω, 1 ns edges, 20 fF | dc, span |
| sequencer outputs | 2 kΩ after each logic bridge (a small standard cell) | dc, span |
| static controls | 2 kΩ | pd |

The benches behind the rows are listed below. Each is one file under
`benches/`, and each prints the figures that its rows name.

| Bench | Circuit | Figures |
|---|---|---|
| dc | command `benches/dc.py`: the span deck at Vdiff = 0.24512 V (code 637.5), ten conversions from a supply ramp with the top plates and the integrator at 0 V, analysed by `ns_sar/conversion.py`; at typ also, beside it, the second-order mode at Vdiff = 0.17246 V (code 600.30) with rst_n released at 3 us and pd at 12 us, and the model's block runs and both its loops on the same inputs | residue_max_lsb, residue_error_lsb, mean_error_lsb, first_error_lsb, first_search_error_lsb, power_uw, iref_ua, alpha, timepoints, cpu_s; at typ model_gap_lsb and order2_first_time_us, order2_first_error_lsb, order2_residue_max_lsb, order2_residue_error_lsb, order2_mean_error_lsb, order2_model_gap_lsb |
| span | `ns_sar_analog` and the sequencer in ngspice (d_cosim with Icarus), one run each at Vdiff = −0.9 and +0.9 V | mean_error_lsb |
| opamp | op-amp in the integration network (cdac holding code 637, its switches, C3, preamp pair 2), the hold network, the reset network, the copy network (integration with a held capacitor on the outputs) and the transfer network (hold with a held capacitor in the positive sense), straight chopper phase, Tian injection | dc_gain_db, dm_phase_margin_deg and cm_phase_margin_deg (worst of the five), each network's margin |
| cm | op-amp alone on the converter's bias cell, each input returned to vcm less half the differential output through 1 TH, outputs loaded as in the hold network; an operating point and the gain at 1 Hz in each chopper phase | cm_error_mv, offset_mv and their crossed-phase values, offset_residual_uv, gain and gain_crossed (V/V, sign kept), power_uw |
| settle | cdac with its per-bit switches, integrate switches, integrator and preamp; the 0.2 V output step is made by a code change, once in first order and once with a held capacitor copying, then a transfer | time_ns (worse of the two), time_first_ns, time_copy_ns, transfer_time_ns, kick_mv (largest move of the output CM after int_reset falls from the settled reset, until integrate rises) |
| wake | bias, integrator and preamp, from a vdda ramp with pd held and from op-amp nodes at vdda | time_us |
| startup | bias generator with diode loads, slow supply ramp and pd release | time_us |
| pd | `ns_sar_analog` powered up with pd and `int_reset` held, currents of vdda and vref from a transient | current_ua |
| model | command `benches/model.py`: capacitor DAC, integrator and comparator wired as in `ns_sar_analog`, in three decks with the same device order, so that one mismatch draw holds for all; parameters extracted by `ns_sar/parameters.py` and written to params.json; a fourth deck holds both sides' held capacitors for 17 cycles to measure their droop; then the behavioural loop `ns_sar/model.py` converts 2^14 samples of a −1 dBFS tone at 601.6 Hz (bin 77) and 64 of a DC input in each mode | inl, dnl, alpha, gain_g, opamp_gain_db, opamp_offset_mv, comparator_offset_mv, k, g, c_mean, noise estimates with the op-amp's 1/f corner, sndr_db, sndr2_db and both at OSR 16 and 8, pair2_peak_mv, pair2_peak2_mv, offset_lsb, opamp_offset_crossed_mv, offset_residual_lsb, opamp_swing_v, recovery, recovery2, cpu_s |
| logic | command `benches/logic.py`: the sequencer in Icarus around a behavioural loop (`benches/logic/sequencer_tb.sv`), every output checked each half cycle in both modes, both wake waits, a change of order2 while converting, R2's 160 overload cases in each mode, second-order DC inputs, and a reset test that counts every unknown output bit | failures, unknown_outputs, checks, listed_misses |
| flow | command `benches/flow.py`: the sequencer through the stock ORFS flow on ihp-sg13g2 (`benches/flow/config.mk`, `constraint.sdc`), then OpenROAD timing of the routed block at the slow and the fast Liberty, one at a time, with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns |
| gain (`opamp.toml`) | the extracted op-amp alone, biased by the bias cell, each output fed to the opposite input through 1 GH, gain read at 1 Hz | dc_gain_db |

The residue is the top-plate difference just before integration divided by
α · LSB, where α (the top plates' charge-sharing ratio) is measured in the
same run from each conversion's swing between the trial code 512 and its
final code. The opamp bench holds the op-amp inputs at vcm through 1 kH
inductors and the top plates through 10 MΩ for the operating point; both act
far below the loop crossovers. The model bench holds the op-amp in DC feedback
through ideal controlled sources and 1 TH inductors, and shunts every node of
its array deck by 1 TΩ for the operating point; these are measurement
fixtures outside the converter.

`make -j3 crossed` runs every bench except span once at five crossed corners
(`corners/crossed.toml`: slow MOS against fast passives, cold and hot, fast MOS
hot at 1.08 V, and fast MOS against slow passives, cold and hot). It is not
part of CI. Every row was met at every crossed corner, and design note 25
gives the figures. The model bench stopped at ff, 105 C, 1.08 V with fast
passives until G was read at 2 kHz; it now gives k = 0.910 and 89.6 dB there
without mismatch (design note 28).

## 5. Layout

The op-amp with its CMFB and both choppers is drawn by one Magic Tcl script
(`layout/opamp.tcl`, 600 lines, built by `make layout`) from the PDK's device
generators. The script holds the floorplan as tables (units, devices with
their nets, rows from the bottom up, mirrored net pairs and trunk positions)
above the drawing code. The input pair is a common-centroid cross-quad of unit
fingers with dummies at both ends, and the input chopper's switches are
placed symmetrically about the pair's axis. The fast and slow first-stage
loads and the sense diodes are interdigitated in one row, the CMFB sense pairs
sit common-centroid between dummies, the mirrors are 8u/4u and 2.5u/2u units at
one orientation, and the Miller capacitors and nulling resistors are mirrored
about the axis. The CMFB's lowpass (a 575 um resistor in 25 segments and a
3.75 pF MIM) is placed on the top row, where only common-mode nets reach it.
The cell measures 78,185 um² and every port is labelled on Metal4.

![Op-amp layout](doc/opamp_layout.png)

The picture is generated by `doc/plot_layout.py` (`make layout-png`). The
benches of `ns_sar.toml` simulate Magic's extraction of this layout with each
set of parallel fingers merged into one device of m fingers (`make extracted`,
`ns_sar/netlist.py`): 87 transistors in place of 220, every wiring
capacitance kept, and the kit's threshold and mobility mismatch scaled by m
as for separate fingers; only the small width and length offsets are drawn
once a device rather than once a finger (design note 41). `opamp.toml` judges
the layout itself. The datasheet's curves are generated by
`doc/plot_datasheet.py` (`make plots`, after `make signoff`).

## 6. Sign-off

`signoff` is the project's sign-off command, and the project needs it: it is
installed on the machine image and is not part of this repository. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds everything from source, runs the tests and then `signoff run` on each configuration in `signoff/` (`ns_sar.toml`, kind models, and `opamp.toml`, kind analog, for the drawn op-amp) |
| `make test` | installs the Python packages, builds the netlists, the sequencer image, the op-amp layout and its merged extraction, and runs the tests (pytest) |

The build needs ngspice 45, xschem, Icarus Verilog, Magic and the IHP SG13G2
PDK in `$PDK_ROOT` (default `/opt/pdk`). Sign-off also uses Netgen and
KLayout, and the flow bench Yosys, OpenROAD and the ORFS flow in `$FLOW_HOME`;
the machine image provides all of them.

## 7. Run time

CI is budgeted by wall time on 8 cores. The table gives the phases planned
for the second-order mode before the work, the phases measured at commit
995a263 before the mode, and those of the clean-clone `.ci/run` at commit
136f4f0 (empty HOME, 8 cores), which ended green.

| Phase | Content | Planned | Before the mode | Measured at 136f4f0 |
|---|---|---|---|---|
| Set-up | packages, netlists, layout, merged extraction, sequencer image, pytest | 60 s | 41 s | 52 s |
| `ns_sar.toml` spec | span twice and dc at five corners started first (the second-order converter run inside dc at typ, beside the first-order one), model 51 runs with both loops, block benches with the copy and transfer networks, logic, flow | 1450 s | 1853 s | 1450 s |
| `ns_sar.toml` faults | wake at five corners, model at typ twice, logic twice | 250 s | 213 s | 87 s |
| `opamp.toml` | DRC, LVS, extraction, gain at five corners, cross-quad fault | 25 s | 23 s | 17 s |
| Whole `.ci/run` | | 1785 s (29.8 min) | 2131 s (35.5 min) | 1606 s (26.8 min) |

Inside the spec phase of that run, read from the run folders' times: the
seven converter runs (the dc run at typ holding the second-order run too)
started at once and ended at 815 to 832 s, each dc run taking 666 to 720 s
of ngspice CPU; the 51 model runs ran beside them on the free core and then
on all cores until 1369 s; wake, op-amp, settle, power-down and start-up ran
from 1079 to 1373 s; logic and flow ended the phase at 1447 s.

A second clean-clone run at commit f35c16b, whose changes from 136f4f0 are
in the documents and a plot caption only, gave the same figures of every row
and took 1535 s (set-up 49 s, spec 1370 s, faults 96 s, `opamp.toml` 19 s).

A third, at commit 3f6c5ab (the op-amp bench withholds a margin whose
measure failed, design note 42), gave the same figures again and took 1766 s
(29.4 min: set-up 88 s, spec 1562 s, faults 98 s, `opamp.toml` 16 s), its
converter runs ending at 927 to 952 s. Every phase was slower than at
136f4f0 on the same job, so the wall time varies by about 10% from run to
run, and the 30-minute aim holds with little margin.

The table below was written before the op-amp's redesign (the chopped cell,
its restored CMFB and 0.6 times its current), from the run times above and
the per-run costs of design notes 40 and 41. CPU is the sum over all cores.

| Phase | Content added by the redesign | Planned wall | Planned CPU |
|---|---|---|---|
| Set-up | the redrawn op-amp's layout and merged extraction, new tests | 70 s | 200 CPU-s |
| `ns_sar.toml` spec | converter runs with 24 more MOS in the op-amp (+5%), the first-order run off the half code; op-amp bench in both chopper phases (+500 CPU-s); CM bench, ten seeds at five corners (+250); wake with ten seeds at typ (+400); model's offset read in both phases (+250) | 1500 s | 9,000 CPU-s |
| `ns_sar.toml` faults | two more: the CMFB's cancelling load (CM bench at five corners) and the inner chopper wired straight (op-amp bench at five corners) | 200 s | 900 CPU-s |
| `opamp.toml` | DRC, LVS, extraction, gain at five corners, cross-quad fault | 25 s | 60 CPU-s |
| Whole `.ci/run` | | 1795 s (29.9 min) | 10,160 CPU-s |

The plan is over the 10,000 CPU-s aim by about 2%, so the op-amp bench's AC
sweeps and the CM bench are kept as short as their figures allow.

The clean-clone `.ci/run` of commit ee8afb2 (empty HOME, 8 cores, nothing
else on the machine) ended with exit 0 and gave the measured columns:

| Phase | Planned wall | Planned CPU | Measured wall | Measured CPU |
|---|---|---|---|---|
| Set-up | 70 s | 200 CPU-s | 68 s | 70 CPU-s |
| `ns_sar.toml` spec | 1500 s | 9,000 CPU-s | 1798 s | 14,692 CPU-s for spec and faults together |
| `ns_sar.toml` faults | 200 s | 900 CPU-s | 116 s | (in the line above) |
| `opamp.toml` | 25 s | 60 CPU-s | 15 s | 48 CPU-s |
| Whole `.ci/run` | 1795 s (29.9 min) | 10,160 CPU-s | 1999 s (33.3 min) | 14,810 CPU-s |

Both aims are missed: 33.3 minutes against 30, and 14,810 CPU-s against
10,000, which on a 2-core machine would be about two hours. The item stands
in `signoff/pending` (`ci:budget`). The spec phase costs about 5,700 CPU-s
more than planned; its largest parts are the model bench's 51 runs (5,288
CPU-s, 60 to 254 s each, mostly the array deck's operating points), the
converter runs (700 to 780 CPU-s each at the five corners) and the op-amp bench, whose array-loaded
networks take 5 to 60 s of CPU an operating point, 15 a corner (design note
49). The crossed chopper phase is left out of that bench.

Five clean-clone runs were made on the way. The first failed its settling
row at fast_cold and stalled in the op-amp bench at slow_cold; the second,
at 5a52209, stalled in that bench's copy network at slow_cold; both were
stopped. The CI run of c958d86 failed after 1896 s on one model sample whose
array transient stopped at the top plates' release (design note 51). The
runs at 234d7b4 and 9c83be3, with reset gates that held the release kick
to 2.8 mV, stalled in the op-amp bench at slow_cold and in a model sample's
array deck and were stopped (design notes 53 and 54); ee8afb2 went back to
the unit reset gates. A further clean-clone run at 2c815a0, whose changes
from ee8afb2 are in the documents and `signoff/pending` only, ended with exit
0 and the same figure of every row, in 2234 s and 14,693 CPU-s; the overload
runs shared the machine for its first 22 minutes.

Two earlier whole runs of the mode missed the aim. The first took 2714 s and
failed on the fault of C3 (design note 39); the next, on a clean clone at
commit 0b502cf after the settle, wake and op-amp benches were made lighter,
took 1997 s (design note 40). Simulating the op-amp's extraction with its
parallel fingers merged (design note 41) took the converter runs from about
1180 s to 830 s of wall time in the same phase.

## 8. Open items

`signoff/pending` holds four rows. The CI budget (`ci:budget`, section 7) is
missed. Over 100 samples (`make statistics` at 581a8ca, datasheet section
7) the static output CM error misses ±6 mV as 3σ at every corner (−8.12 mV
at fast_cold), although the CI row's ten samples hold it
(`statistics:cm_error`, design note 55). The settling aim of 200 ns is missed at
266 ns at slow_cold after three recorded attempts (design note 47; the
records are in `doc/attempts/`) and stands as unmet with its best figure.
The release kick of the output common mode is 4.4 to 6.4 mV against 3.5 mV
with the unit reset gates. Reset gates with a dummy PMOS turned on at the
main PMOS's edge gave 2.2 to 2.8 mV at every corner (`signoff sim` of
settle, design note 52), but with them the operating points of the op-amp
bench at slow_cold and of the model's array deck in a sample fell to
transient ones of over 20 minutes (design notes 53 and 54), so the unit
gates stand until those decks converge with them. The wake-up stretch of
3 us is missed at slow_cold in the whole converter, because there the two
top plates of the DAC array, which the wake bench leaves out, join vcm at the
release of pd. Every other row is met and every planted fault is caught.
Known limits outside the rows are listed below.

| Item | State |
|---|---|
| Settling aim | the copy network's margin sets the copy settling (266 ns at slow_cold, extracted); the first cut's bias gives the op-amp about half its typical current at slow_cold, so the bias redesign of the comparator-and-bias work is the next step |
| Sense range | the output CM stays within 10 mV of vcm over ±0.24 V differential at slow_cold, short of the ±150 mV a side of the plan, because a wider sense range raises the static CM error in proportion (design note 45); the model's clip is the op-amp's measured output swing (about 1.2 V differential), not that range |
| Chopped mode | `chop_phase` is tied low in `ns_sar_analog`; the sequencer's `chop` mode, the model's chopped loop, the flip in settle, the injection difference and the chopped converter run follow with the chopped integrator |
| Op-amp bench | the crossed chopper phase is not run in the network bench, because its operating points at slow_cold fell to transient ones; in the clean-clone CI run at 5a52209, at typ, slow_hot, fast_cold and fast_hot, the crossed hold and copy networks gave DM margins 0.1 to 0.7° below the straight ones and the same CM margins (worst 60.2° DM, hold at fast_hot); the cm deck holds the crossed gain, offset and CM (design note 49) |
| Model run CPU | 60 to 254 s of CPU a run over the 51 model runs of the CI run at ee8afb2 (5,288 CPU-s in all), against one minute aimed at; the array deck's operating points take most of it |
| SNDR at small signals | the in-band floor of about −90 dBFS is set mostly by the op-amp's unshaped 1/f noise, which chopping is to remove (datasheet section 9) |
| Overload target | `make overload` ran all six runs (design note 56): recovery on transistors 9, 12, 10, more than 12, 7 and 9 conversions (typ, slow_cold, fast_hot; first and second order), the model more than 12 except 6 at typ in first order; the output CM back within 10 mV 4 to 8 conversions after the burst |
| Overload run | the 32-code run covers an input 0.3 LSB inside an end with a 6 LSB offset down to k = 0.73; the k row holds k at 0.75 or more |
| Second-order overload from a wake | the logic bench keeps four listed misses: an input 0.3 LSB inside an end with a 6 LSB comparator offset away from that end, entered from a wake, at k = 0.85 and 1.0, stays at the end and raises ovr every 33 conversions (design note 37) |
| Op-amp 1/f noise | it enters the loop where the op-amp offset does and is not shaped, so it sets the in-band floor at OSR 32 and the second-order mode gains only at OSR 16 and 8 (model) |

The datasheet, the design review and the design notes are in
`doc/datasheet.rst`, `doc/design_review.rst` and `doc/design_notes.rst`.

## 9. Packages

`.ci/run` installs `make` and `rsync` from Debian and `pytest`, `numpy`,
`matplotlib` and `pillow` from PyPI (`requirements.txt`; the last two serve
only `make plots`). ngspice 45, xschem, Icarus Verilog, Magic, Netgen,
KLayout, Yosys, OpenROAD with the ORFS flow in `$FLOW_HOME`, `signoff` and
the IHP SG13G2 PDK come with the machine image.
