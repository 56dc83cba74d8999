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
(`signoff run signoff/ns_sar.toml`, build/signoff/ns_sar/spec/table.md),
at the five locked corners without mismatch. Every transistor figure is from
the schematic with estimated wire loads; nothing is drawn or extracted yet.

| Row | Limit | typ | Worst (corner) | Source |
|---|---|---|---|---|
| DAC residue after the final step, conversions 3 to 10 (residue) | ≤ 1.25 LSB | 0.516 | 0.532 (fast_hot) | schematic, dc |
| Mean of eight codes against the ideal transfer (conversion) | ≤ 1 LSB | 0.124 | 0.124 (typ, fast_cold) | schematic, dc |
| Mean code error at Vdiff = −0.9 and +0.9 V (span) | ≤ 1 LSB | 0.075, 0.075 | typ only | schematic, span |
| First valid code after power-up, own row (first_code) | ≤ 1 LSB | 0.501 | 0.501 (every corner) | schematic, dc |
| Active power from vdda, sequencer excluded (power) | ≤ 300 uW | 203 | typ only | schematic, dc |
| Power-down current, vdda and vref (pd_current) | ≤ 5 uA | | 2.92 (fast_hot only) | schematic, pd |
| Op-amp DC gain (opamp_gain) | ≥ 66 dB | 81.1 | 75.1 (slow_hot) | schematic, opamp |
| Integrator settling to 0.25 LSB of a 0.21 V step (settling) | ≤ 300 ns | 84.3 | 91.6 (slow_hot) | schematic, settle |
| DM phase margin, integration and hold networks (dm_stability) | ≥ 60° | 78.5 | 70.0 (fast_hot) | schematic, opamp |
| CM phase margin (cm_stability) | ≥ 45° | 67.1 | 60.2 (fast_cold) | schematic, opamp |
| Wake-up to 10 mV of the output common mode (wakeup; stretch 3 us) | ≤ 10 us | 0.57 | 0.98 (slow_cold) | schematic, wake |
| Bias start-up to 95% of its current (startup) | ≤ 5 us | 0.10 | 0.14 (slow_hot) | schematic, startup |
| SNDR, −1 dBFS near 600 Hz, every corner with mismatch (sndr; stretch 78 dB) | ≥ 72 dB | | | model, not built |
| Model against transistors, mean of eight codes (agreement) | ≤ 1 LSB | | | model, not built |

The dc runs give only codes 637 and 638 from the third conversion on, at
every corner, as the loop shapes the residue of an input at code 637.5. α, the top plates' charge-sharing ratio, measured 0.939 to 0.959
over the corners. Power is 105 uW at slow_cold and 380 uW at fast_hot,
where the constant-gm bias raises every current; the power row is stated at
typ only.
The op-amp's integration-network crossover is 6.7 MHz at slow_cold, about
35 MHz of unity-gain frequency with β ≈ 0.19.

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

The reference draws about 80 uA while the converter is awake (the bias
block's switched vcm divider) and about 1.2 uA in power-down (pd bench,
fast_hot). The ideal transfer is mean code = 512 + Vdiff / LSB. After a release of pd,
or a release of rst_n with pd low, the sequencer holds the integrator reset
and the DAC top plates at vcm for 22 clock cycles (10.7 us) before the first
conversion, and no earlier code is marked valid.

## 4. Benches

Every bench feeds its circuit through a real source impedance with real edges
and loads each block with its next stage. The impedances are given below.

| Source | Impedance | Benches |
|---|---|---|
| vdda | 0.5 Ω, ramped from 0 V over 2 us | dc, span |
| vref | 2 Ω | dc, span, pd |
| vinp, vinn | 100 Ω (sensor driver) | dc, span, pd |
| clk, rst_n, pd | 100 Ω, 1 ns edges, 20 fF | dc, span |
| sequencer outputs | 2 kΩ after each logic bridge (a small standard cell) | dc, span |
| static controls | 2 kΩ | pd |

The benches behind the rows are listed below. Each is one file under
`benches/`, and each prints the figures that its rows name.

| Bench | Circuit | Figures |
|---|---|---|
| dc | command `benches/dc.py`: the span deck at Vdiff = 0.24512 V (code 637.5), ten conversions from a supply ramp, analysed by `ns_sar/conversion.py` | residue_max_lsb, mean_error_lsb, first_error_lsb, power_uw, alpha, timepoints, cpu_s |
| span | `ns_sar_analog` and the sequencer in ngspice (d_cosim with Icarus), one run each at Vdiff = −0.9 and +0.9 V | mean_error_lsb |
| opamp | op-amp in the integration network (cdac holding code 637, its switches, C3, preamp pair 2), the hold network and the reset network, Tian injection | dc_gain_db, dm_phase_margin_deg, cm_phase_margin_deg, each network's margin |
| settle | cdac with its per-bit switches, integrate switches, integrator and preamp; the 0.2 V output step is made by a code change | time_ns |
| wake | bias, integrator and preamp, from a vdda ramp with pd held and from op-amp nodes at vdda | time_us |
| startup | bias generator with diode loads, slow supply ramp and pd release | time_us |
| pd | `ns_sar_analog` in power-down, currents of vdda and vref from a transient | current_ua |

The residue is the top-plate difference just before integration divided by
α · LSB, where α (the top plates' charge-sharing ratio) is measured in the
same run from each conversion's swing between the trial code 512 and its
final code. The opamp bench holds the op-amp inputs at vcm through 1 kH
inductors and the top plates through 10 MΩ for the operating point; both act
far below the loop crossovers.

## 5. Sign-off

`signoff` is the project's sign-off command, and the project needs it: it is
installed on the machine image and is not part of this repository. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds everything from source, runs the tests and then `signoff run` on each configuration in `signoff/` |
| `make test` | installs the Python packages, builds the netlists and the sequencer image, and runs the tests (pytest) |

The build needs ngspice 45, xschem, Icarus Verilog and the IHP SG13G2 PDK in
`$PDK_ROOT` (default `/opt/pdk`), which the machine image provides.

## 6. Run time

The figures of the run time come from the same CI run, on 8 cores.

| Item | Figure |
|---|---|
| `.ci/run` wall time, clean clone | 1013 s (91.6 CPU-min) |
| dc at typ, ngspice time points | 32,712 |
| dc at typ, ngspice CPU | 629 s |
| dc at the other corners, CPU | 599 to 646 s |
| opamp, each corner, CPU | 1.1 to 1.7 min (scratch runs of the same deck) |

The converter decks run with a 10 ns maximum step and `reltol=1e-3`; the
block benches keep the configuration's `reltol=1e-4`.

## 7. Open items

`signoff/pending` lists every item not built or not met, with its reason. At
this stage these are the behavioural model and its rows (sndr, agreement),
the sequencer's logic bench, reset test and OpenROAD flow, the drawn op-amp,
and the four planted faults. The design review and the design notes are in
`doc/design_review.rst` and `doc/design_notes.rst`.

## 8. Packages

`.ci/run` installs `make` and `rsync` from Debian and `pytest` from PyPI
(`requirements.txt`). ngspice 45, xschem, Icarus Verilog, `signoff` and the
IHP SG13G2 PDK come with the machine image.
