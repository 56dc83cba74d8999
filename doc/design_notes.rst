=============================================
Design notes of the noise-shaping SAR ADC
=============================================

Each note gives a failure met during design, its cause and its fix. Figures
name the run that made them and come from the schematic unless stated.

1. Multiplied transmission gates
================================

The capacitor DAC first widened its MSB slices with ``m`` on slice instances
that held ``tgate`` cells. ngspice refused the deck ("0 formal but 1 actual
params"): it hands a parent's ``m`` down to every subcircuit inside as a
parameter, and the ``tgate`` netlist that xschem writes has no parameters.
An ``m`` on a ``tgate`` instance itself is accepted (the integrator's
switches use it). The DAC slices now carry width parameters of their own and
place the rail switches as single devices.

2. Newton iterations of the converter runs
==========================================

A 2.5 us run of the capacitor DAC alone at ``reltol=1e-4`` took 51 s of CPU
with ten Newton iterations per time point, which would make a ten-conversion
run of the whole converter take most of an hour. At ``reltol=1e-3`` the same
run took 10.5 s with under three iterations per point, and the sampled
top-plate difference moved by 0.2 uV (0.0001 LSB). The converter decks set
``reltol=1e-3``; the block benches keep the configuration's ``1e-4``.

3. Sequencer outputs while rst_n is held from time zero
========================================================

With ``rst_n`` low from the start of a run, the flops saw no falling edge of
their asynchronous reset and stayed unknown until the first clock edge, so
``analog_pd`` and ``int_reset`` were low for the first 1.3 us (scratch ngspice deck of the sequencer with a behavioural comparator).
``rst_n`` now forces every output to its parked level directly.

4. Time steps of the converter runs
===================================

A ten-conversion run of the whole converter at typ with a 5 ns maximum step
took 1184 s of CPU and 42,155 time points (``signoff sim signoff/ns_sar.toml
dc --corner typ``). The DAC's bit slices were rebuilt with one reference PMOS
and one ground NMOS per side in place of three transmission gates, and the
maximum step was raised to 10 ns. A 30 us run (wake wait and the first two
conversions) gave the same two codes (637, 637) before and after, and its CPU
time fell from 300 s to 178 s.

5. Memory in the latch
======================

The NAND SR latch loaded the two StrongARM outputs differently depending on
the stored state, so an input of ±1 mV repeated the previous decision.
Inverters now buffer the StrongARM outputs ahead of the SR latch. Lengthening
the cross-coupled pair to 0.26 um brought the latch offset to σ = 1.8 mV
(ten seeds at typ with the kit's mismatch libraries, scratch deck of the
comparator), where a larger input pair had barely moved it.

6. Linearity of the second preamp pair
=======================================

With the constant-gm bias the preamp gets 3.3 uA at slow_cold instead of
5 uA, and pair 2 at L = 4 um kept only 89.7% of its gm at ±60 mV. Both pairs
were lengthened to 6 um at the same current density, which keeps gm2/gm1 at
3/14, and the rppd loads were lengthened to hold a gain of about 3. Pair 2
then keeps 92.6% at slow_cold (scratch deck of the preamp).

7. Bias core resistor
=====================

The constant-gm core first had a 7 um rppd, which gave 46 uA with the PMOS
diode pushed into triode. The resistor is now 70 um long (20 kOhm).

8. vcm in power-down
====================

A single NMOS at the bottom of the switched vcm divider leaked 0.14 uA at
fast_hot and pulled vcm 31 mV low against the 1 uA divider; a longer gate
leaked more, not less. Two stacked minimum-length NMOS bring the error to
2 mV. The switched divider first drew 40 uA and recovered vcm from 0 V into
30 pF in 0.8 to 0.94 us; at 80 uA it takes 0.4 to 0.57 us (scratch decks at
every corner).

9. Start-up bench that a stuck core passed
==========================================

The first start-up bench checked only that the core came up after the supply
ramp, so a core that stayed off after a release of pd would have passed. The
bench now requires both final currents and prints no time otherwise; with the
start-up device removed it printed none.

10. Power-down current of a balanced latch
==========================================

The first pd bench read 103.9 uA at fast_hot (``signoff run``), almost all
of it in the comparator. With the preamp powered down both latch inputs sit
at vdd, and the operating point left the NAND SR latch balanced at mid-rail
with both sides conducting. A real latch never holds that state, so the bench
now starts the comparator output at 0 V (the decision held when pd rose), and
the same deck then reads 2.94 uA (scratch copy of the pd deck at fast_hot).

11. Op-amp gain
===============

The first op-amp reached 69 dB at typ, because the NMOS current sink of the
second stage set its gain near 22 (this NMOS reaches gm/gds of 20 to 50
only). Cascoding the sinks gave about 80 dB. At slow_hot the gain then fell
to 65.5 dB, because the NMOS cascode had only 0.06 V across it out of 0.24 V
of headroom. A smaller level-shift resistor (60 to 45 kOhm) and wider cascode
and output PMOS brought it to 74.7 dB (``signoff sim ... opamp``).

12. Output common mode at slow_cold
===================================

The output common mode sat 21 mV low at slow_cold. The CMFB diodes used
2.5 um fingers and the loads 1.25 um, and the narrow-width effect broke the
mirror ratio by about 5%. With equal finger widths the error is 4.5 mV
(design runs of the op-amp on the schematic, not kept).

13. Common-mode margin
======================

The CMFB loop had 36° of margin in the integration network and 45° in reset,
too strong for 3.6 pF on each output. Part of each first-stage load now sits
on the reference diode, which lowers the common-mode loop gain, and the margin
is 63° or more at the corners run (``signoff sim ... opamp``, schematic).

14. Wake-up kick from the reset switch
======================================

The wake bench first read 10.7 us instead of under 1 us. Releasing
``int_reset`` kicked the output common mode by 24 to 41 mV within 0.2 ns
through the switch that shorts the outputs. A unit-size switch, a slow
reset buffer and 0.6 pF shunts on the outputs brought the wake time to
0.35 to 0.98 us at the corners run (``signoff sim ... wake``, schematic).

15. Operating point of the op-amp bench
=======================================

With floating top plates and an open-loop op-amp, the DC solve of the op-amp
bench failed or fell back to a transient solve that gave wrong states. The
bench holds the op-amp inputs at vcm through inductors (open above 1 kHz, far
below the loop crossovers) and the top plates through 10 MOhm.

16. Output common mode at fast_cold
===================================

The wake bench read 10.74 us at fast_cold (``signoff sim ... wake``): the
output common mode settled 8.3 mV from vcm, so the small step at the release
of ``int_reset`` left the 10 mV band. The level-shift mirror that biases the
input cascode had its drain at 0.70 to 0.86 V against 0.25 to 0.34 V on its
reference diode, and in weak inversion when cold it carried 30% more than
intended, current taken from the input pair that the weakened CMFB (7 to 5
load split) corrected with only about 25 uS. A cascode on that mirror, with
its gate on vcm, and 10 kOhm between each CMFB diode's drain and gate, which
brings the diodes to the drain voltage of the loads, leave at most 3.0 mV of
error (slow_hot) and a wake time of 0.50 us at fast_cold. A stronger split
(8 to 4) halved the error but took the CM margin to 44.5° at fast_hot.

17. Operating point of the reset network at slow_cold
=====================================================

The opamp bench did not finish at slow_cold: the inductor tie that holds the
op-amp inputs at vcm, together with the switch that shorts the outputs, stopped
the DC solver, and the transient fallback then rang a 1 kH tank against the
input capacitance for up to 25 minutes. Without the bench's tie the reset
network converges to the same point (outputs at 0.645 V, inputs at vcm), so
the circuit has one operating point there. The tie is now opened in the reset
network, where the reset switches hold the inputs, and kept behind 1 kOhm in
the integration and hold networks, where a high-ohmic tie left the DC level
undefined and the fallback railed the outputs. Each corner now takes 1 to
1.7 minutes of CPU. The margins are read at the last falling 0 dB crossing,
because at slow_cold the reset loop rises just above unity between 0.2 and
6 MHz and the first crossing gave a false 205°.

18. vcm kick from the switched divider
======================================

With the low-resistance divider switched in only while a reset runs, the
wake bench read 10.75 us at slow_cold (``signoff sim ... wake``): the divider
turned off with ``int_reset`` and its switches (a 40 um PMOS at the top, two
stacked 10 um NMOS at the bottom) kicked vcm down by 8.4 mV into 3.8 pF within
1 ns, and the output common mode lagged it by up to 11.2 mV. Slowing the
switch-off edges made it worse (58 mV), because the PMOS half then turned off
well before the NMOS half and the lower half pulled vcm down in between. The
edges stay fast and matched, and vcm is decoupled by 11.3 pF (three 3.8 pF
units), which gave 0.98 us at slow_cold. The crossed corner of slow MOS, hot,
1.08 V and fast passives still read 10.75 us: a static CMFB error of 3.4 mV,
the output kick of the reset release and a 4 mV vcm kick added up to
10.15 mV. The divider was then cut from 80 uA to 20 uA, with its resistors
four times longer and its switches four times narrower, so that its kick is
a quarter as large. Wake-up reads 0.66 us at that crossed corner and 0.47 to
1.22 us at the five corners, and the average reference current while
converting fell from 15.8 uA to 6.5 uA at typ (``signoff sim ... wake`` and
``dc``, schematic op-amp).

19. Mismatch of multiplied MOS
==============================

The op-amp's matched mirrors (CMFB loads of 7 and 5 units, tail, reference)
use ``m`` on one instance, which draws one mismatch value for all copies. The
kit's mismatch model of the sg13_lv MOS (read in the model library that its
``mos_*_mismatch`` corner sections include) gives each instance a threshold shift and a mobility factor with a sigma scaled by
1/sqrt(m w l), so an ``m`` instance draws the mismatch of one device of its
whole area, which is what one side of a mirror is. Its width and length
offsets are drawn once per instance and not scaled by ``m``, a small term at
these sizes. The mirrors therefore stay as ``m`` instances. The MIM
capacitors are different: ``cap_cmim`` scales by the area of one instance, so
the DAC and C3 units that must differ from each other stay instanced one by
one.

20. Operating point of the power-down bench
===========================================

At the crossed corner of ff, −40 C, 1.32 V and slow passives the pd bench
stopped at its operating point (gmin and source stepping and the transient
fallback all failed, every node NaN): with every block off, most nodes of the
part hang on leakage currents of picoamperes. The bench now ramps vdda from
0 V over 2 us with pd and ``int_reset`` held, as at power-up, and reads the
current from 20 to 30 us. It gives 0.95 uA there and 2.92 uA at fast_hot
(``signoff sim ... pd``).

21. Resistors of the drawn op-amp
=================================

LVS first found no resistors in the drawn op-amp, because the GDS that Magic
writes leaves out the EXTBlock layer (111/0) around rppd. The layout script
writes the EXTBlock boxes into a small GDS of its own and reads it back
read-only, so the layer passes through unchanged. One box a resistor broke
the 0.31 um EXTBlock spacing, so one box now covers each row of resistors.
The kit's snake rppd left its end heads short of the pSD and SalBlock
enclosures (pSD.n, Sal.e, Rppd.a to Rppd.e) and extracted as no device, so R1
and R4 are drawn as straight segments in series (4 × 21.5 um and 5 × 23 um),
which LVS merges. Each joint adds about 70 Ohm in the extracted netlist,
about 1% on R4.

22. Phase margin of the extracted op-amp
========================================

With the op-amp extracted, the converter's opamp bench read a differential
margin of 62.1° at fast_hot against 70.0° on the schematic, and 70.0°
against 78.5° at typ. Zeroing groups of extracted capacitors in a scratch
copy of the netlist put almost all of the loss on the first-stage outputs
o1p and o1n (78 fF of wiring a side, most of it tracks running out to trunks
at the right edge), which lowers the non-dominant pole. The wiring on outp and
outn cost nothing, since the load dominates there. The differential nets are
now routed as mirror images about the pair's axis, with o1p and o1n nearest
their rows and a supply track between them, and the Miller taps leave from
the top. o1p and o1n carry 45.5 and 46.8 fF, and the margin is 64.4° at
fast_hot, 66.3° at fast_cold and 72.8° at typ (``signoff sim ... opamp``,
extracted op-amp, other blocks schematic). About 30 fF of what is left sits
in device stubs, so a further gain needs the load and cascode rows redrawn.
The same bench's common-mode margin of the reset network had printed 422°
(a phase read past a wrap); with the new routing it prints about 63°.

23. Op-amp gain in the model bench
==================================

The model bench first read a negative op-amp gain in 10 of 50 mismatch
samples (``signoff sim ... model --samples 10``), and its gain figure spread
from 62 to 130 dB where the op-amp alone, swept open loop with the same
mismatch, is monotonic with 79 to 81 dB at its balanced output (scratch decks
of the schematic and of the extracted op-amp, 20 seeds each). The bench held
the op-amp in unity DC feedback through 1 TH inductors and opened the loop
for ``.tf`` with a source in one branch only, which also moved the input
common mode by half the test voltage. The mismatch's common-to-differential
gain then swamped the tiny differential error and reversed its sign. The test
voltage is now split evenly between the two branches, and the gain reads
80.5 to 81.4 dB over the ten samples at typ. A first version of the split,
placed between the feedback sources and vcm, left one slow_cold sample
without an operating point (every stepping method failed); placing the two
halves in series with the inductors, where the single source had been,
converges.

24. Operating points of the model bench
=======================================

The model bench's array deck (the capacitor DAC, the integrator and the
comparator, each figure from the same mismatch draw) met several solver
traps. Each output fed to the opposite input settled at out = in = 0 V, the
cold-start state, so only the differential output is fed back, about vcm.
With 1 TH in that feedback the transient step collapsed at the top-plate
reset edge, so the transient lowers the inductors to 1 H. ``.nodeset`` on
the deck crashed ngspice 45, and ``.option noopiter`` or ``gminsteps=0``
left slow_cold samples on the slow transient operating point, so neither is
used. Even so, one slow_cold sample in ten found no operating point in the
state of the G run and another none in the noise run (tracking off, top
plates hanging on the op-amp inputs alone), and the transient fallback ran
for minutes. The deck now shunts every node to ground by 1 TOhm, which loads
C3 and the array by under 0.05% at 100 Hz, and takes the noise in the state
of the G run, tracking on; the ten slow_cold samples then converge. A
comparator ramp that lands exactly on the trip point can stop the
time step, and such a ramp is run once more, shifted by half a decision. The
bit weights are read from the sample's unit capacitances (``show c``),
because a transient that stepped every bit cost 25 to 54 s of CPU alone.

25. Crossed corners
===================

Each block's shortest bench was run once at five crossed corners
(``make -j3 crossed``, ``corners/crossed.toml``, op-amp as schematic), outside
CI. Two failures were met on the way and mended (notes 18 and 20): wake-up
read 10.75 us at slow MOS, 105 C, 1.08 V and fast passives while the switched
divider drew 80 uA, and the pd bench found no operating point at ff, −40 C,
1.32 V and slow passives. The table gives the figures of the final run, in
which every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (us)
     - wake (us)
     - gain (dB)
     - DM / CM margin (°)
     - settle (ns)
     - pd (uA)
     - residue (LSB)
     - power (uW)
     - vref (uA)
   * - ss, −40 C, 1.08 V, res and cap bcs
     - 0.10
     - 0.83
     - 81.1
     - 75.0 / 67.7
     - 67.0
     - 1.15
     - 0.519
     - 137
     - 6.75
   * - ff, 105 C, 1.08 V, bcs
     - 0.12
     - 0.57
     - 71.7
     - 73.3 / 67.4
     - 49.2
     - 2.81
     - 0.568
     - 283
     - 6.70
   * - ss, 105 C, 1.08 V, bcs
     - 0.13
     - 0.66
     - 73.6
     - 77.1 / 69.6
     - 64.2
     - 1.27
     - 0.518
     - 248
     - 6.62
   * - ff, −40 C, 1.32 V, res and cap wcs
     - 0.08
     - 0.88
     - 85.5
     - 78.2 / 83.3
     - 99.4
     - 0.95
     - 0.503
     - 165
     - 6.38
   * - ff, 105 C, 1.32 V, wcs
     - 0.10
     - 0.66
     - 79.2
     - 75.6 / 84.6
     - 68.6
     - 2.71
     - 0.540
     - 293
     - 6.30

The mean code error of dc was 0.0014 LSB and its first valid code 0.501 LSB
off at every crossed corner. Each dc run exits non-zero in ``signoff sim``
because the agreement row finds no ``model_gap_lsb`` yet; its other figures
are complete. Power reaches 293 uW at fast MOS, 105 C and 1.32 V, within the
300 uW that the specification states at typ only.

The model bench was added to the same target afterwards and run with the
op-amp schematic (``signoff sim corners/crossed.toml model``, without samples
at the last two corners). It gives k = 0.906, 0.906, 0.892 and 0.893 at the
first, third, fourth and fifth corners of the table (0.891 to 0.934 over ten
seeds at the first), and fails at ff, 105 C, 1.08 V with fast passives: its G
run finds the integrator output 0.14 to 0.18 out of phase at 100 Hz against
the 1% that the extraction accepts, so the bench prints no parameters there.
At that corner the off switches around C3 leak enough to form a pole near
100 Hz with it; over one conversion (7.8 us) the loss is well under 1%, and
the dc run at the same corner converts correctly. The G run needs a higher
frequency, which has not been tried; the case is listed in the README.

26. CI wall time with the drawn op-amp
======================================

The first clean ``.ci/run`` with the op-amp extracted in every bench took
2196 s, over the 30 minutes aimed at: the spec phase of ``ns_sar.toml`` took
2067 s. The extracted op-amp holds 187 unit devices where the schematic has
53 instances, and a dc run took 1050 s of CPU on the loaded machine against
640 s with the schematic op-amp on an idle one. The span runs, each as long
as a dc run, started last and set the end of the phase. The converter deck's
maximum step was raised from 10 to 20 ns, which cut the time points of dc at
typ from 33,063 to 28,798 and moved its residue from 0.5023 to 0.5032 LSB,
with the same codes and power (``signoff sim ... dc``, op-amp extracted).

27. Overload run too short for inputs at the ends
=================================================

With the integrator cleared after sixteen end codes, an input 0.3 LSB inside
the bottom end with a comparator offset of −6 LSB never left code 0: ovr
stayed high and the clear came every sixteen conversions (sequencer
testbench around the behavioural loop, k = 0.85 and 1.0; with k = 0.85 the
input 0.5 LSB inside failed too). From a cleared integrator each end code adds
d LSB to the held residue, and the first code off the bottom end needs a held
residue above (1 + v − d)/k, where v is the offset. That is 27 end codes at
k = 0.85, 25 at 0.9 and 23 at 1.0, and the top end needs fewer. The run
before the clear is now 32 codes, the longest that the 5-bit counter holds,
which covers the worst case down to k = 0.73. The project's ``k`` row is held
at 0.75 or more for that reason. An overload now raises ovr after 250 us
instead of 125 us, and the worst case after an overload needs 55 conversions
to settle, so the logic bench reads conversions 64 to 71.

28. G read out of phase at fast, hot, low-supply corners
========================================================

The model bench stopped at the crossed corner ff, 105 °C, 1.08 V with fast
passives (note 25): the AC run that gives G read the integrator output 0.14 to
0.18 out of phase at 100 Hz. The off switches around C3 leak enough there to
form a pole near 16 Hz with it. G is now read at 2 kHz, the band edge, where
that pole adds under 1% of quadrature and the op-amp's own gain is still at
its DC value. G at typ is unchanged (3.9858), and the crossed corner now gives
k = 0.910 and an SNDR of 89.6 dB (``signoff sim corners/crossed.toml model
--corner fast_hot_low_supply``, op-amp extracted, no mismatch).

29. A fault in C3 that the SNDR row cannot see
==============================================

With C3 built from two of its four units, G doubles to 7.96 and k reaches
1.795 at typ (``signoff sim`` of the model bench on a patched copy). The
loop stays stable for k below 2, and its in-band quantization noise falls as
1/k², so the model's SNDR rises from 92.4 to 94.7 dB and the sndr row passes.
The residue bound of such a loop is 1/(2 − k), about 5 LSB, which the
circuit would show in the residue row. The planted fault is therefore aimed at
the project's ``k_typ`` row (k at most 1 at typ), which catches it in one
model run.

30. The gated comparator clock was not timed
============================================

``cmp_clk`` is ``clk`` gated by a falling-edge register (``rst_n && clk &&
compare_fall``). Its gate drives only a port, so OpenSTA inferred no
clock-gating check there, and with no output delay ``cmp_clk`` was an
unconstrained endpoint of the flow's timing. The constraints now give it an
output delay against the next rising edge (setup) and past the falling edge
(hold), so that the enable is checked at the port. The 0.2 ns or so from
``clk`` to the gate is not part of that check. A second ``set_output_delay``
on the same port without ``-add_delay`` first replaced the maximum delay,
and ``report_checks`` found no path to it. The flow bench now fails on
"No paths" and on any ``check_setup`` warning.

31. Reset removal at the rising-edge registers
==============================================

With ``rst_n`` allowed to change right at the clock edge, removal at the
rising-edge registers was negative behind the propagated clock tree before
repair. The flow inserts hold buffers on ``rst_n`` (five at clock-tree
synthesis), and the routed removal slack is 0.17 ns at the fast corner
(``flow`` bench, ORFS on ihp-sg13g2, 5% derate).

32. Solver and tolerances of the converter runs
===============================================

The CI run at commit 995a263 took 35.5 min, and the span runs that end its
spec phase are as long as a dc run, so three settings of the converter deck
were tried on its first 25 us at typ (wake wait and the first conversions,
op-amp extracted, scratch runs outside signoff). With the default solver the
run took 178 s of CPU for 5,802 time points. ``trtol=14`` gave the same 5,802
points in 182 s and ``vntol=1e-5`` 5,809 points in 182 s, so the run is bound
by the breakpoints of the clock and logic edges, not by its truncation error.
KLU had not finished its operating point after 20 minutes and was stopped.
The deck keeps its settings, and the CI wall time stays above its aim.

33. Leakage of a held residue capacitor
=======================================

A held capacitor of the second-order mode waits 17 clock cycles (8.3 us)
between its copy and its transfer. A plate of 1.8 pF behind two off unit
switches, held at +0.1 V and −0.1 V about vcm, rose by 1.354 mV and 1.898 mV
in that time at fast_hot (scratch transient, schematic switches). Most of it is
junction leakage common to both sides, which the CMFB absorbs, and the
difference is −0.27% of the held differential, which lowers c. The switches
stay at unit size, and the clear is a switch across each capacitor, so that
the clear loads no output. The model bench measures the droop of each sample
in its own transient and folds it into c̄.

34. The short wake wait after a reset
=====================================

The first sequencer with two waits kept the long wait for the first wake
after a reset, even when pd had been high long enough for vcm to settle. The
second-order converter run (rst_n released at 3 us with pd high, pd released
at 10 us) then gave its first valid code 10.75 us after the release of pd.
The sequencer now counts cycles from the release of rst_n whatever pd does,
and starts the first conversion 5 cycles after a release of pd and no sooner
than 22 cycles after the release of rst_n. The converter run releases pd at
12 us.

35. Residue of the second-order loop
====================================

The second-order run at typ (code 600.30) gave codes 600, 600, 601, 601, 599,
601, 600, 601, 600, 600, and its largest residue was 1.30 LSB, in conversion
5, against 1.25 LSB for the first-order row. The top plates held that
conversion's code − input within 0.004 LSB, so the DAC's final step was
exact and the size came from the loop. The decision is taken on U + kF, so the
residue can reach k|F| + 1 LSB, and the noise transfer function (1 − z⁻¹)²
lets code − input reach about 2 LSB. The second-order residue row holds the
departure from code − input within 0.25 LSB, the part of the residue budget
kept for settling, injection and noise, and the size is printed.

36. Transfer of a large step
============================

The settle bench first tested the transfer with the 0.2 V integration step
and a cleared held capacitor, so that F = 2S asked for 0.42 V differential at
the output with the array off the summing nodes. At fast_hot the output
doubled as it should (gain 1.9995, settled in 82 ns). At typ, slow_cold and
slow_hot it reached 0.42 V within about 50 ns, and then the output common mode
and the floating summing nodes fell together until the input pair's tail ran
out of headroom and both outputs sat at 0 V (signoff sim, op-amp extracted).
With the step halved, F = 2S still held but the common mode settled 31 mV
low. The CMFB's sense pairs lose their common-mode gain at such swings (the
fault M1 of the design review), and with the array off nothing else holds
the summing nodes' common mode. The opamp bench cannot show it, because its
DC tie holds the summing nodes. In the loop the largest swing at pair 2 is
about 30 to 50 mV at −1 dBFS in the second-order mode (model bench), so the
bench now transfers a 6-code step (about 47 mV), and the large swing is
left to the op-amp's redesign with its ±150 mV sense range. An overload that
does drive the outputs there is cleared by the 32-code rule, whose int_reset
ties the inputs to vcm and shorts the outputs.

37. Overload from a wake in the second-order mode
=================================================

The logic bench's behavioural loop in the second-order mode does not leave
the end for an input 0.3 LSB inside an end with a comparator offset of 6 LSB
away from that end, entered from a wake, at k = 0.85 and 1.0 (four cases).
The first code lands about 6 LSB inside the end, the transfers carry that
error on, and the codes stay at the end for 36 or more conversions, so the
clear after 32 restarts the same path and ovr rises every 33 conversions. The
same inputs entered from an overload settle, and so does every case with an
offset of 3 LSB or less. The four cases are kept as listed misses of the
logic bench. The comparator's redesign, which raises the preamp's gain ahead of
the latch and so cuts the offset, is the fix in view.

38. Operating points of the model's array deck
==============================================

With the held capacitors in the array deck, some samples of the model bench
(typ samples 1 and 10, several at slow_cold and fast_cold) failed every
stepping method in one of the deck's operating points and fell back to a
transient operating point that ran for 10 to 25 minutes, or failed. Ties of
the idle held plates to 0.65 V (first 10 MOhm, then 1 MOhm) and a
``.nodeset`` of the op-amp nodes and the top plates helped some samples only.
ngspice 45 stops with a segmentation fault in ``.tf`` once a deck holds a
``.nodeset``, so the loop's DC transfer is read from an AC run at 1 uHz,
which matches ``.tf`` within 1e-7. Shunting every node by 100 GOhm instead
of 1 TOhm made every stalled sample converge at once (typ samples 1 and 10,
slow_cold sample 4, slow_hot sample 3), moved G by 5 ppm and the op-amp
gain read by 0.03%, and the model bench then ran all ten seeds at every
corner without a stall (signoff sim at the final commit). The run without
mismatch at slow_cold, which no row asks for, still fell back to a transient
operating point in its integration state, so the deck stays fragile there.

39. A fault in C3 that the model refused
========================================

With C3 built from two of its four units (the planted fault of k_typ), C3
equals the held capacitance H, and the transfer gain g = H/(C3 − H) read
from the hold deck was about 5,600. The model refused gains outside 0 to 10
as implausible and exited, so the model bench printed no k and the fault's
row gave no value instead of failing (CI of the previous commit: faults 4 of
5). Any positive g is a circuit, so the model now steps the loop for every
positive g and refuses only a gain of 0 or less; the patched tree then reads
k = 1.795 and fails k_typ (``signoff run signoff/ns_sar.toml``, faults 5 of
5). A test holds that a g of 5,645 is stepped and gives an SNDR far below
the limit.

40. CI wall time with the second-order mode
===========================================

The first whole ``.ci/run`` of the mode took 2714 s, and a ``signoff run
signoff/ns_sar.toml`` on the idle machine 2557 s: spec 2188 s, faults 368 s.
Read from the run folders' times, the seven converter runs ended at 981 s,
the 51 model runs at 1932 s, and the settle runs, started last, at 2187 s;
the wake runs of the reset fault (its output never settles, so each run goes
to its end) set the faults phase. The settle deck's transients had the
0.2 ns print step as their largest step (over 6,000 points a run) and the
wake deck's the 5 ns one. With 2 ns and 25 ns as maximum steps, settle at
slow_cold took 233 s of CPU and its times moved by under 0.5 ns at typ,
fast_hot and slow_cold; wake at typ took 34 s and its time moved by 3 to
20 ns (the figure is the last point outside the band, so it can read up to
one step early). The op-amp bench ran an operating point of its own before
the three AC analyses of each network, each of which solves the same point
again; the check now reads the first AC analysis's point (option
keepopinfo), which gave the same figures at typ.

41. Parallel fingers of the extracted op-amp
============================================

With the bench fixes of note 40 the clean ``.ci/run`` took 1997 s, over the
30 minutes aimed at: its seven converter runs ended at 1181 s and the model
runs at 1743 s. Magic extracts each finger of the drawn op-amp as its own
transistor, 172 where the schematic has 53 instances, and every converter
time point evaluates each of them. A 20 us run of the converter at typ took
123 s of CPU with the extraction as it is and 102 s with each set of fingers
that share all four nets and their sizes merged into one device of m fingers
(scratch runs of the dc deck). The kit's model multiplies a device by m and
draws its threshold and mobility mismatch with a deviation scaled by
1/sqrt(m W L), as for m separate fingers, so the merged netlist is the same
circuit with the same threshold and mobility statistics, and every wiring
capacitance is kept. The width and length offsets (4 nm and 2 nm sigma) are
drawn once for a merged device and not averaged over its fingers, a small
term at these sizes that the merge overstates (design note 19).
``make extracted`` writes it from Magic's extraction (``signoff extract
signoff/opamp.toml``, 51 transistors), and ``ns_sar.toml`` simulates it.
The op-amp bench gave the same margins and gain to five digits at typ, and
settle the same times within 0.01 ns at typ and slow_cold. The seeds' draws
are new, so the op-amp offsets of the model bench differ seed by seed (typ:
−2.30 to 4.16 mV, against −3.11 to 1.48 mV before).

42. A CM margin printed after its measure failed
================================================

Reading the op-amp bench again, a network whose common-mode loop had no
0 dB crossing left its measure without a value, and the worst CM margin kept
its start value of 999, which the cm_stability row would have passed. A copy
of the deck whose CM analysis swept from 2 GHz down to 100 kHz printed
``cm_phase_margin_deg = 999``. Each CM measure now starts from a −999 mark; a
network that keeps it prints that it has no crossover, and the CM figure is
withheld, so the row fails (the same copy now prints no CM figure). An AC
analysis that fails makes no plot, and the figures would then be read from
the plot before it, so each of the three AC analyses of a network must make
its own plot or both worst margins are withheld. The figures at typ and
slow_cold are unchanged.

43. Static common mode of the restored CMFB
===========================================

The first attempt kept half of each first-stage load fixed, mirrored from the
PMOS reference diode, and put the other half on the sense diode. Its loop gain
was higher, but over ten samples at typ the output common mode spread with
σ = 4.7 mV, because the fixed half's mirror chain (one reference unit and a
small PMOS diode) carried a 2 to 3% current error that the CM loop had to
absorb. Putting the whole load under CM control took σ to 3.4 mV, and larger
mirror units (8u/4u NMOS, 2.5u/2u PMOS) and sense devices took it to 1.2 mV,
with a mean of −3.4 mV left over. That mean is a current ratio, the same at
every corner within ±1 mV, and was taken out by the level-shift current (the
cascode bias branch returns 2.5 uA to the tail, which sets how much of the
tail the pair gets). All figures are from ``signoff sim ... cm --samples 10``
on copies of the schematic.

44. CM margin with large load devices
=====================================

With the whole load on the sense diode in 2.5u/2u units, the CM margin fell
to 2° at fast_hot: the load gates put about 0.6 pF on the node cm and its pole
fell near the crossover. The load is therefore split. A fast part of small
1.25u/1u units (5 of 14) stays on cm, and a slow part of long units (9 of 14)
takes its gate from cms, behind 300 kΩ and 3.75 pF. The slow part gives the
DC loop gain, the fast part the crossover. With the lowpass at 0.8 MHz the CM
margin was still 20° at fast_hot, because the slow part's lag sat near the
5 MHz crossover; at 0.1 MHz it is 47 to 50° without degeneration. The
CM loop gain at DC, read as H / (1 − H) with H = vout_cm / vcm at the op-amp's
vcm pin in the DC-feedback deck, is 22 dB at typ as built (26 dB before the
degeneration of note 45) against 9 dB for the first cut.

45. Sense range against static error
====================================

Undegenerated, the sense pairs held the output CM within 10 mV of vcm over
±0.2 V differential at slow_cold and ±0.32 V at fast_hot (DC sweeps of a
differential offset in the CM deck, schematic). Source degeneration widens
that range, and the static CM error grows with it, because a mirror error ε
moves the CM by about ε times the sense pair's linear range. Over ten samples
at typ, 30 kΩ gave ±0.24 V at slow_cold with a 3σ band of −4.5 to 3.2 mV,
45 kΩ ±0.27 V with −5.9 to 3.1 mV at fast_cold, and 100 kΩ ±0.3 V with
−8.0 to 7.1 mV, outside the ±6 mV row. 30 kΩ is built, so the stated linear
swing is ±0.24 V differential, short of the ±150 mV a side of the plan.
Degeneration also lowers the CM crossover: the worst CM margin rose from 47
to 54° or more.

46. A wake that ended at 0 V
============================

With the slow load's lowpass, the wake bench from a supply ramp read the whole
13.8 us window at typ and slow_cold. In power-down cms was parked at vdd, so
after the release only the fast part of the load was on: the outputs went to
1.19 V and stayed there through the 2.44 us of int_reset, and when int_reset
fell they dropped to 0 V, taking the floating summing nodes down through C3
until the input pair was off. That is the cold-start state of review finding
R1, reached through the CM loop's slow part. Parking cms at vss instead left
a CM error of 20 mV at the end of the window at slow_cold. The lowpass
capacitor now goes from cms to pb, the PMOS reference diode, instead of to
vdd: pb falls to its level within about 0.3 us of the release and takes cms
with it, so the slow load starts near its operating point. The wake then
takes 2.4 to 2.9 us over the corners (extracted, clean-clone run at 5a52209), and the lowpass is unchanged
for small signals, because pb is a diode node.

47. Settling of the copy network
================================

At 0.6 times its current the op-amp settles the first-order step in 116 to
206 ns, but the copy network, which adds a held capacitor to each output,
takes 164 ns at typ and 266 ns at slow_cold (extracted). Three attempts were
made against the 200 ns aim. With the Miller caps at 0.73 pF in place of
1 pF the first-order step took 170 ns at slow_cold, but the copy network rang
(12% overshoot, a 90 ns period at typ) and took 269 ns. Two units for each of
the held capacitor's copy switches changed the copy time by 2 ns at typ, so
the switches are not what sets it. The 1 pF caps are kept, and the aim stands
in signoff/pending with 266 ns. At slow_cold the first cut's bias gives the
op-amp about half its typical current (power 50.4 against 99.6 uW in the CM deck of the run at 5a52209),
so the bias redesign of the comparator-and-bias work is the next step for it.

48. Overload on transistors and in the model
============================================

``make overload`` takes the converter through four conversions at 1.1 V
differential and back to code 600.30, beside the model's codes for the same
burst from the block runs without mismatch at the same corner. A first run at
typ (14 conversions after the burst, the extraction before the small
couplings were grounded) gave, in first order, 607, 607, 613, 623, 625, 625,
625, 616, 603, 600 and then 600 or 601, where the model gave 628 for four
conversions, 626, 612, 603 and 600. The output common mode fell to 406 mV
during the burst, with one output at a rail, and was back within 10 mV of vcm
at the sixth conversion after it, before the codes were. The second order
went 607, 612, 626, 617, 574, 574, 574, 583 before returning, the model
628, 628, 612, 572, 571, 572, 591, 620. So the op-amp now returns from the
rails without a stuck state, in about nine conversions on transistors against
seven in the model, and the model's recovery row (8 to 14 conversions over
the samples tried) describes it to within two or three conversions. The run
is too short for the recovery as defined (eight codes in a row within the
band), so the target now runs 20 conversions after the burst. Its run on the
final op-amp (``make overload``, 30 conversions, build/overload/summary.txt)
gave a recovery of 9 conversions at typ in first order (model 6), 12 in
second order (the model's own count, with the 1 LSB band of that script,
runs past the 12 that the record can show) and 10 at slow_cold in first order
(the model past 12); the output CM was back within 10 mV of vcm by the sixth
conversion after the burst at typ. The slow_cold second-order run and both
fast_hot runs were stopped before their end to free the machine for the CI
run and are not recorded, so the target ended with an error for them.

49. Operating points of the op-amp benches
==========================================

Three failures of the new op-amp's benches were operating points, not the
circuit. In the integration network, which has no DC feedback, the outputs
sat 0.27 V apart at fast_hot, set by a few tens of uV of leakage difference at
the inputs, so the bench withheld its margins; its input ties now return to
vcm less half the differential output, which closes the loop at DC and is
open above 1 kHz. Some operating points of that bench fell through gmin and
source stepping to a transient operating point of 30 s to many minutes. A
nodeset of the chopper phases and the op-amp's main nodes helped at typ and
made slow_cold worse (a transient operating point of over 12 minutes in a
clean-clone CI run), so it was removed; with the input ties of the paragraph
above and the grounded small capacitors of the next, every network converges
in 5 to 16 s at every corner without it. The settle deck's plain Newton
iteration at fast_cold ended in a point that no stepping left (that CI run
failed its settling row there), so it starts with gmin stepping instead
(``optran 0 1 1``); at slow_cold it still needs its transient operating point,
as before. In the op-amp bench the same start sent most slow_cold points to
a transient operating point, while the copy network's plain iteration did so
(a clean-clone CI run stalled there), so only the copy network starts with
gmin stepping. The crossed chopper phase's points at slow_cold fell to a
transient operating point with either start, in the hold and the copy
networks, so the crossed phase left the bench. In the CI run that reached
them at typ, slow_hot, fast_cold and fast_hot, the crossed hold and copy
networks gave DM margins 0.1 to 0.7° below the straight ones (worst 60.2°,
hold at fast_hot) and the same CM margins to 0.001°. The CM deck
failed on two to three slow_cold samples in dynamic gmin stepping, and on
those samples the crossed phase as well; ``optran 0 1 1`` leaves dynamic gmin
stepping out, after which every sample converged. The settle deck with the
op-amp's schematic did not converge at slow_cold (the old op-amp neither);
with the extracted op-amp, which every bench of ns_sar.toml simulates, it
does.

The redrawn op-amp's extraction holds 1108 wiring capacitors, 845 of them
under 1 fF (145 fF of its 2341 fF), and with them an operating point of the
op-amp bench took 25 s against 11 s without them. ``ns_sar/netlist.py`` now
grounds each capacitor under 1 fF at both of its nets, so every net keeps its
total wiring capacitance and only those couplings are given up. At typ the
bench's margins moved by 0.1° or less (hold 70.05 to 70.15°, copy CM 57.13
to 57.21°, reset CM 51.37 to 51.39°), and the whole bench took 344 s of CPU.
The model's array deck read the op-amp offset with the choppers crossed from
a second operating point of the same deck; with the extracted op-amp that
point wandered for over five minutes in a typ sample, with or without the
small capacitors, while the schematic's converged. The crossed offset is
therefore read with the straight one from the op-amp alone in DC feedback
(a run of the hold deck), which converged in every sample tried, and the
residual is taken from that pair.

50. Recovery band in the second-order mode
==========================================

The recovery counts the conversions after an over-range burst until eight
codes in a row lie within 1 LSB of their steady mean. In the second-order mode
the steady codes at code 600.30 run from 599 to 602, and about 30% of them
lie outside 1 LSB of the mean, so the count read the spread, not the recovery
(24 to 73 conversions, up to 256, over 30 noise seeds of six parameter sets).
The second-order count uses a 2 LSB band, which gives 6 to 24 on the same runs;
the first-order count keeps 1 LSB (5 to 29). Both rows are held at 40.

51. A model run stopped at the top plates' release
==================================================

The clean-clone CI run of the op-amp's redesign failed on one of the model
bench's fifty runs: in slow_hot sample 1 the array deck's transient stopped at
41 ns, where the top plates are released, with 'Timestep too small' at node
track. The step control had collapsed at the 1 ns edge; neither trtol = 1 nor
the trapezoidal method got past it, while a largest step of 1 ns, the edges'
own time, did. The deck's transient now has that largest step, and all fifty
runs of the bench completed (``signoff sim signoff/ns_sar.toml model``, every
corner, ten samples, extracted op-amp): SNDR 80.4 to 89.1 dB, k 0.875 to
0.930.

52. Release kick of the reset switches
======================================

Read from a settled reset in ``settle``, the int_reset release moved the
output common mode by 4.4 to 6.4 mV (extracted op-amp, clean-clone CI run at
c958d86), against the 3.5 mV that keeps the wake row's 10 mV band with the
static CM error. The waveform at typ shows two parts within 2 ns: about
-2 mV while int_reset falls and the NMOS of each reset gate turns off, then
about +4 mV when the gate's own inverter raises enb and the PMOS, twice the
NMOS's width, turns off at that sharp edge; the CMFB takes it back within
about 10 ns. Trials, each ``signoff sim signoff/ns_sar.toml settle`` on a
copy of the tree:

- All three reset gates at a quarter of the unit: 1.2 mV at typ, but with
  ten samples at typ the outputs stood up to 105 mV apart before the
  release against 25 mV, since the output short holds the outputs together
  against the op-amp's drive of its offset. Not kept.
- Input ties at a quarter, output short unchanged: 3.2 mV at typ. With
  half-width dummies of both kinds on the output short (NMOS on enb, PMOS on
  int_reset): 3.7 mV, because each dummy acts at the other device's edge and
  the first part grew to -3.7 mV.
- A dummy PMOS on each output turned on by a second inverter after enb, so
  that it acts at the main PMOS's edge: 4 um took the lasting part from
  +2.3 to -2.2 mV at typ, 2 um gave 1.8 to 2.3 mV over four corners. With
  the input ties at a quarter, however, the wake from a supply ramp at
  slow_cold ended with the output common mode 10.2 mV from vcm against
  5.4 mV: the weak ties left the summing nodes off vcm at the release.

The circuit found is: input ties with the unit's devices and one 2 um dummy
PMOS on the summing-node side (4 um gave 3.4 mV at fast_hot against
2.4 mV), and the output short with the unit's devices and a 2 um dummy on
each output. Its kick is 2.2 to 2.8 mV over the five corners (typ 2.20, fast_hot 2.41,
fast_cold 2.76 mV), the wake at slow_cold 2.92 us and with ten samples at typ
2.44 to 2.66 us (extracted op-amp, ``signoff sim`` of settle and wake on a
copy of the tree holding it, commit 234d7b4). It was taken out again, and
the unit gates stand, because two benches' operating points did not
converge with it (design notes 53 and 54).

53. Operating points of the op-amp bench after the reset gates' dummies
=======================================================================

The clean-clone CI run of the reset gates with dummy PMOS (design note 52)
stalled in the op-amp bench at slow_cold: the hold network's operating point
failed plain Newton, gmin and source stepping, and the transient fallback
ran for over 15 minutes before the run was stopped. The other four corners
gave the same margins as before. Run alone at slow_cold, the bench with the
previous reset gates finished in 4.5 minutes; with the new ones, starting
the hold network with gmin stepping got past it and then spent over ten
minutes in the copy network's operating point before it was stopped; a copy
without the dummies (the second inverter alone) and one with the dummies'
gates tied low passed the hold network and were still in the copy network's
operating point after six minutes when stopped: the operating points of these
array-loaded networks are sensitive to any change of the circuit, as design
note 49 found. With 100 GOhm from every node to ground (``.option
rshunt=1e11``) every network converged at every corner, the bench taking
about 7 minutes at slow_cold and under 5 at the others. Against the run
without them at the other four corners, the gain moved by under 0.01 dB,
the worst DM and CM margins by under 0.05 degrees and the transfer network's
DM margin at slow_hot by 0.4 degrees (80.8 to 81.2): gain 82.3 dB at slow_cold and
75.5 dB at slow_hot, DM margin 61.1 degrees (fast_hot), CM margin 48.7
degrees (fast_cold), extracted op-amp. With 10 GOhm the transfer network at
slow_cold stalled instead, so the value is not a free choice.

With the shunts the bench passed at every corner; ``spice/integrator.spice``
and the bench went back to their previous state with the unit reset gates
(design note 54), so the shunts are not in the bench.

54. Operating points of the model's array deck after the reset gates' dummies
=============================================================================

The next clean-clone CI run, at 9c83be3 (reset gates with dummies, op-amp
bench with shunts), passed its set-up and then stalled in the model bench:
the array deck's first operating point of typ sample 5 failed every stepping
method and its transient fallback ran for over 20 minutes; the run was
stopped. That deck already holds 100 GOhm shunts (its note). With 10 GOhm,
that sample converged at once, but in the run of all fifty samples
(``signoff sim signoff/ns_sar.toml model``) slow_cold sample 3 fell to the
transient fallback too (over five minutes of CPU in it when stopped), and nodesets on the new gates' inverter outputs did not help typ
sample 5 (no operating point within 400 s). With the time left for a whole CI run, the reset gates went back to
the unit transmission gates of commit c958d86, whose fifty model runs had all
completed with the array deck's 1 ns step (design note 51), and the op-amp
bench and the array deck back to their previous shunts. The release kick
stays in ``signoff/pending``; the next step is an operating point for these
decks that does not depend on luck, for instance started from a saved
solution of the same network.

55. Static CM error over 100 samples
====================================

``make statistics`` ran the op-amp's short deck over 100 mismatch samples at
every corner (commit 581a8ca, about 13 minutes on four cores). The static
output CM error has a σ of 2.18 to 2.34 mV and a mean within 1 mV of zero,
so its mean ± 3σ reaches −7.1 to −8.1 mV and +5.3 to +6.6 mV: the ±6 mV of
the cm_error row is missed at every corner. The CI row, over ten samples,
gives −5.10 to 3.40 mV, because ten samples estimate σ low by chance (the
spread of a ten-sample σ is about ±25%). Over the 100 samples at typ the
error is nearly uncorrelated with the op-amp's input offset (correlation
coefficient 0.14), so it comes from mismatch in the CM path itself (the
loads under CM control, the sense pairs and their mirrors) left over by the
CM loop's finite gain. The remedies are more CM loop gain or larger devices
in that path; nothing was tried here. At slow_cold one sample's
operating point failed (sample 78), and the figures there come from the
other 99. The item stands in ``signoff/pending`` as ``statistics:cm_error``
with these figures; the row in CI is not changed.

56. Overload target, all six runs
=================================

``make overload``'s steps were run on the tree of commit 581a8ca (the model
runs at the three corners anew, the converter runs of design note 48 at typ
and slow_cold first order reused, since their circuits are unchanged; the
other three run anew, about 1,700 to 1,800 CPU-s each). Recovery,
conversions until eight codes in a row lie within 1 LSB of their steady mean
(the script's count, 1 LSB in both modes), converter against model:

- typ: first order 9 against 6, second order 12 against more than 12;
- slow_cold: first order 10, second order more than 12; model more than 12
  in both;
- fast_hot: first order 7, second order 9; model more than 12 in both.

The output common mode fell to 360 to 461 mV during the burst, with an
output at a rail, and was back within 10 mV of its level before the burst
4 to 8 conversions after it (read from the summary's cm column). The
converter's codes after the burst lie within 8 to 10 LSB of the model's at
slow_cold, but up to 22 to 67 LSB away during the return at typ and
fast_hot. The model's count is the longer one except at typ in first order
(6 against 9). The
record after the burst holds 20 conversions, so counts above 12 are not
resolved. The runs are in build/overload/summary.txt, not committed.
