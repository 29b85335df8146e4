.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met and how each was mended
.. ----------------------------------------------------------------------------

1 Design notes
==============

Each note gives a failure met while designing, its cause and its fix. Notes
are grouped by block. Figures name the bench and corner that showed them.

1.1 Resonator and tap planner
-----------------------------

Line too long for its load
   The first line (35 ohm, 10.5 GHz bare quarter wave) left only 291 fF per
   side at the open end for 7.5 GHz. Core, bank, varactor and the divider
   and buffer inputs came to about 440 fF, so mid code sat near 6.66 GHz
   (dco bench, typical). At a given loaded electrical length the share of
   the resonance left for the open-end load is fixed, so no resizing could
   recover it. The bare quarter wave was raised to 16 GHz, which leaves
   about 669 fF per side at 42 degrees. Tap weights were planned again.

Resonance not readable with .meas
   ngspice's .meas rejects vp() and vr() in an AC analysis and rounds a
   control-block measure to seven digits (1 kHz). The planner bench writes
   the susceptance with wrdata and finds its zero crossing in Python.

Corner parameter out of step with the header
   A header whose line_scale differed from the corner's moved every shift
   by about 4%. The planner bench reads line_scale from the header and stops
   when it differs from the corner.

A moved line capacitor escapes planner_error
   Moving one section's capacitor by one tap changes every tap's shift by
   only 1.2%, under the 3% bar, because the row judges shifts. The
   resonance error (0.35%) is printed but not judged.

Core too wide for its tank
   At 64u/96u pairs mid code fell by about 0.4 GHz and Kv to 0.25 GHz/V,
   because the core's capacitance sits at the open end. The pairs went back
   to 48u/72u at 1.8 mA, and a fixed 30 fF cap_cmim a side centres mid code.

Frequency drift after start-up
   The varactor gate bias was fed through 20 kohm into about 300 fF, so the
   rectified gate bias was still moving 30 ns after start. Shorter feed
   resistors (12 um) mend it.

Slow settling after a code change
   The bottom plates were held through long rppd resistors. An off unit then
   had a Q near 2.5, which cost about a quarter of the tank's conductance at
   mid code, and a code change took 0.5 to 2 ns to settle. The dco bench had
   opened each window 0.4 ns after a change and read 32 false reversals.

Bottom plates held at ground in both states
   The rppd bias gave each off unit a Q near 2.4 and made the plates recharge
   after every code change. Small NMOS pull-downs per group, driven with the
   switch gate, hold the plates at ground in both states. Off-state Q is now
   above 4000 and a fine code settles in about 0.6 ns (dco bench, typical).
   A weak PMOS pull-up slewed the plates for nanoseconds and was dropped.

Band edges read low in the coarse pass
   The coarse pass of the dco bench reads coarse 32 about 14 MHz lower than
   the fine sweep does at the same codes (typical). It follows the Kv steps,
   and a VCTRL step still drifts about 0.5 MHz/ns after 2 ns, so the varactor
   bias is the likely cause. It is not mended, so the band edges, the band
   overlap and the range carry that error. Their margins are far larger.

Fine step under 0.5 MHz at the fast corner
   Only 4.32 fF is switched a unit at the fast corner, and the least fine step
   reads 0.381 MHz (dco bench, fast). A larger unit with a smaller centring
   capacitor is the likely fix, not yet made.

Coarse units moved to tap 10
   At the open end the 63 coarse units loaded the tank more than the range
   needs. At tap 10 their weight is 0.735, which still gives 6.96 to
   8.16 GHz at typical (dco bench).

1.2 Divider chain
-----------------

CML divider stuck in its symmetric state
   With 1.1 mA and 450 ohm loads the divider only self-oscillated near
   4.3 GHz and divided above 8.5 GHz. Wider clock tails, a 4 um hold pair,
   1 kohm loads and 37.5 fF coupling give 5.5 to 9.5 GHz at typical. A
   noiseless simulation can still rest in the symmetric state, so the chain
   bench starts with a small initial offset.

No headroom for a stacked tail
   The clock pair needs 0.68 V (typical) to 0.78 V (slow) of gate voltage, so
   the clock transistors are the tails, biased through 20 kohm rppd from the
   IBIAS diode.

Slow converter edges and 73% duty
   Self-biased inverters sat near threshold and switched slowly. A wider
   first stage and an input bias taken through 60 kohm from the inverted
   output, which closes a duty loop, give 51 to 52% at typical and fast.

TSPC ring miscounted
   The divide by 15 counted 16 or 17 when its clock buffer and the third
   stage were too weak. Larger buffer and stages mend it at typical and fast
   but not yet at slow (divider bench, slow, exits with fewer than three
   divided periods). A cascade of divide by 3 and divide by 5 was replaced
   by an eight-flop twisted ring, because the second counter lost its clock
   while the first was held in reset.

1.3 Bias, pump and detector
---------------------------

Pump reference on the wrong node
   The pump's reference diode sat on an internal node, not on IREF, so the
   pump gave 0.01 uA. The node was renamed.

Bias AC run with the bias off
   The AC operating point took the enable pulse's value at t = 0. The bench
   now runs AC in its own deck with EN held high.

VMID too soft
   A 60 uA output stage gave 1.16 kohm at 5 MHz. 120 uA and 1.35 pF of Miller
   capacitance give 433 ohm at typical, still 5 to 7% of the loop resistor.

Pump charge of the wrong sign
   UP/UPB and DN/DNB crossed at mid-rail, so both steering switches of a pair
   were off at each edge and the source nodes kicked charge into VCTRL. In
   the first settling run VCTRL fell by 80 to 200 mV each cycle while the
   divided edge was late. The PFD's last stages are now skewed so that each
   pair makes before it breaks.

Pump gain grew with every pulse
   The replica amplifier saw the raw VCTRL ripple, which it could not follow,
   so the up current moved by tens of percent and the charge grew from cycle
   to cycle. The amplifier now sees VCTRL through a 40 ns low-pass. The
   pulsed detector bench then reads 0.276 fC/ps (89% of Icp) and -1.5 fC at
   zero offset (typical, 5 ps step).

Bias off at the start of the loop run
   The logic enabled the bias on its first 125 MHz edge, which reset the VMID
   buffer from its preset operating point, and VMID was still slewing 60 ns
   later. The bias enable now follows the enable pin.

PFD bench stopped on a falling clock edge
   At a 2 ps maximum step the detector deck stopped with "timestep too
   small" on a node that changed from run to run. At 1 ps and at 5 ps it runs
   clean, and the bench uses 1 ps. The cause is not understood.

Sampler decided 35 ps late
   The StrongARM decides about 35 ps after its clock crosses mid-supply, so a
   later divided edge was still caught as early. The DIV buffers carry a dummy
   inverter each, which delays DIV by about the same amount.

Sampler hysteresis near 10 ps
   The SR latch's input load depended on its state and favoured the previous
   decision. Equal inverters now isolate the comparator from a NOR latch.

Output buffer lost its swing
   Inverters at a fan-out of 1.5 to 2 have about unity gain at 7.5 GHz from a
   sub-rail input, and a strong back-to-back pair latched the weak signal. A
   large first stage drives a half-size second stage, and the back-to-back
   pair is weak. The buffer still does not switch at the slow corner.

1.4 Logic
---------

force is a reserved word
   The pump's FORCE port is vctrl_force in the logic. The analog nets keep
   the names FORCE0 and FORCE1.

Unknown-value test of wide buses
   Icarus 13's $isunknown returns 1 for any concatenation wider than 32 bits.
   The reset test assigns the outputs to one variable first.

Co-simulation ports limited to 32 bits
   The Icarus shim moves each port through one 32-bit word, so the wrapper
   splits the 55 outputs over two ports.

Integrating before the divider runs
   Early samples taken while the divider is held in reset read as late and
   moved the fine code. The accumulator now waits for the pump enable, which
   rises on a falling reference edge after the divider reset is released.

1.5 Loop bench
--------------

Whole transistor deck too slow to settle
   The whole deck costs about 21 ms a time step at 2.67 ps (typical), so a
   400 ns settling run would take over 50 minutes. The loop bench uses the
   two-run form: a settling run with the behavioural DCO and divider fitted
   at the corner, and ten reference cycles with every block on transistors.

The DCO starts from numerical noise
   Two decks that differed only after 43 ns reached the divider release
   with the tank 93 ps apart, because the oscillation grows from numerical
   noise and the initial time step follows the stop time. The open count
   and the transistor run now share one deck and one stop time, and the open
   count halts with a stop condition, so both take the same steps up to the
   reference shift.

The first divided edge lands mid-period
   The TSPC divider gives its first edge about 2.1 ns after its reset is
   released, half a reference period from the next reference edge. The
   bench moves the reference once, after the release, so that the first
   compared edge has the wanted error.

A halted run reported as an error
   ngspice ends a run stopped by 'stop when' with "doAnalyses: Too many
   iterations without convergence". The runner accepts that line only right
   after a met stop condition, and fails a halted run whose condition was
   never met.

KLU and .ic
   ngspice's KLU solver refuses an .ic on a node for which it has no matrix
   element, so the loop decks keep the default solver.

Transistor cycles started from the pump-idle point
   The ten transistor cycles started with the pump and with VCTRL at its
   idle value, so they showed a relock transient (16 ps growing to 77 ps at
   typical) and nothing of lock on transistors. The transistor run now
   starts from the settling run's last point. Every node of bias, pump,
   detector and sampler is preset from the settling run's final print, the
   logic is compiled to start just after the divider's release with the
   settled fine code, and the reference is placed once the divided edges
   are known.

Preset tank decayed before the core turned on
   A 50 mV kick on the tank died within 2 ns, because the logic raises
   DCO_EN 0.2 ns after time zero and the core's tail and varactor bias were
   left at their disabled values. The oscillation then grew from numerical
   noise and only reached amplitude at 13 ns, so the divided edges used for
   the reference placement were false (first error -244 ps). Every inner
   node of the core, the divide by 2 and the output buffer is now preset to
   its mean on the DCO deck at mid code, and the tank gets a 0.35 V kick.

Start-up before the transistor cycles
   The whole transistor deck costs 22 to 37 ms a time step on a loaded
   8-core machine, about 10 s of CPU a simulated nanosecond. The logic's
   enable synchroniser and release count and the DCO's start-up took 60 ns
   before the first compare. The logic now starts after the release and
   the DCO from its preset, so the transistor run halts at 12 ns, counts
   its own DCO over the 5 ns before the halt, moves the reference with
   alter and resume, and runs its ten cycles, all in one deck.

Time step of the settling run
   The settling run holds no tank, so its maximum step is free. At 25 ps
   the divided-edge errors stay within 0.7 ps of a 5 ps run over the first
   80 ns (errors of 50 to 80 ps), for 40% of its CPU. Steps of 50 and 100 ps
   cost more, because every reference and divided edge then takes more
   Newton iterations.

Integral path on the behavioural loop
   A start three fine codes off target needs about 1 us to settle, because
   one sample moves the DCO by 8 kHz. On the settling deck that would cost
   about 8 CPU-minutes a sign. The two integral runs use the behavioural
   detector, pump and sampler with the logic and take about 25 s each.

Model start aimed 10 ps late
   The behavioural DCO ran from time zero, while d_cosim held the code lines
   at 0 V until the logic's first event, so the model's first divided edge
   came about 10 ps later than aimed (60.8 ps for a 50 ps step). The DCO
   now starts at 0.5 ns, and the model of the transistor cycles is re-run
   with its start corrected by the first error found. At a 25 ps maximum
   step the model's divided edge was read about 2 ps off, so the model of
   the transistor cycles runs at 2 ps.

Sampler and detector disagree on transistors
   In the ten transistor cycles at typical, DIVB falls 29 to 48 ps before
   the reference edge while DIV rises 8 to 27 ps after it, so the sampler,
   which decides on the DIV and DIVB pair, reads early while the detector
   sees a late edge. The integral path then lowers the fine code (67 to 66)
   while the proportional path raises VCTRL. The settling run cannot show
   this, because the behavioural divider's two outputs cross together. The
   DIV to DIVB skew of the transistor divider, about 55 ps, is not mended.

DCO still creeps after the preset start
   With the inner nodes preset, the tank amplitude still grows from 1.64 to
   1.81 V over the first 40 ns at typical, and the DCO's frequency, with
   the varactor's share removed, falls from 7.518 to 7.491 GHz. The count
   before the halt reads about 8 MHz above the frequency of the ten cycles,
   so the transistor error first grows from 19.5 to 23.7 ps above the static
   offset before it falls, while the model falls from the start. The model
   comparison misses its limit for this reason (42% at typical and 72% at
   fast, with the model aimed at the transistors' first error). The model's
   DCO carries no start-up creep yet, and the source of the creep in the
   core is not found.

Slow corner rings in the settling run
   At slow the settling run does not settle. With the fine code held at 70,
   the error swings between about -12 and +29 ps with a period near 120 ns
   over the last 100 ns (mean 15.4 ps, standard deviation 10.9 ps), so
   loop.locked is 0 there. The cause is not found.

1.6 Model
---------

Phase integrator at the operating point
   ngspice flags the transient operating point as a transient, so the
   Verilog-A phase integrator was singular there. PHASE is pinned to its
   start value while the time is zero.

Detector charge followed the time step
   Sharp behavioural gates gave twice the charge at 5 ps steps as at 2 ps.
   Gates of 0.1 V with a 10 ps latch hold the charge within about 10%.

Code lines at zero during the operating point
   d_cosim drives every output at 0 V until its first event, so the model
   DCO ran at its base frequency for 0.13 ns. The model deck starts the DCO
   with an enable ramp at 0.5 ns.
