.. ----------------------------------------------------------------------------
.. design_review.rst    Findings against the ocotap plan and their cover
.. ----------------------------------------------------------------------------

1 Design review
===============

The plan was reviewed before any circuit was designed, by reviewers who saw
only the specification and the plan and worked concrete cases by hand. A
second reading of the plan against the specification found four more cases
(C1 to C4). A review of the first transistor loop, by reading its cells,
benches and logic and by rerunning its sign-off, found L1 to L11. A review
of the corners landing, which also enumerated the divide by 15's states and
reran the settling deck with the sampler probed, found M1 to M7. The
drawing of the capacitor bank, read through its extraction, the bank bench
and the noise bench, found D1 to D5. A review of the drawn-bank landing,
which reran its sign-off on a clean clone and ran the pump's impedance at
VCTRL and a lengthened settling run beside it, found N1 to N11. Every fix
below is part of the plan as built, or is still listed as open.

1.1 Findings
------------

The table lists each failing case, its severity, the fix, and the test or run
that covers it. "Not built yet" means the part that will carry the test is
still on the pending list (signoff/pending). Model bench figures come from
the CI run of commit 1838b61 at typical, slow and fast, from the behavioural
loop with its fits taken at each corner on the schematic blocks and the
extracted bank. The logic bench's fits are those of the schematic bank.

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
     - The logic bench's calibration cases check Kv Icp R within 10% at the
       fit of each corner. The model bench's trims give ICP 11, 11 and 12
       at typical, slow and fast. Rows bandwidth and peaking, met on the
       schematic bank with the fine modulator, miss by 0.005 MHz at fast
       and 0.09 dB at slow with the extracted bank (see the pending list).
   * - R2
     - A 512-sample lock window and a 32-sample loss rule fight every relock
       and the normal dither at a fine-code boundary.
     - high
     - Loss of lock on window imbalance or a fine-code rail, flags held in
       standby and masked for 1 us after exit, a 64-sample relock window,
       lock_window clamped to 6 to 12. loop.locked is judged from the phase
       error, never from the pin.
     - loop.locked reads the divided-edge error (loop bench). Logic bench
       cases code_boundary, standby_exit, lock_window_6 and lock_window_12,
       the lock detector testbench, and the relock rows, which print the
       lock pin's rise (1.29 us after the exit).
   * - R3
     - Standby inside a count window corrupts the band search or a trim.
     - high
     - Standby is obeyed only in tracking and locked, a request during
       calibration restarts it on exit, and an overlapping window is
       discarded.
     - Logic bench case standby_calibration (standby inside the band
       search and each trim window) and the sequencer testbench.
   * - R4
     - The equivalent input capacitance of the reference paper, applied to
       the loaded line, gives tap 2 a weight of 0.123 where the exact
       solution gives 0.043, so the fine step comes out near 0.31 MHz.
     - high
     - The planner solves the loaded line exactly and takes weights by
       finite difference. The equivalent capacitance serves only the bare
       line and the known-answer tests.
     - Planner tests (bare-line known answers and the loaded tap-2 weight)
       and row planner_error. The bank bench reads every fine step of the
       extracted bank on the line at every corner, with the MSB to LSB
       ratio, and row bank_fine_step_min judges the least step.
   * - R5
     - A band error of one count on both neighbours plus a 20 C drift leaves
       about 6 MHz of fine range, so relock after a drift fails.
     - high
     - 16384-cycle neighbour windows, a 7-bit fine code of about 110 MHz,
       a sizing rule with band error, lock margin and drift, and an 8 times
       Ki gear until the first reversal or 1.5 us.
     - Row relock_drift (model bench) and logic bench case
       drift_band_error (fast fit, 5.4 MHz band error and 17.6 MHz of
       drift). The dco bench prints the fine range.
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
     - Rows dco_tail, dco_start_slow and dco_start_cold, judged with the
       extracted bank, whose switches and wiring load the tank, and row
       power. The dco bench prints amplitude and core current, and the
       noise bench gives the pair's and the tail's share of the random
       jitter.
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
     - Row temperature_tracking (model bench, event-level loop): 9, 11
       and 20 codes left at typical, slow and fast. The row extrapolates a
       coefficient fitted over 20 C, so the drift that the dco bench sees at
       the fast process is not yet in it (pending list).
   * - C2
     - After a drift the first sign reversal comes from the initial phase
       transient, about 60 ns after exit, so the 8 times Ki gear ends early
       and relock takes over 3 us.
     - high
     - The gear and its reversal test start only after the initial phase
       transient (about 200 ns after the pump resumes), and relock_drift
       is reported as the worst over both drift signs and both starting
       phase signs.
     - Row relock_drift, the worst of four runs (0.79, 0.72 and 0.64 us at
       typical, slow and fast), and the gear's testbench.
   * - C3
     - With a wrong manual band the DCO sits 120 MHz off, the samples split
       by the divided clock's duty, and lock can be asserted at the wrong
       frequency.
     - high
     - Every lock window also counts divided-clock edges against the
       reference, lock needs equal counts within one, and a count mismatch
       asserts loss of lock.
     - Logic bench cases wrong_band_high and wrong_band_low (loss of lock
       within one window, never locked) and the planted fault
       lock_count_one_sided, which the logic bench catches.
   * - C4
     - The model agreement figure, an rms over 40 cycles as a share of the
       step, passes a transistor loop whose bandwidth is half or twice the
       model's.
     - medium
     - The rms difference is divided by the rms of the model's own response
       over the same cycles.
     - The measurement (response_error_pct) is tested with decays whose
       time constants differ by two. Row model_agreement (loop bench): 9.6,
       8.4 and 22.9% at typical, slow and fast, fast on the pending list.
   * - L1
     - The ten transistor cycles started from the pump-idle operating point,
       with VCTRL 30 mV off its settled value, so they showed a start-up
       transient (16 ps growing to 77 ps at typical) and nothing of lock.
     - high
     - The transistor cycles start with the pump running and VCTRL, the
       pump's filter nodes and the fine code at the settling run's last
       values, in one deck that first counts the DCO and the divided edges.
     - Rows lock_corners and model_agreement, loop figures
       transistor_error_first_ps and transistor_error_last_ps (loop bench).
       The logic's outputs are now held at their running levels through the
       operating point, and the DCO deck is probed at the corner's VMID and
       start codes. The model's filter returns to the level at which the
       transistor VCTRL rests with the pump idle, and VCTRL is read as a
       mean over a reference period, so model agreement is met at every
       corner. The cycles had started 4.9 to 6.4 MHz below target, because
       the DCO deck left VCTRL without the loop filter (M2). With the filter
       on every oscillator deck they start within 1 MHz of target, and VCTRL
       is held at its settled value until just before the first compare,
       because the tank's start from rest lifts it through the varactors.
   * - L2
     - VCTRL fell about 35 mV over the first compares after the detector
       started, whatever the sign of the error.
     - high
     - The detector adds no charge at its start. The loop deck was preset as
       enabled but held the enable low for 1 ns, which restarted the bias.
       The enable is now high from the first instant. The 36 mV fall in the
       loop bench's settling run came from the logic's outputs, which
       d_cosim holds at 0 V until its first event, so BIAS_EN was low for
       0.2 ns. Every logic output is now held at its running level from the
       operating point on, and VCTRL rises from the first compare.
     - Detector start bench (first and steady pulse charge at zero and
       +/-20 ps), run at every corner and crossing.
   * - L3
     - The first divided edge lands about 2.2 ns after the divider's
       release, half a reference period from a reference edge, and the loop
       bench moves its reference to make up for it.
     - high
     - The release must place the first divided edge within 0.3 ns of a
       reference edge by design.
     - The divide by 15's reset is retimed on the falling clock and holds the
       ring two states along its count. Row first_edge (divider bench,
       eight release phases) and the model's relock_first_edge_ps (-118, +26
       and +42 ps at typical, slow and fast).
   * - L4
     - The least fine step was 0.381 MHz at fast and the fine range about
       44 MHz each side of mid code, against about 64 MHz of drift.
     - high
     - The fine units moved to taps 3 and 6 (weights 0.074 and 0.287, ratio
       3.87) and the coarse units to tap 8, with one 2.05u unit whose off
       plates are held at VDD. With one switch a group and mid code
       re-centred at 7.5 GHz the least step is 0.89 MHz at fast and the
       largest 2.28 MHz at slow. At the fast_hot crossing the least step
       was 0.44 MHz, and is 0.82 MHz since the core's pair left deep triode
       (M6).
     - Rows fine_step_min, fine_step_max and fine_monotonic and the drift
       margin (dco bench, every corner, extracted bank), row
       bank_fine_step_min (bank bench), and row temperature_tracking
       (model bench).
   * - L5
     - No lock at the slow corner: the divide by 15 miscounted and the
       output buffer did not switch.
     - high
     - A stronger clock buffer in the divide by 15, gain stages ahead of
       the duty loops of the converter and the output buffer, and larger
       loads in the divide by 2.
     - Divider and output buffer benches at every corner and crossing, row
       lock_corners at slow.
   * - L6
     - CI did not fit its time: the dco bench took 34 CPU-minutes at typical
       on a slower machine and the loop bench 68 a corner.
     - high
     - The dco bench starts from a current kick on a preset core and no
       longer waits out a start-up creep. The bank has one switch and one
       pull-down a group, which cut the DCO deck's time step by about 40%.
       The loop bench runs one transistor deck, started from the settling
       run's end, which counts its own DCO and places the reference in the
       same run, finds its operating point by source stepping alone, and
       ends just after the tenth compare. The planted pump fault is caught
       by the pump bench in place of a loop run. The transistor deck presets
       only VCTRL, the bias lines and the oscillator's nodes, which halves
       its operating point, and runs at ngspice's own truncation tolerance,
       which XSPICE had lowered to 1, so it takes 21000 to 23000 time points
       in place of up to 39000. The settling run compares 70 cycles, the
       integral runs step at 50 ps and the DCO decks start and sweep in
       less time. In the CI run of 960b62a the loop bench still took 28.1
       to 31.5 CPU-minutes a corner and the dco bench 28.3 to 33.2, because
       the machine ran the unchanged dco deck about 1.9 times slower than
       in the CI run of 675aeef, and the whole sign-off came to about 194
       CPU-minutes. In the CI run of 0061ffa it came to about 182, but a day
       as slow as that one would take it near 210 (ci_time in
       signoff/pending).
     - The README's cost table from the last CI run, with each bench's time
       points, Newton iterations and CPU.
   * - L7
     - The settling run's rms error held a static offset and was reported as
       a limit cycle.
     - medium
     - The mean (static phase offset) and the standard deviation
       (deterministic limit cycle of a noiseless run) are printed apart.
     - Loop figures static_offset_ps and limit_cycle_std_ps. The detector
       bench with mismatch is not built yet.
   * - L8
     - The model's DCO started at its settled frequency, so a relock looked
       faster than the transistors allow.
     - medium
     - The model DCO takes the start-up transient fitted at the corner.
     - The model bench fits it from a start from rest (10.96 MHz with 24.2 ns
       at typical) and every relock row includes it.
   * - L9
     - The fine code never moved in the settling run, so the integral path
       was not seen to act.
     - medium
     - The loop bench also starts fine codes off target, of both signs, and
       prints the time for the code to reach and hold its settled value.
     - Model figures fine_settle_plus_ns and fine_settle_minus_ns (712 and
       1416 ns at typical), moved from the loop bench.
   * - L10
     - The bank netlist was written by a generator among the benches.
     - low
     - The bank is written by hand as a unit, groups and a top with the
       tap wiring, and the generator is retired.
     - Bank netlist test (unit counts on each tap, ports). The layout
       script draws the same hierarchy, LVS matches its 434 devices and 48
       ports, and a planted wire to the wrong tap fails LVS.
   * - L11
     - At slow and cold the complementary core's tail had no headroom, so
       the core started after 80 ns and died near 300 ns.
     - high
     - An NMOS cross-coupled pair with an NMOS tail, fed from VDD at the
       line's short.
     - Row dco_start_cold (start-up and tail headroom at slow and -40 C),
       and the crossing runs recorded in the datasheet.
   * - M1
     - The divide by 15 had 124 of its 256 states in five other cycles (of
       3, 5 and three of 15 states), and nothing left them, so a supply hit
       could leave the loop dividing by 3 or 5.
     - high
     - The fifth flop takes Q3 and (Q1 or Q5), which equals Q3 on every
       state of the count, so the pattern from reset is unchanged and every
       state reaches the count within 11 clocks (enumerated from the logic).
       Every lock window counts the divided edges, and a miss restarts the
       divider through its reset.
     - Row divider_recovery (divider bench, every corner): 18 to 19 clocks
       from the worst start of each wrong cycle. The logic is enumerated in
       tests/test_divider_ring.py. Logic bench case divider_knock.
   * - M2
     - The oscillator decks drove VCTRL through a bare 1 kohm, so its ripple
       and the varactors' mean capacitance were not the loop's, and the
       transistor loop ran 5 to 6 MHz below the DCO deck's probe.
     - high
     - Every oscillator deck loads VCTRL with the pump's loop resistor and
       ripple capacitor to its source, and reads Kv from the mean VCTRL of
       each window.
     - Loop figure deck_offset_mhz (transistor deck less the DCO deck at
       the same codes and VCTRL), -0.56, +0.15 and -0.33 MHz at typical,
       slow and fast, under one fine step.
   * - M3
     - The settling run ended before the integral path moved, so its lock
       figures described a state that the loop leaves, and the sampler's
       zero sat several ps from the detector's.
     - high
     - The settling run's accumulator starts where a short behavioural run
       dithers, the fine code must rise and fall in the judged window, and
       the zeros bench measures both zeros on the transistor divider chain.
       The zeros are not brought together yet.
     - Loop figure fine_changes (rows lock_corners and lock_residual fail
       without dither), the zeros bench's zero_offset_ps, and the model's
       lock_residual_ps over a dithering window with lock_code_changes.
   * - M4
     - Lock at a corner was the settling run's verdict alone.
     - high
     - loop.locked needs the settling run settled and dithering, 30 DCO
       cycles in every transistor cycle and a correction of the right sign.
     - Rows lock_typical and lock_corners, and unit tests of the verdict
       with a miscount and a wrong sign.
   * - M5
     - The varactor's gate bias followed the supply, so a 30 mV supply step
       left about 10 MHz in the loop.
     - medium
     - The gate bias comes from the bias block as VMID plus an NMOS diode
       drop (VVAR), decoupled.
     - The dco bench's pushing figures at every corner, and the model's
       supply step of 30 mV in lock (9.7 ps at typical, but 18.6 ps for
       1.2 us at fast, on the pending list).
   * - M6
     - The pair entered deep triode at the peaks, so mid code moved about
       0.6 GHz per volt of amplitude and fell 108 MHz from fast and cold to
       fast and hot.
     - high
     - The pair's gates are AC-coupled and biased at 0.7 VDD, and the tail
       reference sits under a copy of the pair. The amplitude is not held
       over temperature yet, so the fast process still drifts further than
       its fine range covers.
     - The dco bench's am_fm_mhz_per_v at every corner and the crossings
       in the datasheet. Row temperature_tracking (model bench, calibrated
       at one temperature extreme and tracked to the other), which still
       extrapolates a coefficient fitted over 20 C.
   * - M7
     - A CPU-minute gate measured the day's machine rather than the suite.
     - process
     - Every deck prints ngspice's usage, and each bench prints its time
       points and Newton iterations summed over its decks.
     - The README's cost table from one CI run.
   * - D1
     - The drawn bank's tap lanes ran side by side up the block, so each
       tap carried 41 to 50 fF against the 5 fF estimate, and the bank
       added 69 fF a side of open-end load.
     - high
     - Tap ports at the edge nearest each region, P and N columns 9.6 um
       apart and plates 1.9 um from the axis: 56 fF a side. Mid code falls
       from 7.52 to 7.32 GHz at typical, and the highest frequency keeps
       86 MHz over the 7.65 GHz limit there.
     - Rows range_low, range_high and band_overlap (dco bench, every
       corner, extracted bank). The bank bench prints the open-end load
       that centres mid code.
   * - D2
     - The first unit of each fine group coupled less to its neighbours,
       so the first wrap step was 11% light and the MSB to LSB ratio fell
       to 3.41.
     - medium
     - A VSS Metal5 shield between the fine plates: ratio 3.82 to 3.86.
     - Row bank_fine_step_min and the ratio printed by the bank bench.
   * - D3
     - Magic writes a device for every finger, which counts the kit's
       outer fringe once for each (23.5 MHz at mid code) and doubles the
       oscillator decks' device count.
     - medium
     - The fingers of each drawn device are merged into one, keeping every
       extracted capacitance, and the bank is signed off on that netlist.
     - Merge tests, and signoff's check that the netlist matches the
       schematic and holds Magic's capacitance.
   * - D4
     - The extracted bank's coupling capacitors raised the default solver's
       fill-in about 3.5 times.
     - medium
     - KLU in every transient deck that holds the bank, never in .noise.
     - The README's cost table.
   * - D5
     - The noise bench spaced its kicks by the nominal period, so on the
       slower extracted DCO every kick hit one phase and the sensitivity
       was made up.
     - high
     - The period is probed before the kicks, and the bench fails on a
       kick gap or a phase noise beyond a physical bound.
     - Noise bench tests with the kicks of that run.
   * - N1
     - No corner locked on the extracted bank. The settling run started
       the accumulator at the dither point of a behavioural loop with no
       sampler or pump offset, one or two fine codes from the transistor
       loop's own steady state, and ended after 280 ns while one code
       takes 0.5 to 1 us at 8 kHz a sample.
     - high
     - A zero run on the settling run's own transistor deck, at the relock
       gear's gain, finds the transistor loop's steady point, and the
       settling run starts there and compares 145 cycles (580 ns). The
       lock test is unchanged.
     - Rows lock_typical, lock_corners and lock_residual (loop bench,
       every corner). Development runs of 2aabd26 locked at typical,
       slow and fast with residuals of 4.71, 2.19 and 2.13 ps at 8 kHz a
       sample. In the CI run of c930809, with the gains of N2 and the edges
       of N4, only fast locks, and the rows stand open (signoff/pending).
   * - N2
     - Bandwidth and peaking sat on their limits (6.57, 6.00 and 7.005 MHz,
       1.18, 1.59 and 0.95 dB with a 5 ps tone) and rose with a 2 ps tone,
       because the bang-bang integral gain grows as the error shrinks and
       the proportional trim aimed at a 5 MHz crossover, about 1.3 times
       below the -3 dB bandwidth.
     - high
     - The proportional trim aims Kv Icp R at 0.72 GHz (gain target
       5900), the integral target falls to 3 kHz a sample, and the relock
       gear rises to 16 times. The benches read these targets from the
       logic package.
     - Rows bandwidth and peaking on the worse of a 2 ps and a 5 ps tone,
       with the linear model's figures printed beside them (model bench,
       every corner). The CI run of c930809 reads 4.56, 4.44 and 4.77 MHz
       and 0.83, 0.71 and 0.55 dB at typical, slow and fast.
   * - N3
     - The pump's replica low-pass (30 kohm and 1.35 pF) hung from VCTRL,
       a pole-zero pair at 3.1 and 3.9 MHz inside the loop bandwidth:
       7.19 kohm at -12.0 degrees at 5 MHz against the model network's
       8.04 kohm at -7.3 degrees.
     - high
     - The replica's low-pass hangs from a follower of VCTRL, compared
       with a matched follower of the replica node, and the VMID buffer's
       output stage runs at twice its current, so that VCTRL sees the loop
       network within a few percent.
     - Row vctrl_impedance (pump bench, every corner). The CI run of e444c57 reads 3.07, 3.66 and 2.74%
       against the 5% of the row.
   * - N4
     - DIV's 20 to 80% edge (35.5, 49.4 and 27.0 ps against the
       reference's 18 ps) put the sampler's zero 11.6, 15.8 and 4.5 ps
       before the reference at typical, slow and fast, twice the static
       phase limit at slow before any mismatch.
     - high
     - DIV and DIVB end in a tapered inverter pair each after the ring's
       own stages, so that DIV's edge is 14.1, 19.2 and 10.7 ps, and a
       small load on the sampler's clock centres its zero over the
       corners.
     - Row static_phase_nominal on the worse of the two zeros, at
       most 3 ps either way (zeros bench, short sweep, every corner).
       Development runs of 73b2ad6 read -2.42, -2.57 and +2.60 ps for the
       sampler and +0.68, +0.04 and +0.43 ps for the detector, and the CI
       run of c930809 -2.42 and +2.60 ps at typical and fast. The zeros
       bench does not run at slow_cold or fast_hot (pending
       zeros_crossings), and in the CI run of c930809 it stopped at slow,
       where the divider started off its count in its sweep run (pending
       static_phase_nominal).
   * - N5
     - Mid code sat 176 MHz below 7.5 GHz on the extracted bank, and a
       fast die with high-capacitance passives could not reach 7.5 GHz.
     - high
     - The centring capacitor is removed. The drawn bank's wiring adds
       about 50 fF a side at the open end, more than the 41 fF that had
       centred the schematic bank.
     - Rows range_low and range_high (dco bench, every corner, extracted
       bank) and the dco bench at the crossings. The CI run of c930809 reads mid code at 7.484, 7.413
       and 7.522 GHz, with at least 200 MHz to either limit, and in
       development runs of 159f548 every crossing covers 7.35 to 7.65 GHz.
   * - N6
     - The fine range cannot track temperature at fast (mid code falls
       115 MHz from -40 to 125 C at ff and 1.26 V), and
       temperature_tracking extrapolates a coefficient fitted over 20 C.
     - high
     - Re-centring in TRACKING and LOCKED by a coarse step with the fine
       code moved by the measured ratio, and a drift table from dco runs
       at -40, 27 and 125 C. Not built yet.
     - Row temperature_tracking on the drift table and a logic bench case
       across the guard band. Pending (temperature_tracking).
   * - N7
     - The lock pin rises 1.29 us after a standby exit, after the 1 us
       relock that the phase reaches in 0.28 us, because both flags are
       masked for 125 cycles.
     - medium
     - Only loss of lock is masked after an exit, and lock rises after
       two good 64-sample windows. Not built yet.
     - A project row on the lock pin's time after an exit (model bench)
       and logic bench cases. Pending (lock_pin_exit).
   * - N8
     - Standby leaves the pump's bias, DAC and replica on.
     - medium
     - The pump turns off in standby and settles by the exit's first
       compare. Not built yet.
     - The relock rows with the pump's settling, and the standby current
       from a run. Pending (pump_standby).
   * - N9
     - The sampler launches EARLY0 on the CLK125 edge on which the logic
       captures it, and the divider bench releases the divider from an
       ideal source, where a kit flip-flop at slow adds 0.3 to 0.4 ns.
     - medium
     - EARLY bits launched on the opposite CLK125 edge, the divider's
       release from a kit flip-flop in the bench, and the boundary pins
       constrained in the flow. Not built yet.
     - Row first_edge with the flip-flop release, rows flow_setup and
       flow_hold. Pending (boundary_timing).
   * - N10
     - The sign-off took about 228 CPU-minutes in the CI run of 1838b61,
       about 114 minutes on a 2-core machine before installation and
       pytest.
     - process
     - Fewer time points where no row needs them, and long sweeps moved to
       make targets with recorded results. Not done yet.
     - The README's cost table. Pending (ci_time).
   * - N11
     - The model bench followed one trajectory of a noiseless bang-bang
       limit cycle, so last-bit differences between machines moved its
       tone gains by tenths of a dB, and one commit passed on one machine
       and failed on another.
     - high
     - The model's reference carries a seeded random phase of 0.8 ps
       rms, the noise bench's estimate, and each transfer figure is the
       mean response over seeds 1 to 3, with its spread printed. The 2 ps
       tones that set the bandwidth are read over up to 2 us.
     - The perturbation test (make model-perturbation, run by CI), which
       moves Kv by one part in a million and the tones' start by one
       reference period. At typical it moved the 2 ps bandwidth by 0.040
       and 0.098 MHz against its 0.1 MHz (test at 48ed8fe), so its margin
       is thin.

