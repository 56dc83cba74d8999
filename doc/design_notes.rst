=============================================
Design notes of the noise-shaping SAR ADC
=============================================

Each note gives a failure met during design, its cause and its fix. Figures
name the run that made them and come from the schematic unless stated.

1. Multiplied transmission gates
================================

The capacitor DAC first widened its switches with ``m`` on ``tgate``
instances. ngspice refused the deck ("0 formal but 1 actual params"), because
a subcircuit without parameters takes no multiplier, and xschem writes the
leaf cell's ``.subckt`` line without parameters. The unit gate was widened to
4 um NMOS and 8 um PMOS, and the DAC places two bit slices in parallel on the
MSB instead of a multiplier.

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
