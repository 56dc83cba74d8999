# khuri-shaper

khuri-shaper is a first-order noise-shaping SAR ADC, delivered as a hard IP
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

## 1. Block diagram

```
 vinp ─┐    ┌──────── cdac (2 × 1024 Cu) ───────┐ topp/topn    ┌────────┐ pair 1 ┌────────┐
 vinn ─┴─▶  │ input / vref / vssa switch per bit │─────────────▶│        │───────▶│        │
 vref ───▶  └────────────────▲──────────────────┘   integrate  │ preamp │        │ latch  │─▶ cmp
                             │ dac[9:0]             ──────────▶ │        │ pair 2 │ (SA+SR)│
 clk, rst_n, pd ─▶ sequencer ┤                     integrator  │        │◀─ out ─┘        │
 dout, valid, ovr, ready ◀───┘ track, top_reset,   opamp + C3  └────────┘        └────▲───┘
                               integrate, int_reset, cmp_clk, analog_pd              cmp_clk
 bias: constant-gm currents, start-up, power-down; vcm = 0.65 V from vref
```

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone
(`signoff run signoff/ns_sar.toml`, build/signoff/ns_sar/spec/table.md), at
the five locked corners. The op-amp is simulated from its extracted layout
(capacitance only) in every bench. The other blocks are schematics with
estimated wire loads, so signoff marks each row "met on the schematic".

| Row | Limit | typ | Worst (corner) | Source |
|---|---|---|---|---|
| DAC residue after the final step, conversions 3 to 10 (residue) | ≤ 1.25 LSB | 0.503 | 0.556 (fast_hot) | schematic, op-amp extracted, dc |
| Mean of eight codes against the ideal transfer (conversion) | ≤ 1 LSB | 0.0014 | 0.0014 (every corner) | schematic, op-amp extracted, dc |
| Mean code error at Vdiff = −0.9 and +0.9 V (span) | ≤ 1 LSB | 0.05, 0.05 | typ only | schematic, op-amp extracted, span |
| First valid code after power-up, own row (first_code) | ≤ 1 LSB | 0.501 | 0.501 (every corner) | schematic, op-amp extracted, dc |
| Active power from vdda, sequencer excluded (power) | ≤ 300 uW | 203 | typ only | schematic, op-amp extracted, dc |
| Average vref current while converting, own row (reference_current) | ≤ 20 uA | 6.49 | 6.77 (fast_cold) | schematic, op-amp extracted, dc |
| Power-down current, vdda and vref (pd_current) | ≤ 5 uA | | 2.92 (fast_hot only) | schematic, op-amp extracted, pd |
| Op-amp DC gain (opamp_gain) | ≥ 66 dB | 81.1 | 75.1 (slow_hot) | schematic, op-amp extracted, opamp |
| Integrator settling to 0.25 LSB of a 0.2 V step (settling) | ≤ 300 ns | 90.0 | 126.9 (slow_cold) | schematic, op-amp extracted, settle |
| DM phase margin, integration and hold networks (dm_stability) | ≥ 60° | 72.8 | 64.4 (fast_hot) | schematic, op-amp extracted, opamp |
| CM phase margin (cm_stability) | ≥ 45° | 65.1 | 60.1 (fast_cold) | schematic, op-amp extracted, opamp |
| Wake-up to 10 mV of the output common mode (wakeup; stretch 3 us) | ≤ 10 us | 0.74 | 1.23 (slow_cold) | schematic, op-amp extracted, wake |
| Bias start-up to 95% of its current (startup) | ≤ 5 us | 0.10 | 0.14 (slow_hot) | schematic, startup |
| Loop gain k at typ without mismatch, own row (k_typ) | ≤ 1 | 0.899 | typ only | block runs, op-amp extracted, model |
| Loop gain k, every corner and ten seeds, own row (k) | 0.6 to 1 | 0.889 to 0.919 | 0.875 to 0.930 | block runs, op-amp extracted, model |
| SNDR, −1 dBFS near 600 Hz, every corner with mismatch (sndr; stretch 78 dB) | ≥ 72 dB | | | model loop not built |
| Model against transistors, mean of eight codes (agreement) | ≤ 1 LSB | | | model loop not built |

The drawn op-amp alone (`signoff run signoff/opamp.toml`, same CI run) has no
DRC error, its LVS matches 53 devices and 9 ports, and its DC gain is 81.1 dB
at typ and 74.6 dB at worst (slow_hot), extracted.

Active power depends strongly on the corner, because the constant-gm bias moves
every current. The dc runs of the same CI run give the figures below.

| Corner | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Active power from vdda (uW) | 203 | 105 | 196 | 214 | 380 |
| Average vref current (uA) | 6.49 | 6.37 | 6.27 | 6.77 | 6.67 |
| α, the top plates' charge-sharing ratio | 0.951 | 0.959 | 0.951 | 0.947 | 0.940 |

The dc runs give only codes 637 and 638 from the third conversion on, at
every corner, as the loop shapes the residue of an input at code 637.5.
Power at fast_hot is above 300 uW; the specification states the power row at
typ only.

### 2.1 Block parameters with mismatch

The model bench simulates the blocks at each corner with ten fixed mismatch
seeds, every figure of a run from the same draw. The ranges below come from
the 51 runs of the same CI run. The noise figures are estimates from `.noise`
at the operating point, because ngspice has no periodic noise analysis.

| Parameter | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| k | 0.889 to 0.919 | 0.875 to 0.922 | 0.883 to 0.903 | 0.894 to 0.930 | 0.897 to 0.915 |
| Bit-weight INL, worse array (LSB) | −0.13 to 0.15 | −0.14 to 0.15 | −0.14 to 0.15 | −0.15 to 0.12 | −0.15 to 0.12 |
| Bit-weight DNL, worse array (LSB) | −0.29 to 0.23 | −0.29 to 0.23 | −0.29 to 0.23 | −0.29 to 0.23 | −0.29 to 0.23 |
| G | 3.985 to 3.987 | 3.975 to 3.977 | 3.973 to 3.974 | 3.999 to 4.000 | 3.997 to 3.999 |
| Op-amp DC gain (dB) | 80.5 to 81.4 | 80.6 to 84.0 | 74.5 to 75.4 | 83.9 to 85.8 | 78.2 to 78.6 |
| Op-amp offset (mV) | −3.1 to 1.5 | −3.1 to 1.4 | −3.1 to 1.5 | −3.1 to 1.4 | −3.1 to 1.6 |
| Comparator offset (mV) | −4.7 to 2.9 | −5.1 to 2.7 | −5.9 to 4.6 | −5.0 to 4.3 | −10.1 to 9.3 |
| Pair-2 input that cancels it (mV) | −21.7 to 13.4 | −23.3 to 12.2 | −27.0 to 21.4 | −22.7 to 19.5 | −46.5 to 42.9 |
| Op-amp noise, input-referred estimate (uV rms) | 67 | 53 | 81 | 65 | 110 |
| Comparator noise, input-referred estimate (uV rms) | 495 to 519 | 449 to 485 | 607 to 630 | 402 to 425 | 563 to 580 |

The op-amp offset shifts the mean residue by Vos/α and appears as an input
offset of up to about 1.7 LSB, which the loop does not remove.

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
| dout[9:0] | out | conversion result, offset binary (code 512 at 0 V) |
| valid | out | one-cycle strobe with each new dout |
| ovr | out | sixteen end codes in a row; falls with the first code in range |
| ready | out | high once the wake-up wait is over |

The reference draws 6.3 to 6.8 uA on average while the converter runs (dc,
every corner), most of it from the low-resistance vcm divider, which is
switched in only while the top plates or the integrator are reset, and about
1.2 uA in power-down (pd bench, fast_hot). The ideal transfer is mean code =
512 + Vdiff / LSB. After a release of pd, or a release of rst_n with pd low,
the sequencer holds the integrator reset and the DAC top plates at vcm for 22
clock cycles (10.7 us) before the first conversion, and no earlier code is marked valid.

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
| dc | command `benches/dc.py`: the span deck at Vdiff = 0.24512 V (code 637.5), ten conversions from a supply ramp with the top plates and the integrator at 0 V, analysed by `ns_sar/conversion.py` | residue_max_lsb, mean_error_lsb, first_error_lsb, power_uw, iref_ua, alpha, timepoints, cpu_s |
| span | `ns_sar_analog` and the sequencer in ngspice (d_cosim with Icarus), one run each at Vdiff = −0.9 and +0.9 V | mean_error_lsb |
| opamp | op-amp in the integration network (cdac holding code 637, its switches, C3, preamp pair 2), the hold network and the reset network, Tian injection | dc_gain_db, dm_phase_margin_deg, cm_phase_margin_deg, each network's margin |
| settle | cdac with its per-bit switches, integrate switches, integrator and preamp; the 0.2 V output step is made by a code change | time_ns |
| wake | bias, integrator and preamp, from a vdda ramp with pd held and from op-amp nodes at vdda | time_us |
| startup | bias generator with diode loads, slow supply ramp and pd release | time_us |
| pd | `ns_sar_analog` powered up with pd and `int_reset` held, currents of vdda and vref from a transient | current_ua |
| model | command `benches/model.py`: capacitor DAC, integrator and comparator wired as in `ns_sar_analog`, in three decks with the same device order, so that one mismatch draw holds for all; parameters extracted by `ns_sar/parameters.py` and written to params.json | inl, dnl, alpha, gain_g, opamp_gain_db, opamp_offset_mv, comparator_offset_mv, k, noise estimates, cpu_s |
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
part of CI. Every row was met at every crossed corner; the model bench
stops at one of them (section 8), and design note 25 gives the figures.

## 5. Layout

The op-amp with its CMFB is drawn by one Magic Tcl script
(`layout/opamp.tcl`, built by `make layout`) from the PDK's device
generators. The input pair is a common-centroid cross-quad of unit fingers
with dummies at both ends, the first-stage loads and the CMFB sense pairs are
interdigitated, the mirrors are unit devices at one orientation, and the
Miller capacitors and nulling resistors are mirrored about the pair's axis.
The differential nets are routed as mirror images about the same axis. The
cell measures about 35,300 um² and every port is labelled on Metal4.

![Op-amp layout](doc/opamp_layout.png)

The picture is generated by `doc/plot_layout.py` (`make layout-png`). The
extracted wiring costs about 8° of differential margin against the schematic
at fast_hot (64.4° against 70.0°), most of it from the wiring capacitance of
the first-stage outputs (design note 22).

## 6. Sign-off

`signoff` is the project's sign-off command, and the project needs it: it is
installed on the machine image and is not part of this repository. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds everything from source, runs the tests and then `signoff run` on each configuration in `signoff/` (`ns_sar.toml`, kind models, and `opamp.toml`, kind analog, for the drawn op-amp) |
| `make test` | installs the Python packages, builds the netlists and the sequencer image, and runs the tests (pytest) |

The build needs ngspice 45, xschem, Icarus Verilog, Magic and the IHP SG13G2
PDK in `$PDK_ROOT` (default `/opt/pdk`), and sign-off also uses Netgen and
KLayout; the machine image provides all of them.

## 7. Run time

CI is budgeted by wall time on 8 cores. The last clean-clone run of
`.ci/run` gives the phases below. During its spec phase the machine also ran
33 model runs of the crossed corners at the lowest priority, so its wall time
reads somewhat long; the run before it, on an idle machine and with the
converter deck's maximum step still at 10 ns, took 2196 s.

| Phase | Wall time |
|---|---|
| Set-up: packages, netlists, layout, sequencer image, pytest (69 tests) | 21 s |
| `ns_sar.toml` spec: dc at 5 corners, span twice, model 51 runs, block benches | 2034 s |
| `ns_sar.toml` faults: the integrator reset across C3, wake at 5 corners | 79 s |
| `opamp.toml`: DRC, LVS, extraction, gain at 5 corners, cross-quad fault | 22 s |
| Whole `.ci/run` | 2157 s (36 min) |

The whole run misses the 30 minutes aimed at. The longest single runs are
dc and span, 900 to 1010 s of ngspice CPU each on the loaded machine
(27,395 to 29,599 time points), and the two span runs start last. The drawn
op-amp made every converter run slower, because its 187 unit devices replace
53 schematic instances (design note 26). Each model run took 38 to 102 s of
CPU in the same run, against under one CPU-minute aimed at (35 to 60 s on a
less loaded machine, `signoff sim ... model`).

The converter decks run with a 20 ns maximum step and `reltol=1e-3`; the
block benches keep the configuration's `reltol=1e-4`.

## 8. Open items

`signoff/pending` lists every item not built or not met, with its reason.
These are the behavioural loop and its rows (sndr, agreement), the
sequencer's logic bench, reset test and OpenROAD flow, and the two planted
faults that come with them (one that moves a figure of the model, one in the
logic). Known limits outside the rows are listed below.

| Item | State |
|---|---|
| CI wall time | 36 min against 30 aimed at (section 7) |
| Model run CPU | up to 102 s on the loaded CI machine against one minute aimed at |
| Model bench at ff, 105 C, 1.08 V, fast passives (crossed corner, not in CI) | the G run reads the integrator output 0.14 to 0.18 out of phase at 100 Hz and stops, so no parameters there (design note 25) |
| Output common mode with mismatch | the op-amp's CMFB leaves 0.57 to 0.67 V at balanced output over 20 seeds (scratch decks), and the wake bench, which compares it with vcm, reads over 10 us in ten typ samples; the wake row is held at the corners without mismatch |
| Op-amp layout | 8° of differential margin lost to wiring at fast_hot (64.4° extracted) |

The design review and the design notes are in `doc/design_review.rst` and
`doc/design_notes.rst`.

## 9. Packages

`.ci/run` installs `make` and `rsync` from Debian and `pytest` from PyPI
(`requirements.txt`). ngspice 45, xschem, Icarus Verilog, Magic, Netgen,
KLayout, `signoff` and the IHP SG13G2 PDK come with the machine image.
