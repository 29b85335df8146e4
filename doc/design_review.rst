.. ----------------------------------------------------------------------------
.. design_review.rst    Findings against the ocotap plan and their cover
.. ----------------------------------------------------------------------------

1 Design review
===============

The plan was reviewed before any circuit was designed, by reviewers who saw
only the specification and the plan and worked concrete cases by hand. A
second reading of the plan against the specification found four more cases
(C1 to C4). Every fix below is part of the plan as built.

1.1 Findings
------------

The table lists each failing case, its severity, the fix, and the test or run
that covers it. "Not built yet" means the part that will carry the test is
still on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A beta-multiplier pump current makes Icp R follow 1/(mobility Cox R),
       so the bandwidth spans 2.9 to 9.2 MHz over the slow and fast corners.
     - high
     - The pump reference is VMID over an rppd matched to the loop resistor,
       and a proportional trim sets ICP so that Kv Icp R is within 10% of
       0.94 GHz. Ki is trimmed after it.
     - Rows bandwidth and peaking (model bench) and a logic bench case for
       the proportional trim. Not built yet.
   * - R2
     - A 512-sample lock window and a 32-sample loss rule fight every relock
       and the normal dither at a fine-code boundary.
     - high
     - Loss of lock on window imbalance or a fine-code rail, flags held in
       standby and masked for 1 us after exit, a 64-sample relock window,
       lock_window clamped to 6 to 12. loop.locked is judged from the phase
       error, never from the pin.
     - loop.locked reads the divided-edge error (loop bench). Logic bench
       cases and the relock rows are not built yet.
   * - R3
     - Standby inside a count window corrupts the band search or a trim.
     - high
     - Standby is obeyed only in tracking and locked, a request during
       calibration restarts it on exit, and an overlapping window is
       discarded.
     - Logic bench cases with standby inside each window. Not built yet.
   * - R4
     - The equivalent input capacitance of the reference paper, applied to
       the loaded line, gives tap 2 a weight of 0.123 where the exact
       solution gives 0.043, so the fine step comes out near 0.31 MHz.
     - high
     - The planner solves the loaded line exactly and takes weights by
       finite difference. The equivalent capacitance serves only the bare
       line and the known-answer tests.
     - Planner tests (bare-line known answers and the loaded tap-2 weight)
       and row planner_error.
   * - R5
     - A band error of one count on both neighbours plus a 20 C drift leaves
       about 6 MHz of fine range, so relock after a drift fails.
     - high
     - 16384-cycle neighbour windows, a 7-bit fine code of about 110 MHz,
       a sizing rule with band error, lock margin and drift, and an 8 times
       Ki gear until the first reversal or 1.5 us.
     - Row relock_drift and a logic bench case. Not built yet. The dco bench
       prints the fine range.
   * - R6
     - The loop bench's CPU budget left out its own characterisation.
     - medium
     - The loop bench characterises only what its start needs, sets its
       minutes, and uses the two-run form above about 8 ms a step.
     - loop.step_ms and loop.cpu_min are printed, and the README records the
       time of each bench and of CI.
   * - R7
     - Different time steps move the DCO by several fine codes between decks,
       so a preset fitted on one deck leaves 12 to 26 ps on the other.
     - medium
     - One method (trap) and one fixed maximum step in every deck that holds
       the DCO, and the loop bench takes its starting fine code from a short
       frequency count on its own deck.
     - Row lock_residual.
   * - R8
     - A 4 mA complementary core swings 4 V on the 0.8 kohm tank and clips.
     - medium
     - 1.0 mA with a 2-bit tail trim and a start-up gm margin of 3 at slow.
     - The dco bench prints amplitude, tail Vds and start-up time. Row power.
   * - R9
     - Kit flip-flops cannot give a 150 ps PFD reset pulse, so the overlap is
       at least 0.48 ns at slow and the spur nears the limit.
     - medium
     - A 0.5 ns reset pulse is budgeted and pump mismatch held to 2%.
     - Rows ref_spur and ref_spur_mismatch. Not built yet.
   * - C1
     - Calibrated at -40 C and warmed to 125 C while locked, the varactor's
       threshold drift moves the DCO by about 64 MHz, more than the fine
       range left from mid code, so loss of lock rises with no way back but
       a restart.
     - high
     - The fine range from mid code must cover the whole temperature and
       supply drift plus the band-search error, and a model case calibrates
       at each temperature extreme and tracks to the other.
     - Not built yet (sequencer, model bench).
   * - C2
     - After a drift the first sign reversal comes from the initial phase
       transient, about 60 ns after exit, so the 8 times Ki gear ends early
       and relock takes over 3 us.
     - high
     - The gear and its reversal test start only after the initial phase
       transient (about 200 ns after the pump resumes), and relock_drift
       is reported as the worst over both drift signs and both starting
       phase signs.
     - Not built yet (standby, model bench).
   * - C3
     - With a wrong manual band the DCO sits 120 MHz off, the samples split
       by the divided clock's duty, and lock can be asserted at the wrong
       frequency.
     - high
     - Every lock window also counts divided-clock edges against the
       reference, lock needs equal counts within one, and a count mismatch
       asserts loss of lock.
     - Not built yet (lock detection, logic bench case with a wrong manual
       band).
   * - C4
     - The model agreement figure, an rms over 40 cycles as a share of the
       step, passes a transistor loop whose bandwidth is half or twice the
       model's.
     - medium
     - The rms difference is divided by the rms of the model's own response
       over the same cycles.
     - The measurement (response_error_pct) is tested with decays whose
       time constants differ by two. Row model_agreement is not built yet.
