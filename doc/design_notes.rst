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
``analog_pd`` and ``int_reset`` were low for the first 1.3 us in ngspice.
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
