Settling aim, attempt 3: two units for each copy switch
=======================================================

Row: ``settling_aim`` of ``signoff/ns_sar.toml``.

Change: two transmission-gate units in parallel for each of the held
capacitor's copy switches (xsa and xsb of the integrator), halving their
resistance. The tree of commit 7df42a0 held this change beside the 0.73 pF
Miller caps of attempt 2, and the figure compares one and two units there.

Run: ``signoff sim signoff/ns_sar.toml settle --corner typ``, extracted
op-amp.

Figure: copy network 193.8 ns against 195.7 ns with one unit, at typ.

Outcome: no useful gain, so the switches do not set the copy network's
settling; they went back to one unit (commit fd99d13). What is left is the
op-amp's current at slow_cold, set by the bias, whose redesign is a later
part of the comparator-and-bias work.
