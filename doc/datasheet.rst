=====================================================
khuri-shaper: noise-shaping SAR ADC on IHP SG13G2
=====================================================

1. Description
==============

khuri-shaper is a noise-shaping SAR analog-to-digital converter with a
first-order and a second-order mode, for a strain and pressure sensor front
end. It converts a 2 kHz band at
128 kS/s (oversampling ratio 32) from a 2.048 MHz clock, sixteen cycles a
conversion, with 10-bit codes whose noise is shaped out of the band. It is
built from sg13_lv MOS, MIM capacitors and poly resistors and runs from
1.2 V (1.08 to 1.32 V) between −40 and 105 °C.

A differential 10-bit binary-weighted capacitor DAC samples the input on its
bottom plates and runs the search against one comparator. After the last
decision one more DAC step applies the final bit, so the top plates hold the
true residue of the conversion. A fully differential two-stage op-amp then
moves that residue into the integrator capacitor C3. During the next
conversion the integrator output drives the second input pair of the
comparator's preamplifier, so every decision is taken on U + kI, where I is
the held residue. The output is

   V = U − (1 − z⁻¹) Q / (1 − (1 − k) z⁻¹),

so the quantization error Q and the comparator's noise and offset are
shaped, with k close to 0.9 at every corner and seed.

In the second-order mode (``order2`` high) one held residue capacitor H per
side, a pair used in turn, extends the loop filter. While the integration
runs, the capacitor of the conversion copies the integrator output S[n].
Before the next decisions, the capacitor that holds S[n−1] is switched from
the summing node to the output of the same side, in the positive sense, so
the net feedback capacitance is C3 − H and the integrator output becomes

   F[n+1] = (C3 S[n] − H S[n−1]) / (C3 − H) = S[n] + g (S[n] − c S[n−1]).

With H = C3 / 2, g = 1, and c = 1 by construction, because the capacitor that
copies S is the one that later subtracts it. The noise transfer function is

   NTF(z) = (1 − z⁻¹)² / (1 − (1 − k)(2z⁻¹ − z⁻²)),

whose poles have |p|² = (1 − k) g c, so the loop is stable for k from about
0.6 to 1. Finite op-amp gain A makes c = 1 / (1 − 1/A), and the copy's charge
injection and a frame of leakage move it by about 0.1%.

.. code-block:: text

    vinp ─┐    ┌──────── cdac (2 × 1024 Cu) ───────┐ topp/topn    ┌────────┐ pair 1 ┌────────┐
    vinn ─┴─▶  │ input / vref / vssa switch per bit │─────────────▶│        │───────▶│        │
    vref ───▶  └────────────────▲──────────────────┘   integrate  │ preamp │        │ latch  │─▶ cmp
                                │ dac[9:0]             ──────────▶ │        │ pair 2 │ (SA+SR)│
    clk, rst_n, pd, ─▶ sequencer ┤                    integrator  │        │◀─ out ─┘        │
    order2                      │                    opamp + C3  └────────┘        └────▲───┘
    dout, valid, ovr, ready ◀───┘ track, top_reset,   + held H a/b                          cmp_clk
                                  integrate, int_reset, copy[1:0], transfer[1:0], cmp_clk, analog_pd
    bias: constant-gm currents, start-up, power-down; vcm = 0.65 V from vref

The blocks are listed below with their form.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Form
     - Content
   * - cdac
     - SPICE
     - 512 … 1 unit capacitors and a dummy a side, unit cap_cmim 3.0 × 3.0 um
       (14 fF), 14.3 pF a side, one transmission gate per bit and rail
   * - integrator
     - SPICE
     - op-amp, C3 = 3.6 pF a side (four units), integrate switches, reset
       switches from the op-amp inputs to vcm and across the outputs; two
       held capacitors H = 1.8 pF a side (two units each) with copy,
       transfer and clear switches
   * - opamp
     - xschem, drawn
     - two-stage Miller op-amp with nulling resistors and continuous-time
       CMFB, NMOS cross-quad input pair, about 115 uA
   * - preamp
     - xschem
     - two NMOS pairs on one load, pair 2 at about 0.21 of pair 1's gain
   * - latch
     - xschem
     - StrongARM latch with NAND SR latch
   * - bias
     - xschem
     - constant-gm core on rppd with start-up and power-down; vcm from an
       always-on divider and a 20 uA divider switched in during resets
   * - sequencer
     - SystemVerilog
     - conversion, residue step, integration, copy and transfer of the
       second-order mode, both wake waits and overload rule

2. Ports
========

The converter's ports are listed in the table below. Logic levels are those
of the 1.2 V supply.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - differential input, common mode vref / 2, each 0 to vref
   * - vref
     - analog in
     - 1.0 V reference; vssa is the low reference
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - clk
     - in
     - 2.048 MHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - pd
     - in
     - power-down, active high
   * - order2
     - in
     - second-order mode when high; static, taken when a wake-up wait ends
   * - dout[9:0]
     - out
     - conversion result, offset binary (code 512 at 0 V)
   * - valid
     - out
     - one-cycle strobe with each new dout
   * - ovr
     - out
     - 32 end codes (0 or 1023) in a row; falls with the first code in range
   * - ready
     - out
     - high once the wake-up wait is over

3. Operating conditions
=======================

The converter is specified under the conditions below. Every row in
section 5 is held at the five corners that follow them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Supply vdda, vddd
     - 1.2 V (1.08 to 1.32 V)
     -
   * - Temperature
     - −40 to 105 °C
     -
   * - Reference vref
     - 1.0 V
     - low reference vssa
   * - Full scale
     - ±1.0 V differential
     - LSB 1.953 mV
   * - Input common mode
     - 0.5 V
     - vref / 2
   * - Clock
     - 2.048 MHz
     - 128 kS/s, 16 cycles a conversion
   * - Signal band
     - 2 kHz
     - oversampling ratio 32

The corners of the sign-off are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - −40 °C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 105 °C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - −40 °C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 °C
     - bcs

4. Timing
=========

A conversion takes sixteen clock cycles. Edges are counted in cycles from its
start, k rising and k.5 falling, as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Action
   * - 0
     - track on (bottom plates to vinp and vinn), top_reset on (top plates to vcm)
   * - 2.5
     - top_reset off (bottom-plate sampling)
   * - 3
     - track off, bottom plates to the trial code 512
   * - 4 … 13
     - cmp_clk high, decision of bit 9 … bit 0
   * - 13.5
     - residue step: bit 0 applied; dout and valid update
   * - 14
     - integrate on (top plates to the op-amp inputs)
   * - 15.5
     - integrate off

In the second-order mode two more phases use the held capacitor chosen by
the conversion's turn, which alternates from one conversion to the next.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Action
   * - 0.5
     - transfer on (plate b to the summing node, plate a to the output of
       its side)
   * - 3.5
     - transfer off, 0.5 cycle before the first decision
   * - 14
     - copy on with integrate (plate a to the output, plate b to vcm)
   * - 15.5
     - copy off with integrate

int_reset shorts both plates of every held capacitor, so a wake, a reset and
an overload clear empty them with C3. After a release of pd the sequencer
holds the integrator and the held capacitors reset and the top plates at vcm
for 5 cycles (2.44 us) before the first conversion. The first conversion
after a reset starts no sooner than 22 cycles (10.7 us) after the release of
rst_n, because vcm may start from 0 V after a supply ramp, so a host that
keeps pd high for 22 cycles after the release of rst_n gets the short wait.
No code before the first conversion is marked valid, and ``order2`` is taken
when the first conversion starts. Thirty-two end codes
in a row raise ovr and clear the integrator for one conversion. An input near
an end keeps the wound-up integrator that gives it its mean code, which
needs up to 27 conversions for an input 0.3 LSB inside an end with a 6 LSB
comparator offset towards it.

5. Electrical characteristics
=============================

Every figure in this section comes from one run of ``.ci/run`` on a clean
clone at commit 995a263 (``signoff run signoff/ns_sar.toml``, SIGNOFF PASS),
unless a row names another run. The source column says whether a figure
comes from the model (the behavioural loop fed by block runs at the same
corner and seed) or from a circuit simulation. Every circuit simulation here
uses the op-amp's extracted layout (capacitance only) and the schematics of
the other blocks with estimated wire loads. Rows that the specification
states on the extracted layout are marked "extracted", the others
"schematic".

The binding rows of the specification are listed below with their figure at
every corner. SNDR and k give the worst of ten mismatch seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 26 10 9 9 9 9 9 19

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source, bench
   * - SNDR, −1 dBFS at 601.6 Hz, 2 kHz band, ten seeds (dB)
     - ≥ 72
     - 83.4
     - 83.7
     - 83.2
     - 83.1
     - 82.7
     - model, ``model``
   * - DAC residue after the final step (LSB)
     - ≤ 1.25
     - 0.503
     - 0.533
     - 0.516
     - 0.505
     - 0.556
     - schematic, ``dc``
   * - Op-amp DC gain (dB)
     - ≥ 66
     - 81.1
     - 82.1
     - 75.1
     - 84.7
     - 78.4
     - extracted, ``opamp``
   * - Integrator settling to 0.25 LSB of a 0.2 V step (ns)
     - ≤ 300
     - 90.0
     - 126.9
     - 83.4
     - 70.8
     - 61.7
     - extracted, ``settle``
   * - Wake-up to 10 mV of the output common mode (us)
     - ≤ 10
     - 0.74
     - 1.23
     - 0.91
     - 0.61
     - 0.48
     - schematic, ``wake``
   * - Active power from vdda, sequencer excluded (uW)
     - ≤ 300
     - 203
     - 
     - 
     - 
     - 
     - schematic, ``dc``, typ only
   * - Power-down current of the analog blocks (uA)
     - ≤ 5
     - 
     - 
     - 
     - 
     - 2.92
     - schematic, ``pd``, fast_hot only
   * - Stretch: SNDR (dB)
     - ≥ 78
     - 83.4
     - 83.7
     - 83.2
     - 83.1
     - 82.7
     - model, ``model``
   * - Stretch: wake-up (us)
     - ≤ 3
     - 0.74
     - 1.23
     - 0.91
     - 0.61
     - 0.48
     - schematic, ``wake``
   * - Model against schematic, mean of eight codes at code 637.5 (LSB)
     - ≤ 1
     - 0
     - 
     - 
     - 
     - 
     - model and schematic, ``dc``, typ only

Both mean codes of the agreement row are 637.500. Over conversions 3 to 10
the schematic run gives codes 637 and 638 in turn, and the loop fed by the
block runs at typ gives four of each in another order, because its noise is
drawn from a seeded generator.

The rows below hold the main function, stability and start-up in circuit
simulation, as the sign-off requires, and the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 26 10 9 9 9 9 9 19

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source, bench
   * - Mean of eight codes against the ideal transfer (LSB)
     - ≤ 1
     - 0.0014
     - 0.0014
     - 0.0014
     - 0.0014
     - 0.0014
     - schematic, ``dc``
   * - Mean code error at Vdiff = −0.9 V and +0.9 V (LSB)
     - ≤ 1
     - 0.05, 0.05
     - 
     - 
     - 
     - 
     - schematic, ``span``, typ only
   * - DM phase margin, worse of integration and hold (°)
     - ≥ 60
     - 72.8
     - 76.6
     - 78.2
     - 66.3
     - 64.4
     - extracted, ``opamp``
   * - CM phase margin, worst network (°)
     - ≥ 45
     - 65.1
     - 66.7
     - 68.9
     - 60.1
     - 63.5
     - extracted, ``opamp``
   * - Bias start-up to 95% of its current (us)
     - ≤ 5
     - 0.10
     - 0.11
     - 0.14
     - 0.08
     - 0.10
     - schematic, ``startup``
   * - First valid code after power-up, own row (LSB)
     - ≤ 1
     - 0.501
     - 0.501
     - 0.501
     - 0.501
     - 0.501
     - schematic, ``dc``
   * - Average vref current while converting, own row (uA)
     - ≤ 20
     - 6.49
     - 6.37
     - 6.27
     - 6.77
     - 6.67
     - schematic, ``dc``
   * - Loop gain k without mismatch, own row
     - ≤ 1
     - 0.899
     - 
     - 
     - 
     - 
     - block runs, ``model``, typ only
   * - Loop gain k, ten seeds, own row (least to greatest)
     - 0.75 to 1
     - 0.889 to 0.919
     - 0.875 to 0.922
     - 0.883 to 0.903
     - 0.894 to 0.930
     - 0.897 to 0.915
     - block runs, ``model``

The worst DM margin belongs to the hold network at the fast corners (64.4°
at 101.9 MHz at fast_hot), and the integration network keeps 75° or more at
every corner. The wiring of the drawn op-amp costs 5.6° of the hold
network's margin at fast_hot against its schematic (70.0°).

6. Power and reference
======================

Active power follows the constant-gm bias, which moves every current by
about 2.6 times over the corners. The table gives power and reference
current at every corner from the dc runs of the same CI run. The
specification holds power at typ only, where it is 203 uW. A supply that
must serve the fast_hot corner must provide 380 uW.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Quantity
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Active power from vdda (uW)
     - 203
     - 105
     - 196
     - 214
     - 380
   * - Average vref current while converting (uA)
     - 6.49
     - 6.37
     - 6.27
     - 6.77
     - 6.67
   * - α, charge-sharing ratio of the top plates
     - 0.951
     - 0.959
     - 0.951
     - 0.947
     - 0.940

Most of the reference current is drawn by the 20 uA vcm divider, which is
switched in only while the top plates or the integrator are reset. At the
ends of the range the DAC's own charge moves it to 7.22 uA (Vdiff = −0.9 V)
and 5.57 uA (+0.9 V), span runs at typ. In power-down the analog blocks draw
1.76 uA from vdda and 1.15 uA from vref at fast_hot (``pd``, 2.92 uA in all).

7. Offsets over seeds
=====================

The loop removes the comparator's offset, but not the op-amp's. The top
plates are reset to vcm rather than to the op-amp's input, so the op-amp
offset Vos moves the mean residue by Vos/α and the mean code by −Vos/(α·LSB).
The table gives the spread over the ten seeds at each corner from the model
bench. The input offset is the mean of 64 codes of the loop at code 637.5
after 32 conversions, less 637.5, and the other two are the block runs'
figures.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Quantity, least to greatest
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Input offset, model (LSB)
     - −0.84 to 1.64
     - −0.80 to 1.66
     - −0.88 to 1.67
     - −0.83 to 1.64
     - −0.92 to 1.66
   * - Op-amp input offset (mV)
     - −3.11 to 1.48
     - −3.14 to 1.37
     - −3.14 to 1.52
     - −3.07 to 1.44
     - −3.10 to 1.60
   * - Comparator offset at pair 1 (mV)
     - −4.7 to 2.9
     - −5.1 to 2.7
     - −5.9 to 4.6
     - −5.0 to 4.3
     - −10.1 to 9.3
   * - Pair-2 input that cancels it (mV)
     - −21.7 to 13.4
     - −23.3 to 12.2
     - −27.0 to 21.4
     - −22.7 to 19.5
     - −46.5 to 42.9

Offsets are untrimmed. A host that needs better than about 2 LSB of offset
must calibrate it at the system level.

8. Model parameters
===================

The model bench simulates the capacitor DAC with its loads, the integration
network and the comparator at each corner and seed, every figure of a run
from the same mismatch draw. The table lists the ranges over the ten seeds
of the same CI run. The noise figures are estimates from ``.noise`` at the
operating point, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Bit-weight INL, worse array (LSB)
     - −0.13 to 0.15
     - −0.14 to 0.15
     - −0.14 to 0.15
     - −0.15 to 0.12
     - −0.15 to 0.12
   * - Bit-weight DNL, worse array (LSB)
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
   * - G, integrator output per residue
     - 3.985 to 3.987
     - 3.975 to 3.977
     - 3.973 to 3.974
     - 3.999 to 4.000
     - 3.997 to 3.999
   * - Op-amp DC gain (dB)
     - 80.5 to 81.4
     - 80.6 to 84.0
     - 74.5 to 75.4
     - 83.9 to 85.8
     - 78.2 to 78.6
   * - Op-amp noise, input-referred estimate (uV rms)
     - 67
     - 53
     - 81
     - 65
     - 110
   * - Comparator noise, input-referred estimate (uV rms)
     - 495 to 519
     - 449 to 485
     - 607 to 630
     - 402 to 425
     - 563 to 580
   * - CPU time of one model run (s)
     - 46 to 94
     - 46 to 79
     - 36 to 66
     - 47 to 84
     - 41 to 66

The loop takes sampling and integration kT/C from the array capacitance and
the corner's temperature, limits the held residue to the op-amp's output
swing, and clears it after 32 end codes as the sequencer does.

9. Typical curves
=================

The output spectra of the worst runs of the sndr and sndr2 rows are shown
below (fast_hot, seed 3, 81.4 dB in first order and 81.6 dB in second order,
model runs of ``signoff sim signoff/ns_sar.toml model --samples 10`` at the
final commit). The tone's third harmonic at 1.80 kHz comes from the DAC's
mismatch, which neither loop shapes. The in-band floor is set by the
op-amp's 1/f noise, which enters where its offset does, so the second-order
mode gains nothing at OSR 32 and shapes more above the band.

.. image:: spectrum.png

SNDR against input amplitude for the same runs is shown below, in both
modes, beside the ideal loops. The two modes lie within about 1 dB of each
other below −5 dBFS, on the same unshaped floor.

.. image:: sndr_amplitude.png

The integrator's output common mode after the release of power-down is
shown below for every corner, from a supply ramp with pd held and from
op-amp nodes started at vdda. It enters the ±10 mV band within 1.23 us at
every corner (wake bench with the 5-cycle hold), inside the 5-cycle wait
(2.44 us) before the first conversion. The plot is that of commit 995a263,
made with the 22-cycle hold.

.. image:: wake.png

The op-amp's differential loop gain in the integration and hold networks
at typ, slow_hot and fast_hot is shown below (commit 995a263; the copy and
transfer networks are drawn by ``make plots`` from the next sign-off run).

.. image:: loop_gain.png

The spectrum and SNDR curves come from the model fed by the block runs named
above (``doc/plot_datasheet.py --signoff`` reads them; ``make plots`` reads
``build/signoff``). The wake-up
and loop-gain curves come from ``signoff sim`` runs of the ``wake`` and
``opamp`` benches that ``doc/plot_datasheet.py`` makes itself, at the same
commit, and give the same figures as the CI run.

10. Layout
==========

The op-amp with its CMFB is drawn by ``layout/opamp.tcl`` (Magic) from the
PDK's device generators. The input pair is a common-centroid cross-quad of
unit fingers with dummies at both ends, the loads and the CMFB sense pairs
are interdigitated, and the Miller capacitors and nulling resistors are
mirrored about the pair's axis. The cell measures 35,278 um², has no DRC
error, and its LVS matches 53 devices and 9 ports
(``signoff run signoff/opamp.toml``, SIGNOFF PASS in the same CI run). Its
DC gain on its own, extracted, is 81.1 dB at typ and 74.6 dB at slow_hot.

.. image:: opamp_layout.png

11. Sequencer
=============

The sequencer is synthesised and routed by the PDK's stock OpenROAD flow and
checked by a self-checking Icarus testbench around a behavioural loop. The
figures of the same CI run are given below.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Figure
     - Value
     - Limit
   * - Testbench checks made
     - 7,948,908
     -
   * - Failures, R2 overload cases in both modes included
     - 0
     - 0
   * - Listed misses (second-order overload from a wake)
     - 4
     -
   * - Unknown output bits after reset
     - 0
     - 0
   * - Detailed-route violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate (ns)
     - 59.57 (slow)
     - ≥ 0
   * - Worst hold slack, slow and fast corners, 5% derate (ns)
     - 0.132 (fast)
     - ≥ 0
   * - Standard cells
     - 399
     -

The testbench checks every output each half cycle in both modes, both wake
waits (including a pd pulse during the wait after a reset), a change of
``order2`` while converting and in the last half cycle of a wait, and
second-order DC inputs with comparator offsets of 0 and ±3 LSB. The overload
cases cover comparator offsets of 0, ±3 and ±6 LSB, inputs 0.3, 0.5, 1.5 and
3 LSB inside each end, entered from a wake and from three conversions at
1.05 times full scale, at k = 0.85 and 1.0, in each mode. Four second-order
cases are listed misses: an input 0.3 LSB inside an end with a 6 LSB offset
away from that end, entered from a wake, stays at the end and raises ovr
every 33 conversions (design note 37). The same inputs entered from an
overload settle.

12. Verification
================

The sign-off plants five faults, each a patch that ``signoff run`` applies
to a copy of the project. The first three were caught in the CI run at commit
995a263, and the two faults of the second-order mode in runs of a patched copy
(a model run at typ and a logic run), as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Fault
     - Row that must fail
     - Figure under the fault
   * - Integrator reset made as a switch across C3
     - wakeup, every corner
     - 13.8 us (the whole window) at every corner
   * - C3 built from two of its four units
     - k_typ (model)
     - k = 1.795
   * - Overload counter not cleared by an in-range code
     - logic_bench
     - 4651 failures
   * - Held capacitor built from one of its two units
     - g_typ (model)
     - g = 0.333
   * - Mode input taken at every conversion instead of at a wake
     - logic_bench
     - 182 failures (logic run of the patched tree)

A fourth, in the op-amp's layout (a cross-quad finger joined to the other
side), fails LVS in ``signoff/opamp.toml``.

CI runs on 8 cores. The phases of the same run took the times below.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Phase
     - Wall time
   * - Set-up: packages, netlists, layout, sequencer image, pytest (149 tests)
     - 41 s
   * - ``ns_sar.toml`` spec: dc at 5 corners, span twice, model 51 runs, block benches, logic, flow
     - 1853 s
   * - ``ns_sar.toml`` faults
     - 213 s
   * - ``opamp.toml``: DRC, LVS, extraction, gain at 5 corners, layout fault
     - 23 s
   * - Whole ``.ci/run``
     - 2131 s (35.5 min)

The whole run misses the 30 minutes aimed at, because the two span runs
(about 880 s each) are queued after every run of the earlier rows and start
16 minutes into the spec phase. A dc run took 782 to 835 s of ngspice
CPU (27,395 to 29,599 time points).

13. Known limits
================

The following limits are known and are not rows of the specification.

- The op-amp's 1/f noise enters the loop where its offset does and is not
  shaped. It sets the in-band floor at OSR 32, so the second-order mode gains
  nothing there and 2 to 4 dB at OSR 16 and 8 (model).
- A transfer that asks for about 0.4 V differential at the op-amp output
  with the array off the summing nodes takes the op-amp out of its CMFB's
  sense range at typ and the slow corners, and both outputs fall to 0 V
  (design note 36). The loop's own swing at pair 2 stays at 50 mV or less in
  the model's tone runs, and an overload that reaches 0.4 V is cleared by the
  32-code rule.
- In the second-order mode, an input 0.3 LSB inside an end with a 6 LSB
  comparator offset away from that end, entered from a wake, stays at the end
  and raises ovr every 33 conversions (logic bench, four listed misses).

- Power at fast_hot is 380 uW, above the 300 uW that the specification
  states at typ only.
- The input offset, set by the op-amp, reaches about 1.7 LSB over ten seeds
  and is not trimmed.
- SNDR falls below 72 dB for tones under −10 dBFS.
- With mismatch, the op-amp's CMFB leaves its output common mode 0.57 to
  0.67 V at balanced output, so the wake-up row, which compares it with vcm,
  is held at the corners without mismatch.
- Model runs take up to 94 s of CPU on the loaded CI machine against one
  minute aimed at (35 to 46 s on a less loaded one).
