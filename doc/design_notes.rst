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

PFD bench stopped on a falling clock edge
   At a 2 ps maximum step the detector deck stopped with "timestep too
   small" on a node that changed from run to run. At 1 ps and at 5 ps it runs
   clean, and the bench uses 1 ps. The cause is not understood.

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

1.5 Model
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
