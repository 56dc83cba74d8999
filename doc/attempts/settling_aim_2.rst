Settling aim, attempt 2: Miller caps of 0.73 pF
===============================================

Row: ``settling_aim`` of ``signoff/ns_sar.toml``.

Change: Miller caps of 22 um (0.73 pF) a side in place of 26 um (1.0 pF),
for more bandwidth at the same current (commit 7df42a0).

Run: ``signoff sim signoff/ns_sar.toml settle`` at typ and slow_cold,
extracted op-amp.

Figure: first-order step 170 ns at slow_cold; the copy network rang (12%
overshoot, a 90 ns period at typ) and took 269 ns at slow_cold.

Outcome: worse than attempt 1 on the copy network, which sets the row; the
caps went back to 1.0 pF (commit fd99d13).
