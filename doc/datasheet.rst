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

The integrator's op-amp carries its own choppers. An input chopper of four
transmission gates sits between the input pins and the pair's gates, and an
inner chopper between the first stage's outputs and the second stage's
gates, both straight while ``chop_phase`` is low and crossed while it is
high, with break-before-make phases made inside the cell. The signal keeps
its polarity in both phases, and the Miller network stays across the second
stage, behind the inner chopper. The converter of this release ties
``chop_phase`` low; the chopped mode of the sequencer and the model follows.
The whole first-stage load is under common-mode control: a fast part on the
sense diode and a slow part whose gate follows it through a 0.1 MHz lowpass,
which gives the CMFB its DC loop gain without lowering its margin. The sense
pairs compare each output with vcm and are source-degenerated, so the output
common mode stays within 10 mV of vcm over a differential output swing of
±0.24 V at slow_cold and more at the other corners; that is the op-amp's
stated linear swing. Beyond it an output may reach a rail in an overload, and
the op-amp returns from there (design note 48).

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
       CMFB, NMOS cross-quad input pair, input and inner choppers driven
       by ``chop_phase`` (tied low in this release), about 70 uA from a
       2.5 uA reference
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
an overload clear empty them. C3 keeps the op-amp's offset as amplified
across the output switch, because while int_reset is high the op-amp's
inputs are tied to vcm and its outputs are joined by one transmission gate.
The first code after a wake can therefore be off by several LSB beyond the
input offset of section 7, and the loop clears this state within the first
conversion (the whole-converter run of section 9, at slow_cold with three
mismatch samples). An overload clear uses the same network, but that case
was not run with mismatch. After a release of pd the sequencer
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

The op-amp was redesigned after the run that the tables of sections 5, 7 and
8 and the curves of section 9 come from (commit 136f4f0, the first-cut
op-amp); they were not redrawn. README section 2 gives every row's figure
with the redesigned op-amp, read from the clean-clone CI run at commit
ee8afb2; section 6 below is from the clean-clone run at 5a52209, whose
circuits are the same.

Every figure in this section and in sections 6 to 10 comes from one run of
``.ci/run`` on a clean clone with an empty HOME at commit 136f4f0
(``signoff run signoff/ns_sar.toml`` and ``signoff/opamp.toml``, both
SIGNOFF PASS), unless a row names another run. The source column says whether
a figure comes from the model (the behavioural loop fed by block runs at the
same corner and seed) or from a circuit simulation. Every circuit simulation
here uses the op-amp's extracted layout (capacitance only, its parallel
fingers merged into devices of m fingers, design note 41) and the schematics
of the other blocks with estimated wire loads. Rows that the specification
states on the extracted layout are marked "extracted", the others
"schematic".

The binding rows of the specification are listed below with their figure at
every corner. SNDR gives the worst of ten mismatch seeds at each corner.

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
   * - SNDR, −1 dBFS at 601.6 Hz, 2 kHz band, worst of ten seeds (dB)
     - ≥ 72
     - 83.0
     - 83.0
     - 82.5
     - 82.9
     - 82.3
     - model, ``model``
   * - SNDR in the second-order mode, same tone, worst of ten seeds, own row (dB)
     - ≥ 72
     - 82.6
     - 82.8
     - 81.9
     - 82.9
     - 81.9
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
     - 81.0
     - 82.1
     - 75.1
     - 84.7
     - 78.4
     - extracted, ``opamp``
   * - Integrator settling to 0.25 LSB of a 0.2 V step, worse of first order and copy (ns)
     - ≤ 300
     - 107.9
     - 182.8
     - 145.5
     - 111.6
     - 76.7
     - extracted, ``settle``
   * - Wake-up to 10 mV of the output common mode (us)
     - ≤ 10
     - 0.73
     - 1.21
     - 0.90
     - 0.61
     - 0.47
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
     - 3.11
     - schematic, ``pd``, fast_hot only
   * - Stretch: SNDR (dB)
     - ≥ 78
     - 83.0
     - 83.0
     - 82.5
     - 82.9
     - 82.3
     - model, ``model``
   * - Stretch: wake-up, wake bench without the DAC array (us)
     - ≤ 3
     - 0.73
     - 1.21, missed in the whole converter
     - 0.90
     - 0.61
     - 0.47
     - schematic, ``wake``
   * - Model against schematic, mean of eight codes at code 637.5 (LSB)
     - ≤ 1
     - 0
     - 
     - 
     - 
     - 
     - model and schematic, ``dc``, typ only

The worst run of both SNDR rows is fast_hot seed 3: 82.3 dB in first
order and 81.9 dB in second order. Both mean codes of the agreement row are
637.500. Over conversions 3 to 10 the schematic run gives codes 637 and 638
in turn, and the loop fed by the block runs at typ gives four of each in
another order, because its noise is drawn from a seeded generator.

Both wake-up rows come from the wake bench, which leaves out the DAC array.
In the whole converter the 3 us stretch is missed at slow_cold (section 9).

The rows below hold the main function, stability and start-up in circuit
simulation, as the sign-off requires, the second-order mode, and the
project's own rows.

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
   * - DM phase margin, worst of integration, hold, reset, copy and transfer (°)
     - ≥ 60
     - 71.4
     - 76.0
     - 75.1
     - 66.2
     - 64.7
     - extracted, ``opamp``
   * - CM phase margin, worst of the five networks (°)
     - ≥ 45
     - 65.1
     - 66.8
     - 69.0
     - 60.2
     - 63.6
     - extracted, ``opamp``
   * - Bias start-up to 95% of its current (us)
     - ≤ 5
     - 0.10
     - 0.11
     - 0.14
     - 0.08
     - 0.10
     - schematic, ``startup``
   * - First valid code after power-up, one input without mismatch, own row (LSB)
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
   * - Settling after a held capacitor's transfer of a 6-code step, own row (ns)
     - ≤ 1465
     - 76.8
     - 164.9
     - 63.0
     - 54.1
     - 50.8
     - extracted, ``settle``
   * - Second order: pd release to the first valid code, own row (us)
     - ≤ 10
     - 9.24
     - 
     - 
     - 
     - 
     - schematic, ``dc``, typ only
   * - Second order: first code against the truncating search, own row (LSB)
     - ≤ 1
     - 0
     - 
     - 
     - 
     - 
     - schematic, ``dc``, typ only
   * - Second order: residue against code − input, own row (LSB)
     - ≤ 0.25
     - 0.0041
     - 
     - 
     - 
     - 
     - schematic, ``dc``, typ only
   * - Second order: mean of eight codes at code 600.30, own row (LSB)
     - ≤ 1
     - 0.075
     - 
     - 
     - 
     - 
     - schematic, ``dc``, typ only
   * - Second-order model against schematic at code 600.30, own row (LSB)
     - ≤ 1
     - 0
     - 
     - 
     - 
     - 
     - model and schematic, ``dc``, typ only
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
   * - Transfer gain g without mismatch, own row
     - 0.98 to 1.02
     - 0.9996
     - 
     - 
     - 
     - 
     - block runs, ``model``, typ only
   * - Transfer gain g, ten seeds, own row (least to greatest)
     - 0.98 to 1.02
     - 0.9985 to 1.0006
     - 0.9985 to 1.0007
     - 0.9981 to 1.0002
     - 0.9986 to 1.0007
     - 0.9984 to 1.0005
     - block runs, ``model``
   * - Two-frame mean c̄ of the held capacitors, ten seeds, own row
     - 0.995 to 1.006
     - 1.0005 to 1.0009
     - 1.0004 to 1.0007
     - 1.0006 to 1.0009
     - 1.0007 to 1.0011
     - 1.0008 to 1.0014
     - block runs, ``model``

The worst DM margin belongs to the hold network at the fast corners (64.7°
at 98.8 MHz at fast_hot). Of the networks of the second-order mode, copy
keeps 67.4° or more and transfer 68.0° or more (both least at fast_cold),
and the integration network keeps 75.2° or more at every corner. The wiring
of the drawn op-amp cost 5.6° of the hold network's margin at fast_hot
against its schematic (70.0°), measured at commit 995a263 (design note 22).

The first-code row is measured at one input without mismatch. With mismatch
the first code can miss 1 LSB by several LSB, because C3 keeps the op-amp's
amplified offset through the reset (section 4).

Resolution against oversampling ratio
-------------------------------------

The model bench prints the SNDR of the same tone runs in the 4 kHz and 8 kHz
bands too (OSR 16 and 8; no row holds them). The table gives the worst of
the ten seeds at each corner, from the same CI run. The op-amp's 1/f noise
enters where its offset does and neither loop shapes it, so it sets the
floor at OSR 32, where the second-order mode is up to 0.6 dB below the
first; the second-order shaping shows at OSR 8, about 2 dB better.


.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure, worst of ten seeds (dB)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - SNDR at OSR 32 (2 kHz), first order
     - 83.0
     - 83.0
     - 82.5
     - 82.9
     - 82.3
   * - SNDR at OSR 16 (4 kHz), first order
     - 79.4
     - 79.6
     - 78.8
     - 79.6
     - 78.7
   * - SNDR at OSR 8 (8 kHz), first order
     - 76.0
     - 76.4
     - 75.2
     - 76.2
     - 75.2
   * - SNDR at OSR 32 (2 kHz), second order
     - 82.6
     - 82.8
     - 81.9
     - 82.9
     - 81.9
   * - SNDR at OSR 16 (4 kHz), second order
     - 79.7
     - 80.0
     - 79.4
     - 79.9
     - 79.1
   * - SNDR at OSR 8 (8 kHz), second order
     - 78.1
     - 78.6
     - 77.6
     - 78.3
     - 77.3

Input-referred noise
--------------------

The table gives the converter's unshaped noise referred to its input over
0.1 to 10 Hz and over the 2 kHz band (from 0.1 Hz), from the same model
runs. It is an estimate: the op-amp's 1/f part comes from a fit to its
``.noise`` spectrum at the operating point, once more for each transfer in
second order, and the white part is the kT/C of both arrays and the sampled
op-amp noise spread over the Nyquist band; ngspice has no periodic noise
analysis. Shaped quantization noise is not included.


.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Estimate, least to greatest of ten seeds (uV rms)
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 0.1 to 10 Hz, first order
     - 20.9 to 21.1
     - 18.6 to 19.2
     - 25.3 to 25.5
     - 17.3 to 17.5
     - 23.6 to 23.8
   * - 0.1 Hz to 2 kHz, first order
     - 33.4 to 33.7
     - 29.3 to 30.2
     - 40.3 to 40.7
     - 28.3 to 28.7
     - 40.5 to 40.7
   * - 0.1 to 10 Hz, second order
     - 25.9 to 26.1
     - 23.1 to 23.8
     - 31.3 to 31.7
     - 21.3 to 21.6
     - 29.2 to 29.3
   * - 0.1 Hz to 2 kHz, second order
     - 40.2 to 40.6
     - 35.5 to 36.6
     - 48.6 to 49.1
     - 33.8 to 34.2
     - 47.7 to 47.9

6. Power and reference
======================

Active power follows the constant-gm bias, which moves every current over
the corners. The table gives power and reference current at every corner
from the dc runs of the CI run named in section 5, and the op-amp's own share
from the operating point of the ``cm`` deck at the same corner (the op-amp
alone on the converter's bias cell). The specification holds power at typ
only, where it is 148 uW; every corner is now within 300 uW.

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
     - 148.1
     - 76.8
     - 141.8
     - 158.2
     - 276.8
   * - Of it the op-amp, cm deck (uW)
     - 99.6
     - 50.4
     - 96.3
     - 105.9
     - 189.3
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

The rest of the active power is the preamp, the bias, the latch and the
drivers; their share is the difference of the two rows, because the dc deck
does not meter the blocks apart.

Most of the reference current is drawn by the 20 uA vcm divider, which is
switched in only while the top plates or the integrator are reset. At the
ends of the range the DAC's own charge moves it to 7.22 uA (Vdiff = −0.9 V)
and 5.57 uA (+0.9 V), span runs at typ. In power-down the analog blocks draw
2.33 uA from vdda and 1.17 uA from vref at fast_hot (``pd``, 3.51 uA in all).

7. Offsets over seeds
=====================

The loop removes the comparator's offset, but not the op-amp's. The top
plates are reset to vcm rather than to the op-amp's input, so the op-amp
offset Vos moves the mean residue by Vos/α and the mean code by −Vos/(α·LSB).
The table gives the spread over the ten seeds at each corner from the model
bench. The input offset is the mean of 64 codes of the loop at code 637.5
after 32 conversions, less 637.5, in each mode; the op-amp and comparator
offsets and the pair-2 input that cancels the comparator's are the block
runs' figures. The largest pair-2 input over each mode's tone run, offsets
and swing together, is the budget that the comparator's pair 2 must hold.
The second-order mode moves the input offset by about a quarter more,
because each transfer adds the op-amp offset left on the held capacitor.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Quantity, least to greatest
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Input offset, first order, model (LSB)
     - −2.23 to 1.25
     - −2.20 to 1.30
     - −2.28 to 1.20
     - −2.19 to 1.28
     - −2.28 to 1.16
   * - Input offset, second order, model (LSB)
     - −2.75 to 1.53
     - −2.72 to 1.59
     - −2.83 to 1.44
     - −2.70 to 1.59
     - −2.81 to 1.41
   * - Op-amp input offset (mV)
     - −2.30 to 4.16
     - −2.43 to 4.13
     - −2.20 to 4.28
     - −2.38 to 4.06
     - −2.10 to 4.23
   * - Comparator offset at pair 1 (mV)
     - −4.7 to 2.9
     - −5.1 to 2.7
     - −5.9 to 4.6
     - −5.0 to 4.3
     - −10.1 to 9.3
   * - Pair-2 input that cancels it (mV)
     - −21.6 to 13.4
     - −23.3 to 12.2
     - −27.0 to 21.4
     - −22.7 to 19.5
     - −46.5 to 42.9
   * - Largest pair-2 input over the tone run, first order (mV)
     - 12.9 to 35.4
     - 14.7 to 36.5
     - 18.8 to 52.3
     - 9.7 to 34.4
     - 17.4 to 61.1
   * - Largest pair-2 input over the tone run, second order (mV)
     - 25.5 to 58.0
     - 26.8 to 57.4
     - 34.6 to 74.4
     - 21.2 to 57.6
     - 28.6 to 90.5

Offsets are untrimmed. A host that needs better than about 3 LSB of offset
must calibrate it at the system level.

The op-amp's short deck (``benches/cm.sp``: static output common mode
against vcm, input offset in both chopper phases, signed gain, power) was run
over 100 mismatch samples at every corner by ``make statistics`` (commit
581a8ca, extracted op-amp, schematics of the other blocks), outside CI. Its
σ figures are those below. At slow_cold the operating point of sample 78
failed, so signoff gave no figure there, and the column is the mean, sample
σ and range of the other 99 samples' printed values, computed outside signoff
with Python's statistics module (a one-off calculation, not a script of the
project). The static CM error misses its ±6 mV as
3σ about the mean at every corner over 100 samples, while the ten samples of
the CI run hold it (−5.10 to 3.40 mV); the item stands in
``signoff/pending`` (design note 55).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Over 100 samples
     - typ
     - slow_cold (99)
     - slow_hot
     - fast_cold
     - fast_hot
   * - Output CM error, mean ± 3σ (mV)
     - −7.64 to 5.84
     - −7.15 to 5.96
     - −7.20 to 6.46
     - −8.12 to 5.25
     - −7.46 to 6.56
   * - Output CM error σ (mV)
     - 2.25
     - 2.18
     - 2.28
     - 2.23
     - 2.34
   * - Op-amp input offset σ, either phase (mV)
     - 1.91
     - 1.90
     - 1.93
     - 1.89
     - 1.93
   * - Offset left by the choppers σ (uV)
     - 6.5
     - 5.9
     - 10.5
     - 5.0
     - 8.8
   * - DC gain, least to greatest
     - 12,099 to 12,697
     - 11,700 to 14,300
     - 5,505 to 6,199
     - 18,511 to 19,819
     - 9,758 to 10,059
   * - Op-amp power, least to greatest (uW)
     - 92.4 to 108.2
     - 44.9 to 57.0
     - 90.5 to 102.8
     - 96.6 to 116.7
     - 179.2 to 199.9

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
     - −0.13 to 0.15
     - −0.15 to 0.09
     - −0.11 to 0.15
     - −0.13 to 0.15
   * - Bit-weight DNL, worse array (LSB)
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
     - −0.29 to 0.23
   * - G, integrator output per residue
     - 3.985 to 3.987
     - 3.975 to 3.977
     - 3.972 to 3.974
     - 3.998 to 4.000
     - 3.997 to 3.998
   * - Op-amp DC gain (dB)
     - 79.9 to 82.0
     - 79.9 to 84.3
     - 74.1 to 75.4
     - 82.7 to 86.1
     - 77.9 to 78.8
   * - Op-amp noise, input-referred estimate (uV rms)
     - 67 to 68
     - 53 to 54
     - 83
     - 65 to 66
     - 112 to 113
   * - Op-amp 1/f corner, estimate (kHz)
     - 340 to 372
     - 116 to 141
     - 273 to 286
     - 396 to 433
     - 449 to 474
   * - Comparator noise, input-referred estimate (uV rms)
     - 495 to 519
     - 449 to 485
     - 607 to 630
     - 402 to 425
     - 563 to 580
   * - CPU time of one model run (s)
     - 32 to 72
     - 49 to 149
     - 37 to 96
     - 43 to 63
     - 45 to 111

The loop takes sampling and integration kT/C from the array capacitance and
the corner's temperature, limits the held residue to the op-amp's output
swing, and clears it after 32 end codes as the sequencer does.

9. Typical curves
=================

Every curve below is drawn by ``doc/plot_datasheet.py`` from the runs of the
CI run named in section 5 (commit 136f4f0): the model runs of
``build/signoff/ns_sar/spec/model`` and the ``wake`` and ``opamp`` run
folders of the same sign-off, read with ``--reuse``. ``make plots`` draws
them from the last ``make signoff`` and runs the wake and opamp benches
itself.

The output spectra of the worst runs of the sndr and sndr2 rows are shown
below (fast_hot, seed 3, 82.3 dB in first order and 81.9 dB in second
order). The tone's third harmonic at 1.80 kHz comes from the DAC's
mismatch, which neither loop shapes. The in-band floor is set by the
op-amp's 1/f noise, which enters where its offset does, so the second-order
mode gains nothing at OSR 32 and shapes more above the band.

.. image:: spectrum.png

SNDR against input amplitude for the same run is shown below, in both
modes, beside the ideal loops. The two modes lie within about 1 dB of each
other from −90 to −1 dBFS, on the same unshaped floor, and fall below 72 dB
under −10 dBFS (71.1 dB in first order and 70.8 dB in second order at
−10 dBFS).

.. image:: sndr_amplitude.png

The integrator's output common mode after the release of power-down is
shown below for every corner, from a supply ramp with pd held and from
op-amp nodes started at vdda (wake bench with the 5-cycle hold of int_reset
and without the DAC array). A one-off transistor run of the whole converter
(``ns_sar_analog`` with the op-amp extracted, the other blocks from their
schematics and the sequencer co-simulated, every corner) is not one of the
project's benches and is not repeated by any make target. In that run the
two top plates join vcm at the release of pd and pull it down, and int_reset
falls within the first conversion. The output common mode settles within
±10 mV only after the first conversion has begun at typ, slow_cold and
slow_hot, and the 3 us stretch is missed at slow_cold.

.. image:: wake.png

The op-amp's differential loop gain in the integration, hold, copy and
transfer networks at typ, slow_hot and fast_hot is shown below, with the
phase margin and crossover of each.

.. image:: loop_gain.png

10. Layout
==========

The op-amp with its CMFB and both choppers is drawn by ``layout/opamp.tcl``
(Magic, 600 lines) from the PDK's device generators. The input pair is a
common-centroid cross-quad of unit fingers with dummies at both ends, the
input chopper's switches are placed symmetrically about its axis, the fast
and slow loads and the sense diodes are interdigitated in one row, the CMFB
sense pairs sit common-centroid between dummies, and the Miller capacitors and
nulling resistors are mirrored about the pair's axis. The CMFB's lowpass
(300 kΩ in 25 segments and a 3.75 pF MIM) is on the top row. The cell measures
78,185 um², has no DRC error, and its LVS matches the schematic's 92 devices
and 10 ports (``signoff run signoff/opamp.toml``, SIGNOFF PASS in the same CI
run on its own). Its DC gain in the op-amp bench, extracted, is 81.9 dB at
typ and 75.5 dB at slow_hot.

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

The sign-off plants seven faults in ``ns_sar.toml``, each a patch that
``signoff run`` applies to a copy of the project, and one in the op-amp's
layout for ``opamp.toml``. README section 2 says which of them were run with
the redesigned op-amp and with what result: the two op-amp faults by hand at
typ (the output CM 650 mV below vcm, and a crossed gain of −12,398), the
layout fault by ``opamp.toml`` on its own; the five older ones were caught in
the CI run at 136f4f0 and were not rerun. README section 7 gives the CI runs
of this work and why no whole run of the final commit was made.

13. Known limits
================

The following limits are known and are not rows of the specification.

- The op-amp's 1/f noise enters the loop where its offset does and is not
  shaped. It sets the in-band floor at OSR 32, so the second-order mode gains
  little there (model, section 5). The op-amp's choppers are built to move it
  out of the band, and the converter of this release ties them straight.
- The output common mode is held within 10 mV of vcm over a differential
  output swing of ±0.24 V at slow_cold and more at the other corners. A
  transfer or an overload that asks for more takes the CMFB out of its sense
  range and an output may reach a rail; the op-amp returns from there within
  the recovery that section 5 gives (design note 45).
- The integrator settles the copy network's 0.2 V step in 266 ns at
  slow_cold, within the specification's 300 ns but above the 200 ns aimed at
  for the silicon-ready core (design note 47).
- The output common mode moves by 4.4 to 6.4 mV when int_reset falls from a
  settled reset, against the 3.5 mV aimed at; the wake row, which includes
  that kick, is met at every corner and with ten samples at typ. Reset gates
  with dummy PMOS gave 2.2 to 2.8 mV but are not in the design yet, because
  two benches' operating points did not converge with them (design notes 52
  to 54).
- In the second-order mode, an input 0.3 LSB inside an end with a 6 LSB
  comparator offset away from that end, entered from a wake, stays at the end
  and raises ovr every 33 conversions (logic bench, four listed misses).
- The input offset, set by the op-amp, is not trimmed (section 7).
- SNDR falls below 72 dB for tones of −10 dBFS and less (section 9).
