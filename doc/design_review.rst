==============================================
Design review of the noise-shaping SAR ADC
==============================================

The plan was read against the specification by working concrete cases through
it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run). Each fault below was shown by a
failing case, and the plan or the design was changed. The last column names
the row, fault or figure of ``signoff run signoff/ns_sar.toml`` that covers
the fault in every CI run. Every row and fault named there ran and passed in
the clean-clone CI run at commit 136f4f0, which took 26.8 min against the 30
minutes aimed at (README section 7).

1. Faults and their coverage
============================

The table lists every fault with its failing case, severity, fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 24 18 18

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Covered in CI now
   * - R1
     - critical
     - Cold start with a reset made of switches across C3: every op-amp node
       starts at 0 V, inputs tied to outputs, and out = in = 0 V is a stable
       state that the CMFB cannot leave.
     - ``int_reset`` ties both op-amp inputs to vcm and shorts outp to outn,
       so C3 is emptied and the input pair conducts from any state.
     - ``wake`` from a vdda ramp with pd held and from op-amp nodes at vdda,
       every corner, worst start printed; reset network in ``opamp``.
     - ``wakeup`` row, 5 corners; fault integrator_reset_across_c3; ``dm_stability``, ``cm_stability``
   * - R2
     - major
     - Overload rule that held ``int_reset`` after two end codes: inputs
       within (1 + offset) LSB of an end never leave the end code, with ovr
       high.
     - ovr rises after a run of end codes and clears the integrator for
       that one conversion; ``int_reset`` is then released unconditionally
       and ovr falls with the first code in range. The run is 32 codes long
       (F1).
     - ``logic`` bench: offsets 0, ±3 and ±6 LSB, inputs 0.3, 0.5, 1.5 and
       3 LSB inside each end, entered from a wake and from three conversions
       at 1.05 times full scale, at k = 0.85 and 1.0, mean of eight codes
       within 1 LSB and ovr low.
     - ``logic_bench`` row
   * - R3
     - major
     - Settling at slow_hot needs 7.4 to 7.9 time constants of a two-pole
       loop at 60°, with gm lost and Miller capacitance gained at the corner:
       about 340 ns against 300 ns.
     - f_u of at least 35 MHz at the slow corners, integration-network
       margin aimed at 65°, op-amp current raised to about 115 uA.
     - ``settle`` at every corner; ``opamp`` prints the integration
       network's margin on its own.
     - ``settling`` row, 5 corners
   * - R4
     - major
     - Settling at slow_cold through the switches: the integrate and
       bottom-plate switches add 20 ns and 9 ns of time constant, about
       420 ns in all, which a bench fed from an ideal source cannot show.
     - Budget τ_op + τ_unit + R_int·Ctot ≤ 40 ns at the slow corners.
     - ``settle`` on the real cdac with its per-bit switches fed from vref
       and vssa, the step made by a code change.
     - ``settling`` row, 5 corners
   * - R5
     - minor
     - Loop polarity not fixed: wired by name one way, each decision is taken
       on U − kI, a pole at 1 + k.
     - topn drives the integrator's and pair 1's positive inputs, so a
       positive residue raises outp − outn and keeps the trial bit
       (``spice/ns_sar_analog.spice``).
     - ``dc`` conversion and residue rows at typ.
     - ``conversion``, ``residue``, ``k`` rows
   * - R6
     - minor
     - k centred at 1: the residue bound becomes 1/(2 − k), and a
       weak-inversion pair 2 loses its incremental gain at the offset it must
       cancel.
     - k ≈ 0.9 at every corner and seed, pair 2 within 10% of its
       small-signal gm over ±60 mV.
     - Model bench figure ``k`` at every corner and seed (project rows
       ``k`` and ``k_typ``).
     - ``k`` row, 5 corners × 10 seeds; ``residue`` row
   * - R7
     - minor
     - Residue divided by the LSB alone reads 4% low; an input at an integer
       code hides a missing final step; networks without Cp and switches
       overstate β.
     - Residue = top-plate difference / (α · LSB) with α measured in the
       same run; dc input at code 637.5; ``opamp`` and ``settle`` networks
       built from the real cdac and preamp.
     - ``dc``, ``opamp``, ``settle``.
     - ``residue``, ``settling``, ``dm_stability`` rows
   * - R8
     - minor
     - The op-amp offset is not absorbed by the loop and shifts the mean
       residue by Vos/α.
     - The model carries the op-amp offset; the datasheet gives the
       resulting input offset over seeds.
     - ``model`` prints ``offset_lsb`` (mean of 64 codes at code 637.5 from
       the loop) at every corner and seed; datasheet section 7.
     - ``model`` figure ``offset_lsb``, 5 corners × 10 seeds
   * - R9
     - minor
     - CPU: a 1 ns TSTEP caps every step, two span inputs in one run double
       the longest job, a model-moving fault reruns every model run.
     - TSTEP or maximum step of 5 ns or more; span runs each input on its
       own; the model-moving fault aims at a row held at one corner.
     - CI wall time and the time points and CPU of ``dc`` at typ, in the
       README.
     - CI wall time, README section 7
   * - S1
     - major
     - A vcm divider of 1 uA from vref has about 227 kOhm of source
       resistance at 0.65 V. The two top plates (about 30 pF) start at 0 V
       after power-up, so tau is about 6.8 us and the first tracking phase
       lifts them to about 0.11 V, far below what the input pairs need at
       slow_cold. Codes marked valid are wrong for some 20 conversions.
     - A low-resistance divider is switched on while pd is low, vcm is
       decoupled, and the sequencer holds ``top_reset`` through the whole
       wake wait.
     - ``dc`` and ``span`` ramp vdda from 0 V with the top plates
       discharged; the project's own row ``first_code`` holds the first
       valid code within 1 LSB of the input at every corner.
     - ``first_code`` row, 5 corners
   * - S2
     - major
     - A host ties pd low, ramps the supply and releases rst_n. The wake
       wait and the ``int_reset`` hold started only on a release of pd, so
       the converter began at once with C3 not emptied, the bias not yet up
       and the op-amp possibly in its zero-current state, and marked those
       codes valid.
     - Releasing rst_n with pd low runs the same ``int_reset`` hold as a
       release of pd, and the first conversion after a reset starts no
       sooner than 22 cycles after the release of rst_n; any other release
       of pd waits 5 cycles (``rtl/sequencer.sv``).
     - ``dc`` and ``span`` ramp vdda with pd low and release rst_n; the
       ``logic`` bench checks the wait after both releases.
     - ``logic_bench`` row; ``first_code`` row
   * - F1
     - minor
     - Under a sixteen-code rule, an input 0.3 LSB inside an end with a
       comparator offset of 6 LSB towards that end needs 25 to 27 end codes
       (k = 1.0 to 0.85) to wind the integrator up. The clear came first
       every time, so ovr stayed high and the code stayed at the end.
     - The run before the clear is 32 end codes, the longest that the 5-bit
       counter holds. The worst case then holds down to k = 0.73, and the
       project's ``k`` row is held at 0.75 or more. ovr rises 250 us after an
       overload starts.
     - ``logic`` bench, all R2 cases at k = 0.85 and 1.0; ``k`` row.
     - ``logic_bench`` and ``k`` rows
   * - L1
     - minor
     - dc and span were said to start with the top plates discharged, but
       their operating point at t = 0 put both top plates near 0.75 V, so
       the cold start of S1 was not the one run.
     - The converter deck holds the top plates, the op-amp inputs and the
       integrator outputs at 0 V for its operating point (``.ic``).
     - ``first_code`` from that start, every corner.
     - ``first_code`` row, 5 corners
   * - L2
     - major
     - The low-resistance vcm divider drew about 80 uA from vref for as long
       as the converter was awake, 40% of the vdda power with no budget.
     - The divider is switched in only while (``top_reset`` or
       ``int_reset``) and not pd, and cut to 20 uA; vcm is decoupled by
       11.3 pF, because the divider's switch-off kicks vcm.
     - ``dc`` prints the average vref current while converting; the
       project's row ``reference_current`` holds it at 20 uA at every
       corner; ``pd`` keeps ``int_reset`` high.
     - ``reference_current`` and ``pd_current`` rows
   * - L3
     - minor
     - The open item on ``m`` mirror units assumed that an ``m`` device
       draws too little mismatch.
     - The kit scales each MOS's mismatch by 1/sqrt(m·w·l), so an ``m``
       instance draws that of one device of its whole area; the mirrors stay
       as they are and the DAC and C3 units stay instanced one by one.
     - Design note 19.
     - design note 19 (no run needed)
   * - L4
     - minor
     - Active power spans about 105 to 380 uW over the corners, and the
       datasheet gave it at typ only.
     - None needed for the row, which is held at typ; the datasheet gives
       power at every corner.
     - ``dc`` power at every corner, in the README.
     - ``dc`` power at 5 corners, datasheet section 6
   * - L5
     - minor
     - The 3 us wake stretch and the first code were given as met, but the
       wake bench has no DAC array and dc no mismatch.
     - The documents state both misses.
     - One-off whole-converter run, slow_cold.
     - not in CI
   * - T1
     - major
     - CI time: with the model's 50 runs, the fault check after all other
       checks and a second configuration, the wall time would reach 30 to
       44 minutes.
     - Budget by wall time, phase by phase; the model's block runs go into
       dc at typ only.
     - CI wall time per phase and the longest single run, in the README.
     - CI wall time, README section 7
   * - T2
     - major
     - A model-moving fault aimed at agreement or power reruns a 10-minute
       dc run alone, and agreement cannot see a fault in a block that the
       model reads its parameters from.
     - The model-moving fault aims at the project's row ``k_typ`` (k at
       most 1 at typ, without samples).
     - ``k_typ`` and its planted fault (C3 from two of its four units).
     - ``k_typ`` row; fault integrator_c3_two_units
   * - T3
     - major
     - A divider switched in while ``int_reset`` is high stays on through
       power-down, because the sequencer holds ``int_reset`` high while
       parked: about 88 uA at fast_hot.
     - The switch is enabled by (``top_reset`` or ``int_reset``) and not pd.
     - ``pd`` with ``int_reset`` held high.
     - ``pd_current`` row
   * - T4
     - minor
     - The reference budget left out the DAC's own charge and the always-on
       divider: 15.9 to 17.5 uA against 15.
     - Itemised budget with a 20 uA limit.
     - ``dc`` reference current at every corner.
     - ``reference_current`` row, 5 corners
   * - T5
     - minor
     - Op-amp gain and offset cannot come from an operating point of the
       hold network, and α from the cdac alone reads high.
     - Offset with DC feedback through large inductors, gain from a second
       operating point or ``.tf``, G from an AC ratio of the integration
       network, α from the cdac with its real loads.
     - ``model`` parameters and the tests of their extraction.
     - ``model`` parameters; tests/test_parameters.py
   * - M1
     - major
     - The CMFB cancels most of its own sense gain, so every 1% of ratio
       error between the first stage's current sources moves the output
       common mode by about 6 mV: 0.57 to 0.67 V over 20 seeds, and the wake
       row with ten seeds at typ never reaches 10 mV.
     - The whole first-stage load is under CM control, a fast part on the
       sense diode and a slow part behind a 0.1 MHz lowpass, long 8u/4u and
       2.5u/2u mirror units, degenerated sense pairs. The CM is held within
       10 mV over ±0.24 V differential at slow_cold, not the ±150 mV a side
       aimed at, because a wider sense range raises the static error in
       proportion (design note 45).
     - ``cm`` bench with ten seeds at every corner; ``wake`` with ten seeds
       at typ; the release kick in ``settle``; 100 seeds by ``make
       statistics``.
     - ``cm_error``, ``wakeup_samples`` and ``release_kick`` rows; fault
       ``cmfb_cancelling_load``
   * - M2
     - major
     - Preamp pair-1 gain of about 3 and a 2 um² latch pair leave 9.3 mV of
       offset at pair 1 (fast_hot, seed 3), so pair 2 must supply 42.9 mV
       of its ±60 mV linear range before any integrator swing.
     - Pair-1 gain of 8 or more, latch input pair of 8 um² or more, one
       pair-2 budget for both offsets and the swing (N3). This is the
       comparator's redesign.
     - ``model`` prints the largest pair-2 input of each mode's tone run.
     - ``pair2_peak_mv`` and ``pair2_peak2_mv`` printed, no row yet
   * - M3
     - major
     - The constant-gm core runs in strong inversion, so active power spans
       105 to 380 uW over the corners, above 300 uW at fast_hot.
     - Weak-inversion core with a current spread of 2.3 times or less. This
       is the bias's redesign.
     - ``dc`` power at every corner, a project row with the redesign.
     - ``dc`` power printed at 5 corners, no row yet
   * - M4
     - minor
     - The op-amp takes 141 of the 203 uW for a settling of 127 ns against
       300 ns.
     - Both stages at about 0.6 times their current from a 2.5 uA reference
       (op-amp 99.6 uW at typ, cm deck). Settling stays above 200 ns at the slow
       corners, where the first cut's bias gives the op-amp half its
       typical current (design note 47).
     - ``settle`` at every corner; ``dc`` power at typ.
     - ``settling`` and ``power_aim`` rows; ``settling_aim`` in
       signoff/pending
   * - M5
     - minor
     - The model drew the op-amp's sampled noise as white, so its 1/f part,
       which the loop does not shape, was undercounted in a near-DC band.
     - The model adds the op-amp's 1/f noise, fitted to the .noise spectrum
       of the integration network, where the op-amp offset enters the loop.
     - Known-answer test of the 1/f term; ``model`` prints the corner
       frequency and the noise in 0.1 to 10 Hz and in band (estimates).
     - tests/test_model.py; ``model`` figures
   * - M6
     - minor
     - Every σ figure comes from ten seeds, whose worst is about 1.6σ.
     - 100-seed runs of the op-amp's short deck (output CM, offset in both
       chopper phases, gain) by ``make statistics`` outside CI; the
       comparator's deck follows with its redesign.
     - ``make statistics`` run at 581a8ca, 100 samples at every corner
       (datasheet section 7, design note 55): the CM error misses ±6 mV as
       3σ at every corner, pending as ``statistics:cm_error``.
     - ten seeds a corner in ``cm_error``; 100 seeds outside CI
   * - M7
     - minor
     - CI took 35.5 min because the span runs started 16 minutes into the
       spec phase, queued behind the model runs.
     - The lock lists the rows with the longest runs first, and the
       second-order converter run goes inside dc at typ.
     - CI phase table in the README, measured: the converter runs start
       together at 0 s and end at 815 to 832 s of the spec phase (136f4f0).
     - CI wall time, README section 7
   * - M8
     - minor
     - The agreement row's input at code 637.5 gives 637 and 638 in turn in
       any stable loop, so both means read 637.500 and the row cannot see a
       wrong k or offset.
     - The second-order converter run is held against its model at code
       600.30, off the half code.
     - ``dc`` at typ, second-order run.
     - ``order2_agreement`` row
   * - M9
     - minor
     - The search truncates, so a first code from an empty integrator errs
       by the input's fraction of an LSB, and a row judged at a half code
       hides it.
     - The second-order run's first code is judged against the truncating
       search (floor of the input), at an input off the half code.
     - ``dc`` at typ, second-order run.
     - ``order2_first_code`` row
   * - N1
     - major
     - c from a capacitor ratio cannot sit at or above 1 for every seed, and
       one frame of leakage puts it below.
     - The held capacitor that copies S is the one that later subtracts it,
       so c is 1 by construction apart from finite gain and leakage, and g
       is the ratio H / (C3 − H). c̄ is held within 0.995 to 1.006 and g
       within ±2%.
     - ``model`` prints g and c̄ of each sample, with the droop of a held
       capacitor over its 17 cycles from a transient.
     - ``g``, ``c_mean`` and ``g_typ`` rows; fault held_capacitor_one_unit
   * - N2
     - major
     - A copy in the hold network would add 1.8 to 3.6 pF to each output at
       β ≈ 0.9 and take the extracted margin at fast_hot to 40 to 49°.
     - The copy runs with the integration, while the array still loads the
       summing node; the transfer runs with the array off (β ≈ 0.3, net
       feedback C3 − H). Both networks join the opamp and settle benches.
     - ``opamp`` worst DM and CM margin of five networks, with the
       redesigned op-amp extracted; ``settle`` with the copy load and the
       transfer.
     - ``dm_stability``, ``cm_stability``, ``settling`` and
       ``transfer_settling`` rows
   * - N3
     - major
     - Pair 2 must hold 4.67 times both offsets plus the second-order swing,
       about 71 mV at the first cut's offsets.
     - One pair-2 budget with the comparator's redesign.
     - ``model`` prints the largest pair-2 input of each mode's tone run.
     - ``pair2_peak_mv`` and ``pair2_peak2_mv`` printed, no row yet
   * - N4
     - major
     - A static CM error of ±10 mV as 3σ fills the wake row's 10 mV band.
     - Static CM error within ±6 mV as 3σ and release kicks within 3.5 mV,
       with the op-amp redesign.
     - ``cm`` bench with ten seeds at every corner; ``wake`` with ten seeds
       at typ; the release kick in ``settle``.
     - ``cm_error``, ``wakeup_samples`` and ``release_kick`` rows
   * - N5
     - major
     - The mode, the seeds and three more drawn leaves would add about
       320 CPU-min to the main phase.
     - A phase table before the work, ten seeds in CI, the second-order
       converter run inside dc at typ, converter runs queued first; lighter
       settle, wake and op-amp benches and the op-amp's extraction
       simulated with its parallel fingers merged (design notes 40, 41).
     - CI phase table in the README, measured: 26.8 min at 136f4f0.
     - CI wall time, README section 7
   * - P1
     - major
     - Overload on transistors: after four conversions at 1.1 V the CMFB
       was lost, the outputs sat at the rails and the loop took about 11
       conversions with errors up to 26 LSB, where the model said 3.
     - The CM is held over the stated linear swing (±0.24 V differential
       at slow_cold); beyond it no state that the op-amp cannot leave. The
       model takes pair 2's large-signal transfer and the op-amp's swing
       from block runs and predicts the recovery.
     - ``model`` prints the recovery of each mode; ``make overload`` runs
       the converter at typ, slow_cold and fast_hot in both modes beside
       the model's codes (design note 48).
     - ``recovery`` and ``recovery2`` rows; ``make overload`` outside CI
   * - P2
     - minor
     - The first-order agreement row ran at code 637.5, where any stable
       loop gives 637 and 638 in turn.
     - The first-order converter run moves to code 637.30.
     - ``dc`` at every corner, the model at typ.
     - ``agreement``, ``residue`` and ``conversion`` rows
   * - P3
     - minor
     - CI is bound by CPU, about 8,100 CPU-s a run, and each added run or
       leaf raises it.
     - The CI phase table gets a CPU column, written before each issue's
       work and measured after it.
     - CI phase table, README section 7.
     - CI wall and CPU time printed by ``.ci/run``
   * - C1
     - major
     - Two switch poles at 10 times the crossover would take the hold
       network at fast_hot from 64.7° to 53°.
     - Input switches of two 8u PMOS fingers and 2u NMOS, inner switches of
       4u and 2u, sized at slow_cold; every network keeps 60° or more with
       the switches in.
     - ``opamp`` in the straight phase, extracted; the crossed hold and
       copy networks at four corners in one clean-clone CI run (worst 60.2°,
       hold at fast_hot), not in the bench now (design note 49). No run with
       the switches shorted was made.
     - ``dm_stability`` and ``cm_stability`` rows in the straight phase;
       the crossed phase's gain by ``chopper_gain_crossed`` and fault
       ``inner_chopper_crossed_straight``; crossed margins not in CI
   * - C2
     - minor
     - 2.7 fC of injection difference is 0.10 LSB, above the 0.1 LSB
       residual row alone, and a sample's INL and the search window add
       0.27 LSB against the chopped run's 0.25.
     - Static residual at most 0.03 LSB and injection at most 1.9 fC; the
       chopped converter run is held against the same sample's model.
     - ``model`` reads the op-amp offset in both phases; the injection and
       the chopped converter run come with the chopped mode.
     - ``offset_residual`` row; injection and the chopped run not yet (the
       chopped mode's work)
   * - C3
     - major
     - Chopped and unchopped converter runs, injection transients at 50
       samples, the flip in settle and the op-amp bench in two phases add
       2,700 to 4,600 CPU-s.
     - The CI table is written first; the crossed phase of the cm deck is
       measured here, the rest with the chopped mode.
     - CI phase table, README section 7.
     - CI wall and CPU time printed by ``.ci/run``
   * - C4
     - major
     - A ten-conversion run of the whole extracted macro takes about an
       hour.
     - The macro's CI row co-simulates the sequencer's RTL; the whole run is
       a make target.
     - The IP macro's work.
     - not yet (the IP macro)
   * - C5
     - major
     - The sequencer's pins move with its logic, and the SPICE levels hold
       ideal wire loads that LVS refuses.
     - Fixed die, core and pins; wire loads in a bench-only include.
     - The IP macro's work.
     - not yet (the IP macro)
