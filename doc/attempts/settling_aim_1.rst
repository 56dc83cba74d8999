Settling aim, attempt 1: the redesigned op-amp with 1.0 pF Miller caps
=======================================================================

Row: ``settling_aim`` of ``signoff/ns_sar.toml`` (integrator settling to
0.25 LSB after a 0.2 V step, at most 200 ns, every corner).

Change: the op-amp of the silicon-ready core (chopped, 2.5 uA reference,
currents about 0.6 times the first cut's), Miller caps of 26 um (1.0 pF) a
side.

Run: ``signoff sim signoff/ns_sar.toml settle`` at every corner, extracted
op-amp, and the clean-clone CI run at 5a52209.

Figure: first-order step 116 to 206 ns over the corners; copy network 164 ns
at typ and 266 ns at slow_cold, which sets the row.

Outcome: unmet by 66 ns at slow_cold. The copy network adds a held
capacitor to each output and lowers the loop's margin; at slow_cold the
first cut's bias gives the op-amp about half its typical current (design
notes, section 47).
