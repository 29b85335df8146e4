.. ----------------------------------------------------------------------------
.. datasheet.rst    ocotap clock IP datasheet, second transistor revision
.. ----------------------------------------------------------------------------

1 Design
========

ocotap multiplies a 250 MHz reference by 30 to a differential 7.5 GHz clock on
SG13G2 at 1.2 V. The proportional path is a PFD of kit flip-flops driving a
current-steering charge pump into an 8 kohm rppd, whose voltage (VCTRL) tunes
a MOS varactor at the open end of the resonator. The integral path is a
StrongARM bang-bang sampler whose two samples per 125 MHz cycle drive a 21-bit
accumulator in the logic. The top 7 bits of the accumulator, dithered by a
first-order sigma-delta modulator on the fraction, switch fine capacitor
units.

The resonator is a shorted line with a 16 GHz bare quarter wave (35 ohm per
conductor, Q 10 at 7.5 GHz), loaded at its open end to about 42 degrees at
7.5 GHz. The line is drawn outside the IP and simulated as a 12-section
ladder of ideal elements, which are its electromagnetic model and no circuit
element of the IP. Its short sits on VDD and feeds an NMOS cross-coupled pair
at the open end. The pair's gates are AC-coupled from the opposite drains
and biased at 0.7 VDD, so that the pair stays out of deep triode at the
peaks, and its NMOS tail leaves at least 0.33 V across itself at the slow
process, 1.14 V and -40 C. The varactor's gate is biased from the bias block
at VMID plus an NMOS diode drop (VVAR), so that its bias against VCTRL,
which rests at VMID, does not follow the supply. One cap_cmim unit (2.05 x 2.05 um a side) is
placed at three taps. Its weight follows the square of the standing-wave
voltage, so the same unit gives a coarse step at tap 8, a fine MSB step at
tap 6 and a fine LSB step at tap 3 (weights 0.49, 0.287 and 0.074 of an
open-end unit). Each group of units has one switch and one pull-down, and an
off group's bottom plates are held at VDD, through 50 kohm rhigh resistors to
the code line in the fine groups and long PMOS pull-ups in the coarse groups,
so that their level does not depend on the code history. The
taps are set by the tap planner (model/planner.py), which solves the loaded
line exactly. The bank is the IP's one drawn block (section 9), and every
figure of this datasheet that involves the oscillator is taken with its
extracted layout.

2 Ports
=======

The analog top (ip/ocotap.spice, subcircuit ocotap) has the ports listed
below. Buses are written bit by bit in SPICE (COARSE0 to COARSE5).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF
     - in
     - 250 MHz reference
   * - CLKP, CLKN
     - out
     - 7.5 GHz clock, CMOS levels
   * - DIV, DIVB
     - out
     - 250 MHz divided clock and its complement, crossing within 3.5 ps
   * - CLK125
     - in
     - logic clock for the sampler's retiming pair
   * - EARLY0, EARLY1
     - out
     - bang-bang samples, 1 when the divided edge is early
   * - COARSE[5:0]
     - in
     - coarse code, binary by unit count, at tap 8
   * - FINE_LSB[2:0], FINE_MSB[30:0]
     - in
     - fine code, thermometer, at taps 3 and 6
   * - ICP[3:0]
     - in
     - pump current, 150 uA + 20 uA x code
   * - FORCE[1:0]
     - in
     - VCTRL force for the gain trim (0x normal, 10 VMID - 0.15 V, 11 VMID + 0.15 V)
   * - TAIL[1:0]
     - in
     - core tail trim, 3.4 mA base with 0.6 and 1.2 mA segments at typical
   * - DCO_EN, DIV_RST, PUMP_EN, BIAS_EN
     - in
     - block controls from the logic

The logic (rtl/ocotap_ctrl.sv) has the ports of the plan. The pump's force
bus is named vctrl_force there, because force is a reserved word. The logic's
div_clk input must be one flip-flop clock pin, because DIVB carries a dummy
flip-flop that matches it.

3 Performance
=============

The figures below come from the ``signoff run`` of commit 1838b61, a CI run
on a clean clone, at the three corners of the specification. The README,
section 1, gives the figures of the later CI run of commit c930809, with the
centred range, the pump's followers, the matched divider edges and the
retargeted loop gains, and where the two differ that run is the current
one. The capacitor
bank is its extracted layout in every bench, and every other block is a
schematic. The loop dynamics come from the behavioural model with its fit
taken at each corner, and the random jitter is an estimate (section 10).
The README gives the same figures with the run behind each. The rows from
the frequency range to the core tail voltage are the exception. They come
from development runs of the dco bench of commit 159f548 at each corner,
also on the extracted bank, after the centring capacitor was removed
(section 4). The loop, model, noise and power figures were not run again
after that change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Frequency range (GHz)
     - 7.047 to 7.932
     - 6.926 to 7.914
     - 7.150 to 7.915
   * - Mid code (GHz)
     - 7.484
     - 7.412
     - 7.522
   * - Fine step (MHz)
     - 0.910 to 1.901
     - 1.101 to 2.086
     - 0.662 to 1.775
   * - Fine range (MHz)
     - 187.8
     - 216.6
     - 154.4
   * - Least band overlap (%)
     - 1155
     - 1086
     - 855
   * - Kv (GHz/V)
     - 0.320
     - 0.348
     - 0.301
   * - Pushing, VCTRL's source held (MHz/V)
     - -220
     - -181
     - -287
   * - Pushing with VCTRL at VMID (MHz/V)
     - -36
     - -1
     - -92
   * - Amplitude to frequency (MHz/V)
     - -61
     - +24
     - -301
   * - Tank amplitude (V)
     - 1.059
     - 0.946
     - 1.146
   * - Core tail voltage (V)
     - 0.485
     - 0.418
     - 0.548
   * - Pump up and down mismatch at ICP 8 (%)
     - 0.35
     - 0.28
     - 1.11
   * - Divider recovery (3.75 GHz clocks)
     - 18
     - 19
     - 18
   * - First divided edge after the release, worst of eight phases (ps)
     - +123
     - +209
     - -205
   * - Loop locked, both runs
     - 0
     - 0
     - 0
   * - Accumulator turns, settling run's last 200 ns
     - 0
     - 0
     - 1
   * - Mean error, settling run's last 100 ns (ps)
     - -3.40
     - -0.25
     - -5.83
   * - Transistor cycles, first and tenth error (ps)
     - 14.3 and -1.0
     - 17.5 and -0.6
     - 12.2 and 1.1
   * - Transistor deck less DCO deck (MHz)
     - 1.10
     - 1.15
     - 0.77
   * - Model against transistors (%)
     - 9.6
     - 8.4
     - 22.9
   * - Analog supply power (mW)
     - 17.33
     - 14.29
     - 20.50
   * - Jitter transfer bandwidth, model (MHz)
     - 6.57
     - 6.00
     - 7.005
   * - Jitter transfer peaking, model (dB)
     - 1.18
     - 1.59
     - 0.95
   * - Relock from standby, model (us)
     - 0.282
     - 0.258
     - 0.266
   * - Relock after 20 C of drift, model (us)
     - 0.802
     - 0.810
     - 0.594
   * - Fine codes left after tracking -40 to 125 C, model
     - 9
     - 11
     - 20
   * - Random jitter, 10 kHz to 100 MHz, estimate (ps rms)
     - 0.80
     - not run
     - not run

The dco bench loads VCTRL as the loop does, with the pump's loop resistor
and ripple capacitor to its source, and reads Kv from the mean VCTRL of each
window. Pushing is read over a 30 mV step of VDD and the core supply with
VCTRL's source held, and the second pushing figure adds Kv times the
measured move of VMID, where the loop's VCTRL rests. The amplitude slope is
read over a TAIL0 step. The loop bench's settling run holds the behavioural
DCO and divider, fitted at the corner to the DCO deck, with the detector,
pump, sampler and bias on transistors and the logic in Icarus. A corner
counts as locked only when the replayed accumulator turns in each half of
the last 200 ns, every transistor cycle holds 30 DCO cycles and the
correction has the right sign. In the CI run above the accumulator started
at the dither point of a short behavioural run, one or two fine codes from
the transistor loop's own zero, and no corner reached that steady state,
because the integral path walks one fine code in about 1 us. The settling
run now starts at the zero that a zero run on the same deck measures, with
Ki at the relock gear's gain, and compares 145 cycles. In the development
runs of commit 2aabd26 every corner locks (section 11). The ten transistor
cycles hold every block on transistors with the logic, started from the
settling run's last VCTRL, bias lines and fine code, with VCTRL held at its
settled value until 0.3 ns before the first compare.

The jitter transfer and relock rows of the table above come from the CI run
of 1838b61, before the loop gains were retargeted. Section 3.1 gives them
for this revision.

3.1 Jitter transfer
-------------------

The gain trim sets Kv Icp R to 0.72 GHz (dN (15 + 2 ICP) = 5900), a
proportional crossover Kv Icp R / (2 pi N) of 3.8 MHz, and ki_target resets
to 24, so that one integral sample moves the DCO by 3 kHz. After a standby
exit Ki runs 16 times larger until the accumulator first turns.

The model bench reads the transfer from the fitted DCO, the behavioural
detector, pump and sampler and the logic in Icarus. Every reference edge
carries a seeded Gaussian phase of 0.8 ps rms, the closed-loop random jitter
that the noise bench estimated at typical before the retarget (section 10),
so the bang-bang path works at the gain of the loop's own jitter. With the
retargeted trims the noise bench reads 0.69 ps (development run of 1781b44
at typical), and the transfer was not rerun at that jitter. A tone of 2 ps or 5 ps is
applied at 1, 4, 6 and 8 MHz in turn, each over at least one period, and run
again inverted, and the transfer is read from the odd part of the two runs.
Each tone is read after a 100 ns transient over at least the window below.
The 2 ps tones at 4 and 6 MHz, which set the bandwidth, are read longest,
because the jitter drawn against a tone moves the 2 ps gains most.

.. list-table::
   :header-rows: 1

   * - Tone (MHz)
     - 1
     - 4
     - 6
     - 8
   * - Window with 5 ps (ns)
     - 250
     - 250
     - 250
     - 250
   * - Window with 2 ps (ns)
     - 900
     - 2000
     - 2000
     - 1000

This is repeated for seeds 1, 2 and 3, and bandwidth and peaking are read
from the mean of the three complex responses. Each row takes the worse of
the two tones, the bandwidth nearer either end of 3 to 7 MHz and the larger
peaking. The spread is the largest less the least of the three seeds' own
figures. The linear model is the loop linearised from the same fit: the
pump's mean current through the loop resistor and 0.65 pF at VCTRL (the
0.5 pF ripple capacitor and an estimated 0.15 pF of varactor gate), Ki
through the sampler's describing function for the tone over 0.8 ps of
Gaussian noise, 2 ns of delay in the proportional path and 16 ns in the
integral path. It is computed, not simulated.

The figures below come from development runs of commit 48ed8fe at typical
and slow and of 4760b02, which holds the same benches, at fast, with fits on
the schematic blocks and the extracted bank. Only the 2 ps bandwidth and the
slow bandwidth row differ from the runs of 1781b44, which read the 2 ps tones
over 250 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Calibrated ICP and Ki
     - 7 and 35
     - 7 and 32
     - 7 and 42
   * - Proportional crossover (MHz)
     - 3.89
     - 3.69
     - 3.98
   * - Bandwidth with 5 ps, spread over seeds (MHz)
     - 4.74, 0.07
     - 4.59, 0.70
     - 4.77, 0.12
   * - Bandwidth with 2 ps, spread over seeds (MHz)
     - 5.04, 0.04
     - 4.96, 0.10
     - 5.16, 0.13
   * - Peaking with 5 ps, spread over seeds (dB)
     - 0.66, 0.08
     - 0.58, 0.06
     - 0.57, 0.08
   * - Peaking with 2 ps, spread over seeds (dB)
     - 0.73, 0.19
     - 0.61, 0.33
     - 0.64, 0.18
   * - Bandwidth row, worse tone (MHz)
     - 4.74
     - 4.59
     - 4.77
   * - Peaking row, worse tone (dB)
     - 0.73
     - 0.61
     - 0.64
   * - Linear model, bandwidth with 5 ps and 2 ps (MHz)
     - 4.87 and 5.04
     - 4.67 and 4.86
     - 4.92 and 5.09
   * - Linear model, peaking with 5 ps and 2 ps (dB)
     - 0.87 and 1.02
     - 0.95 and 1.12
     - 0.85 and 0.99
   * - Standby exit to error within 10 ps (us)
     - 0.306
     - 0.274
     - 0.278
   * - The same after 20 C of drift, worst of four (us)
     - 1.038
     - 1.038
     - 0.786
   * - Lock pin after the exit (us)
     - 1.54
     - 2.31
     - 1.80

The largest gain lies at the 1 MHz tone at every corner. The linear model
reads 0.3 to 0.5 dB more peaking than the bang-bang loop. It takes the
sampler's noise as the reference jitter alone and leaves out the limit cycle
(0.35 to 0.69 ps rms), which would lower the sampler's gain, and this
difference was not tested further.

The figures were checked against last-digit changes at typical, on the fit
that the development run of a4ff177 printed (tests/test_model_perturbation.py,
which ``make test`` runs). Kv is moved by one part in a million, and in a
second case the tones start one reference period later, which draws the
jitter afresh against every tone. Bandwidth may move by at most 0.1 MHz and
peaking by 0.1 dB. The moves that the test printed at 48ed8fe are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Change
     - 5 ps (MHz, dB)
     - 2 ps (MHz, dB)
   * - Kv by one part in a million
     - 0.015, 0.004
     - 0.040, 0.021
   * - Tones one reference period later
     - 0.061, 0.000
     - 0.098, 0.051

The 2 ps bandwidth's move under the later start is one draw of a scatter of
about 0.1 MHz, so it passes with almost no margin. Read over 250 ns windows
the 2 ps bandwidth moved 0.148 MHz under Kv's perturbation (test at
1781b44), and over 1 us windows at every tone 0.009 MHz under Kv's and
0.103 MHz under the later start (development run of the test at a7d86fa with
that window, not committed).

4 Tuning range
==============

The range is set by the line, the core and the bank's open-end load. No
centring capacitor is placed in the core, because the drawn bank's wiring
already loads the open end by about 50 fF a side more than its schematic.
Mid code (coarse 32, fine 64) then sits 16 MHz below 7.5 GHz at typical.
The rows range_low and range_high need the codes to reach 7.35 and 7.65 GHz,
and the table below gives the margin beyond each at the three corners. The
figures are from development runs of the dco bench of commit 159f548 on the
extracted bank, with VCTRL's source at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Highest (GHz)
     - Mid code (GHz)
     - Margin below 7.35 GHz (MHz)
     - Margin above 7.65 GHz (MHz)
   * - typical
     - 7.047
     - 7.932
     - 7.484
     - 303
     - 282
   * - slow
     - 6.926
     - 7.914
     - 7.412
     - 424
     - 264
   * - fast
     - 7.150
     - 7.915
     - 7.522
     - 200
     - 265

The dco bench also ran once at each crossing of the corner ranges, through
``signoff sim benches/crossings.toml dco --corner CROSSING``, on the
extracted bank (development runs of commit 159f548). The case with ff, 1.14
V, 125 C and wcs passives is the one with the lowest top. The table gives
the same figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest (GHz)
     - Highest (GHz)
     - Mid code (GHz)
   * - slow and cold (ss, 1.14 V, -40 C, wcs)
     - 6.919
     - 7.963
     - 7.412
   * - fast and hot (ff, 1.14 V, 125 C, bcs)
     - 7.120
     - 7.805
     - 7.471
   * - slow, passives bcs (ss, 1.14 V, 125 C)
     - 7.259
     - 8.041
     - 7.643
   * - fast, passives wcs (ff, 1.26 V, -40 C)
     - 6.832
     - 7.824
     - 7.304
   * - fast, hot, passives wcs (ff, 1.14 V, 125 C)
     - 6.849
     - 7.742
     - 7.282

Every crossing covers 7.35 to 7.65 GHz. The least margins are at the top
with ff, 1.14 V, 125 C and wcs passives (92 MHz above 7.65 GHz) and at the
bottom with ss and bcs passives (91 MHz below 7.35 GHz). Mid code spreads
from 7.282 to 7.643 GHz over the crossings, so the band search at the
extremes settles about 15 to 20 coarse codes from the middle.

The tuning curves of the three corners are plotted below, from the same
development runs. The left panel gives each coarse band from fine code 0 to
127 with VCTRL's source at 0.6 V, and the right panel the fine sweep at
coarse 32.

.. image:: plots/tuning_curve.png

5 Lock transient
================

The lock transient at typical is plotted in doc/plots/lock_transient.png,
from the loop bench run of the same sign-off run. The top panel is the
settling run from a 50 ps start error, the middle panel the ten transistor
cycles against the model started from the same state with the same 20 ps
step, both above the settling run's static offset, and the bottom panel
VCTRL and the fine code of the settling run.

.. image:: plots/lock_transient.png

6 Crossings
===========

Each block's shortest bench was run once, outside CI, at the crossings of the
corner ranges: slow and cold (ss, 1.14 V, -40 C), fast and hot at low supply
(ff, 1.14 V, 125 C), and the passives against the transistors (ss at 1.14 V
and 125 C with res and cap bcs, ff at 1.26 V and -40 C with res and cap wcs).
The block benches ran through ``signoff sim benches/crossings.toml BENCH
--corner CROSSING`` (``make crossings`` runs them all), and the DCO start-up
bench through ``signoff sim signoff/ocotap.toml dco_start --corner slow --at
temp=-40``. Every figure in this section is from a schematic, and the
dco bench's range on the extracted bank at the crossings is given in
section 4. The commit named beside each table is the one whose blocks were
run, and the three main corners are given for comparison.

With an ideal 100 uA bias the divider chain counts 30 at every crossing. Fed
by the bias block at fast, hot and 1.14 V the divide by 2 runs free, so the
chain does not count 30 there (listed open as corner_crossings). The table
gives the highest clock of the divide by 15, the duty of the converter, the
skew between the falling DIVB and the rising DIV edge with the loop's loads
on both, and the first divided edge after the reset's release. The release
comes 100 ps after a falling reference edge, at eight phases of the 3.75 GHz
clock, and the last column gives the mean delay from the release and the
range of the first edge against the next rising reference edge. The
divider's reset is retimed on the falling clock edge and holds the ring two
states along its count, so that edge lands within 0.3 ns of the reference
edge. The rows of the three corners come from the whole divider bench in the
development runs of d721250, and those of slow and cold and of fast, hot and
1.14 V from its runs of b59d9a9, both with the divide by 15's tapered output
drivers. On the DIV fall, DIVB now rises 7.7, 6.2, 5.0, 9.6 and 3.5 ps early
in the same order, which neither the detector nor the sampler compares. The
passives crossings' rows come from commit 7238305, with the former outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - div15 at (GHz)
     - Duty (%)
     - DIV to DIVB skew (ps)
     - Release to first edge (ns), edge against reference (ps)
   * - typical
     - 6
     - 50.6
     - +1.7
     - 1.94, -51 to +183
   * - slow
     - 4.5
     - 51.0
     - +1.6
     - 2.05, +58 to +291
   * - fast
     - 7
     - 50.8
     - +0.2
     - 1.83, -160 to +73
   * - slow and cold
     - 4.5
     - 51.5
     - -1.9
     - 2.04, +54 to +287
   * - fast, hot, 1.14 V
     - 7
     - 50.7
     - +1.0
     - 1.88, -107 to +126
   * - slow, passives bcs
     - 4.5
     - 51.7
     - not run
     - not run
   * - fast, passives wcs
     - 7
     - 50.9
     - not run
     - not run

The output buffer (outbuf bench, commit 7238305) drives 20 fF a side at
7.5 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (% of VDD)
     - Duty (%)
     - Power (mW)
     - Tank load (fF a side)
   * - typical
     - 112.4
     - 50.2
     - 4.67
     - 14.6
   * - slow
     - 97.3
     - 49.9
     - 3.38
     - 14.2
   * - fast
     - 112.6
     - 50.9
     - 5.89
     - 15.0
   * - slow and cold
     - 103.6
     - 49.8
     - 3.24
     - 14.5
   * - fast, hot, 1.14 V
     - 108.9
     - 50.8
     - 4.74
     - 14.2
   * - slow, passives bcs
     - 92.2
     - 49.5
     - 3.35
     - 13.4
   * - fast, passives wcs
     - 113.2
     - 50.7
     - 5.74
     - 15.9

The bias, pump, detector and sampler (their own benches and the detector
start bench, commit 62ff139) are given below. Icp is at code 8, the pump
mismatch is the worst over VCTRL 0.3 to 0.9 V at DC, and the first-pulse and
steady charges are at zero phase error. The sampler holds no passives, so its
passives crossings equal the slow and fast corners and were not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - VMID (V)
     - Bias start-up (us)
     - Icp (uA)
     - Mismatch (%)
     - PFD reset (ps)
     - First / steady charge (fC)
     - Sampler zero (ps)
   * - typical
     - 0.597
     - 0.25
     - 310
     - 0.99
     - 340
     - 0.43 / 0.51
     - -0.3
   * - slow
     - 0.566
     - 0.26
     - 258
     - 1.50
     - 485
     - -5.88 / -6.58
     - 2.4
   * - fast
     - 0.628
     - 0.22
     - 377
     - 0.96
     - 247
     - 2.75 / 3.67
     - 2.2
   * - slow and cold
     - 0.566
     - 0.38
     - 246
     - 1.51
     - 478
     - -5.50 / -6.62
     - -3.1
   * - fast, hot, 1.14 V
     - 0.569
     - 0.16
     - 339
     - 1.89
     - 312
     - 3.20 / 4.54
     - 6.7
   * - slow, passives bcs
     - 0.565
     - 0.20
     - 307
     - 1.80
     - 484
     - -5.51 / -6.78
     - as slow
   * - fast, passives wcs
     - 0.629
     - 0.29
     - 317
     - 1.47
     - 247
     - 2.72 / 3.62
     - as fast

The charges in that table were read with VCTRL free, and at slow the read
fell before the pulse had ended. With the pump's replica mended, the detector
start bench reads the charge from a copy whose VCTRL is held by a source
(commit 100c76a). A compare at zero error then delivers the charges below.

.. list-table::
   :header-rows: 1

   * - Corner
     - First / steady charge, VCTRL held (fC)
   * - typical
     - 1.39 / 1.33
   * - slow
     - 0.41 / 0.42
   * - fast
     - 2.63 / 2.52
   * - slow and cold
     - 0.07 / 0.10
   * - fast, hot, 1.14 V
     - 2.80 / 2.60

The full dco bench ran at the three corners and at the four crossings with
the AC-coupled pair and the varactor bias from the bias block (commit
dbefd93, and eebe064 for some crossings, with the same devices). Every row
holds at every case. Pushing is the frequency change over a 30 mV step of
VDD and the core supply, read with VCTRL's source held and, in the second
figure, with VCTRL following VMID as it does in the loop. The
amplitude-to-frequency slope is read from a TAIL0 step. The fine range is
given below and above mid code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid code (GHz)
     - Fine range below / above (MHz)
     - Least fine step (MHz)
     - Amplitude (V)
     - Pushing, held / at VMID (MHz/V)
     - Amplitude slope (MHz/V)
   * - typical
     - 7.4986
     - 107.9 / 102.9
     - 1.112
     - 1.074
     - -219 / -37
     - -94
   * - slow
     - 7.4213
     - 124.0 / 119.2
     - 1.416
     - 0.966
     - -181 / -8
     - +9
   * - fast
     - 7.5407
     - 89.1 / 87.1
     - 1.034
     - 1.175
     - -304 / -111
     - -297
   * - slow and cold
     - 7.4238
     - 127.7 / 127.2
     - 1.344
     - 0.758
     - -157 / +93
     - +105
   * - fast, hot, 1.14 V
     - 7.4645
     - 70.2 / 68.1
     - 0.815
     - 1.219
     - -396 / -209
     - -437
   * - slow, passives bcs
     - 7.6639
     - 96.5 / 93.0
     - 1.305
     - 1.149
     - -396 / -220
     - -268
   * - fast, passives wcs
     - 7.3163
     - 127.0 / 120.9
     - 1.360
     - 0.905
     - -125 / +87
     - +88

At the slow process mid code moves -2.7 MHz from 125 C to -40 C at 1.14 V,
and the supply range adds up to 11 MHz, so the fine range left on each side
of mid code (100 to 105 MHz after the band error and the lock margin)
covers the drift. At the fast process mid code falls 93.5 MHz from the fast
corner to fast, hot and 1.14 V, and 115 MHz from -40 C to 125 C at 1.26 V
(a short deck at ff, 125 C and 1.26 V), as the amplitude rises from 1.175 V
to 1.354 V. A loop calibrated cold has 69.7 MHz of room above mid code and
one calibrated hot 54.0 MHz below, so the fast process falls 24 to 70 MHz
short, which is listed as open. The detector pulse bench did not finish
within its 30-minute time-out at any of the four crossings (commit 960b62a),
so it has no crossing figures.

The divide by 15 recovers from a start in each of the five cycles that the
ring without its correcting gate could not leave (divider bench, commit
63cc8c6). The table gives the worst count of 3.75 GHz clocks until DIV holds
15-clock periods, over the worst start of each cycle. The count equals the
logic's, plus one clock at slow, where DIV lags by more than a clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery (clocks)
     - Highest div15 clock (GHz)
   * - typical
     - 18
     - not run
   * - slow
     - 19
     - 4.5
   * - fast
     - 18
     - not run
   * - slow and cold
     - 19
     - 4.5
   * - fast, hot, 1.14 V
     - 18
     - 7

The zeros bench drives the transistor divider chain from a 7.5 GHz tank
source, with the loop's loads on DIV and DIVB and the reference through
50 ohm with 30 ps edges, and finds the reference position at which the
sampler's decision flips and the one at which the detector and pump deliver
no net charge with VCTRL held at VMID. Each zero is DIV's mid-supply
crossing less the reference's, so a negative zero is an early DIV. The
sign-off sweep steps the reference 1 ps at a time from 3 ps before DIV to
3 ps after it, so the sampler's flip is known to about 0.5 ps, and the
detector's zero comes from a line through the charges. Row
static_phase_nominal holds the worse of the two zeros within 3 ps of the
reference edge. The table gives the development runs of 73b2ad6 on the
schematic, with DIV's and the reference's 20 to 80% edges at the pins and
DIVB's fall less DIV's rise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampler zero (ps)
     - Detector zero (ps)
     - Offset (ps)
     - DIV edge (ps)
     - Skew (ps)
   * - typical
     - -2.42
     - +0.68
     - -3.10
     - 14.1
     - +1.7
   * - slow
     - -2.57
     - +0.04
     - -2.61
     - 19.2
     - +1.6
   * - fast
     - +2.60
     - +0.43
     - +2.16
     - 10.7
     - +0.2

The reference's edge is 18.0 ps at every corner. The sampler's flips lie
between -2.99 and -1.84 ps at typical, -3.00 and -2.14 ps at slow and
+2.10 and +3.10 ps at fast. A sweep in 0.3 ps steps at fast placed the
flip between +2.61 and +2.90 ps (development run of 73b2ad6), so the
sampler meets the 3 ps by about 0.2 ps at fast, and at slow the bracket of
its flip reaches the limit. The sampler's own
decision point moves by about 5 ps from slow to fast against the
detector's, which leaves no more room. Before the divide by 15 had its
tapered drivers, DIV rose in 35.5, 49.4 and 27.0 ps, the sampler's zero
sat at -11.61, -15.80 and -4.53 ps and the detector's at -10.74, -15.55
and -7.92 ps (commits 97bdf1d and 02a2cf8).

At slow and cold the bench's operating point fails, and at fast, hot and
1.14 V the divided clock does not settle, which is described with the loop
bench's crossings below.

The loop bench ran once at three crossings with the mended divider and core
(commit fe3850e). Lock now needs the settling run settled with its fine code
dithering, 30 DCO cycles in every transistor cycle and a correction of the
right sign. At fast, hot and 1.14 V every transistor cycle counts 30 and the
correction has the right sign, so the divide by 15 no longer miscounts
there, but the settling run's fine code does not dither because the sampler
reads early on every pair, and the model misses the transistor cycles by
56.8%. At slow with bcs passives the divided clock skips at the start of the
transistor deck (periods of 2.3, 10.95 and 13.94 ns before it settles at
3.95 ns), so only six cycles are compared. The divide by 2 runs free near
5 GHz at fast, hot and 1.14 V when the bias block feeds it 158 uA in place
of 100 uA (zeros bench deck), which is the first suspect. At slow and cold
the transistor deck's operating point now converges, but the core does not
start after its kick, and no divided edge comes in 48 ns, although the
dco_start bench starts the core from rest there in 11.3 ns. All three are
listed as open. The settling figures of the two runs that stopped were read
from their cycles files, over the last 100 ns for the error and the last
200 ns for the fine code, as the bench reads them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling run
     - Transistor cycles
     - Model against transistors (%)
   * - slow and cold
     - settled within 2.2 ps, no dither
     - core did not start
     - not run
   * - fast, hot, 1.14 V
     - settled, no dither
     - 30 cycles each, right sign, 1.5 to -16.1 ps
     - 56.8
   * - slow, passives bcs
     - settled within 5.5 ps, dithering
     - divided clock skips, 6 compares
     - not run

The DCO starts from rest at slow and at slow and -40 C with the AC-coupled
pair (dco_start bench, commit dbefd93). The gm margin is the core's
small-signal conductance over the tank's at resonance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (ns)
     - Amplitude (V)
     - Tail (V)
     - Core current (mA)
     - gm margin
   * - slow
     - 10.7
     - 0.966
     - 0.412
     - 3.90
     - 2.67
   * - slow and cold
     - 11.3
     - 0.755
     - 0.326
     - 2.96
     - 2.86

The margin is under the plan's 3, which is listed as open. The start-up
bench was not run at the other cases with this core.

7 Power
=======

The supply power of the analog IP, without the logic, is 17.33 mW at
typical (loop bench, transistor cycles with the extracted bank, CI run of
commit 1838b61, limit 35 mW). The block benches at typical give the split below.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Run
   * - dco_core
     - 5.08
     - dco bench, CI run of commit 0061ffa
   * - div2_cml and cml2cmos
     - 1.74 and 2.26
     - divider bench, commit 7238305
   * - div15_tspc
     - 2.60
     - divider bench, development run of d721250
   * - outbuf
     - 4.67
     - outbuf bench, commit 7238305
   * - bias
     - 0.49
     - bias bench, commit dbefd93

The core takes 4.24 mA, about four times the plan's 1.0 mA, because an NMOS
pair switches half the current of a complementary core through the tank,
the tank loses about 2.9 mS, and the AC-coupled pair needs more current for
the same small-signal margin.

8 Control logic
===============

The logic (rtl/, SystemVerilog) runs on clk125, the reference divided by
two, and every output except bias_enable and tail leaves from a flip-flop.
bias_enable follows the enable pin, and tail is tied to 1. enable is
synchronised by two flip-flops on the reference, so clk125 starts on the
third reference edge after enable rises, and enable low resets the logic at
once. standby and the register strobe are synchronised by two flip-flops on
clk125.

8.1 Sequence
------------

After enable the sequencer calibrates the oscillator and then tracks. Its
states in normal operation are listed below, with their durations in clk125
cycles (8 ns).

.. list-table::
   :header-rows: 1

   * - State
     - Duration
     - Blocks and codes
     - Next state
   * - OFF
     - while enable is low, then 1 cycle
     - DCO off, divider in reset, pump off, coarse 32, fine 64, ICP 7
     - BIAS_SETTLE
   * - BIAS_SETTLE
     - 250 cycles (2 us)
     - bias on, the rest as in OFF
     - DCO_START
   * - DCO_START
     - 25 cycles (200 ns)
     - DCO on, divider in reset
     - BAND_SEARCH
   * - BAND_SEARCH
     - 6 short and 2 long windows, 158 us
     - divider running, pump off, FORCE 00, fine 64
     - PROPORTIONAL_TRIM or FAIL
   * - PROPORTIONAL_TRIM
     - 2 long windows, 132 us
     - pump off, FORCE 10, then 11
     - INTEGRAL_TRIM or FAIL
   * - INTEGRAL_TRIM
     - 2 long windows, 132 us
     - pump off, FORCE 00, fine 32, then 96
     - TRACKING or FAIL
   * - TRACKING
     - until lock
     - pump on, accumulator running
     - LOCKED
   * - LOCKED
     - while lock is high
     - as in TRACKING, lock high
     - TRACKING

The calibrations count divided edges. A Gray counter of 18 bits is clocked by
div_clk and cleared by divider_reset, and its value passes through two
flip-flops into clk125 and is converted back to binary. A window count is the
difference of two converted values, taken a set number of reference cycles
apart, and every window starts 32 cycles after the code or FORCE change
before it. A short window is 1024 reference cycles (one edge is 7.32 MHz at
the DCO) and a long window 16384 (457.76 kHz).

The band search holds VCTRL at VMID through the loop resistor and tries the
coarse bits from bit 5 down. A bit is kept when its short window counts at
most 1024 edges. The code found and the code above it (when below 63) are
then counted over long windows, and the one nearer 16384 edges is kept, the
lower on a tie. A kept code more than 64 edges (29 MHz) from 16384 means that
no band reaches 7.5 GHz.

The proportional trim counts N_low at FORCE 10 (VMID - 0.15 V) and N_high at
FORCE 11 (VMID + 0.15 V). With dN = N_high - N_low, ICP is the code from 0 to
15 that brings dN (15 + 2 ICP) nearest 5900, which sets Kv Icp R to
0.72 GHz, and the smaller code on a tie. The trim fails when dN is not
positive or the best product misses 5900 by more than 590.

The integral trim counts N32 and N96 at fine codes 32 and 96. With
dN = N96 - N32, Ki = ki_target 4581 / (16 dN), rounded half up, in units of
2^-14 of a fine code a sample, so that one sample moves the DCO by
ki_target x 125 Hz. The trim fails when dN is not positive or Ki is 0 or
above 16383.

The loop then starts at fine code 64 with a zero fraction. The divider is
held in reset for 4 cycles and released on a falling reference edge, and
the pump is enabled on the same edge, so that the first divided edge comes
about 2 ns later, near the next rising reference edge. Each clk125 cycle with
the pump on adds 2 Ki to the 21-bit accumulator when both samples of early
are 0 (late), subtracts 2 Ki when both are 1, and holds on mixed samples.
The accumulator saturates at both ends, and its top 7 bits are the fine
code. In tracking the fine lines carry the fine code plus the carry of a
first-order error-feedback modulator that adds the top 10 bits of the
fraction to a 10-bit residue every clk125 cycle, so the code on the lines
moves between the fine code and the code above it, with a mean that follows
the accumulator to 1/1024 code. The carry is dropped at code 127.
Calibration, manual and held codes are not dithered, and the lock detector
judges the undithered code. The line code is decoded into FINE_LSB (2 bits)
and FINE_MSB (5 bits) as thermometer codes. The first pair of samples is integrated on the clk125 edge 6 ns after
the pump starts.

On the sequencer testbench (tests/rtl/sequence_tb.sv, a linear DCO model),
the calibration takes 424 us from enable, and lock rises 4.1 us after the
loop starts with balanced samples.

8.2 Standby
-----------

Standby is obeyed in TRACKING and LOCKED. Within four clk125 cycles of the
standby pin rising, the DCO is turned off, the divider is held in reset, the
pump is turned off and both flags fall. Every code, ICP, Ki and the
accumulator are held, and the bias and the logic stay on. The exit follows
the pin's fall by three cycles and runs DCO_START (200 ns), then the aligned
release with the pump, as after the calibration. The divider is released
202 ns after the DCO is turned on.

Ki is 16 times larger after the exit until the accumulator first reverses its
direction or 188 cycles (1.5 us) with the pump on have passed. A reversal
within the first 25 cycles (200 ns) with the pump on is ignored, because the
start-up transient of the core can turn the first samples. Control bit 5
keeps Ki unchanged.

A standby request in BIAS_SETTLE, DCO_START, BAND_SEARCH or a trim ends the
calibration. The blocks go off as in standby, no window that overlapped
standby is used, and the exit runs DCO_START and then the calibration again
from the band search. BIAS_SETTLE runs to its end before standby is entered,
because the bias stays on. A request in the DCO_START of a standby exit
returns to STANDBY with the codes still held.

8.3 Lock and loss of lock
-------------------------

The lock detector counts samples of early over windows of 2^lock_window
samples, one sample a reference cycle, so the reset window of 512 samples
lasts 256 cycles. After a standby exit the windows are 64 samples until lock
returns. Each
window also compares the divided edges with its reference cycles, from the
edge count delayed as much as the samples. The conditions are listed below,
with W the window in samples.

.. list-table::
   :header-rows: 1

   * - Window result
     - Condition
   * - good
     - early and late samples differ by at most W / 8, the fine code is 4 to
       123 at the window's end, and the divided edges equal W within one
   * - lopsided
     - early or late samples exceed 3 W / 4
   * - count miss
     - the divided edges miss W by more than one

Lock is asserted after two good windows in a row. Loss of lock is asserted,
and lock dropped, after a lopsided window, a count miss, or 256 cycles in a
row with the fine code at 0 or 127, and it stays high until the next lock.
A count miss also restarts the divider (finding M1 of the design review).
The pump is turned off, divider_reset is held high for 4 cycles, and the
aligned release turns the pump back on. Both flags are low in standby and
for 125 cycles (1 us) after the exit, and a loss of lock within those 125
cycles is not flagged. After a relock the lock pin rises at the end of the
second good 64-sample window, 1.29 to 1.80 us after a standby exit over the
three corners in the model bench (CI run of e444c57), while the phase is back
within 10 ps in about 0.3 us (pending lock_pin_exit).

Until the first lock after a calibration, a lopsided window is not flagged,
because the integral path then walks the fine code in one direction on
purpose. A count miss and a fine code at a rail are flagged then too, so a
wrong band shows within one window.

8.4 Fail
--------

A band search that finds no band, or a trim that leaves its range, stops the
sequencer in FAIL. Lock is low, loss_of_lock is high and the pump is off,
and the DCO keeps running at its codes. FAIL ignores standby, and only enable
low restarts the logic.

8.5 Registers
-------------

The registers are written, never read. A write needs reg_write high for at
least one clk125 cycle with reg_address and reg_data steady while it is high,
and takes effect three cycles later. Enable low restores the reset values.
The registers are listed below, and addresses 5 to 15 are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Function
   * - 0
     - control
     - 0x00
     - bit 0 manual band, bit 1 manual fine, bit 2 hold integral, bit 3 pump
       off, bit 4 skip trims, bit 5 gear shift off, bits 7 and 6 ignored
   * - 1
     - band
     - 0x20
     - coarse code for the manual band, clamped to 63
   * - 2
     - fine
     - 0x40
     - fine code for the manual fine, clamped to 127
   * - 3
     - ki_target
     - 0x18
     - integral step target in units of 125 Hz, 0 clamped to 1
   * - 4
     - lock_window
     - 0x09
     - log2 of the lock window in samples, clamped to 6 to 12

The control bits act as follows. Manual band loads the band register in place
of the band search when the search would start, so a later write takes effect
at the next calibration. Manual fine sets the fine code from the fine
register in TRACKING and LOCKED and loads the accumulator with it, so the
integral path resumes from that code when the bit is cleared. Hold integral
freezes the accumulator. Pump off holds pump_enable low while the integral
path still runs. Skip trims keeps ICP at 7 and sets
Ki = ki_target x 146 / 64, rounded half up.

9 Capacitor bank layout
=======================

The bank is the IP's one drawn block, 54.4 x 435.2 um (23677 um2). It is
drawn by layout/cap_bank.py with the kit's PCells in the schematic's
hierarchy, and it passes the kit's DRC deck with no error and LVS with its
434 devices and 48 ports. The 97 unit pairs are mirrored about one axis,
with the P plates on the left, the N plates on the right and each unit
row's switch on the axis between its two bottom plates. Three regions are
stacked from south to north, each with its own tap ports on TopMetal1 at the
nearest edge.

.. list-table::
   :header-rows: 1

   * - Region
     - Units a side
     - Tap
     - Ports
   * - Fine MSB, 31 groups of one unit
     - 31
     - 6
     - TP6 and TN6, south edge
   * - Fine LSB, 3 groups of one unit
     - 3
     - 3
     - TP3 on the west edge, TN3 on the east edge
   * - Coarse, binary groups of 1 to 32 units
     - 63
     - 8
     - TP8 and TN8, north edge

Each region's top plates are joined by a TopMetal1 column over their Vmim
vias, one identical piece a group, and the P and N columns are 9.6 um
apart. A VSS Metal5 shield lies between neighbouring fine plates, so that
every fine unit sees the same neighbours. The code lines enter on Metal4 at
the west edge, and VDD and VSS are Metal3 spines. The line itself is drawn
outside the block, and its taps must reach these ports.

The bank is signed off and simulated from its extraction, in which the
fingers of each drawn transistor are merged back into one device (Magic
writes one device a finger, which counts the kit's outer fringe once for
each) and every extracted capacitance is kept, 1223 fF of wiring in all.
The bank bench holds the extracted bank alone on the line model, with an
ideal open-end load that stands for the core, varactor, divider and buffer
and is set at each corner so that mid code sits at 7.5 GHz. The table gives
its figures from the CI run of commit 1838b61, with the schematic's from a
development run of the same bench on commit 8d9d251.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Open-end load for 7.5 GHz at mid code, extracted and schematic (fF a side)
     - 424.5 and 474.5
     - 395.7 and 448.5
     - 452.9 and 500.1
   * - Least fine step, extracted and schematic (MHz)
     - 1.276 and 1.547
     - 1.447 and 1.740
     - 1.104 and 1.353
   * - Largest fine step, extracted (MHz)
     - 1.619
     - 1.862
     - 1.383
   * - Fine range, extracted (MHz)
     - 193.7
     - 221.4
     - 166.2
   * - MSB to LSB weight ratio, extracted
     - 3.82 to 3.85
     - 3.82 to 3.85
     - 3.83 to 3.86
   * - Mean coarse step, extracted and schematic (MHz)
     - 11.65 and 13.02
     - 13.17 and 14.70
     - 10.11 and 11.32

The drawn bank adds about 50 fF a side of open-end load against its
schematic, mostly from the tap columns and the switches' bottom-plate
wiring, and its fine steps are about 17% and its coarse steps about 10%
smaller. In the DCO the
extracted bank moved mid code from 7.52 to 7.32 GHz at typical, and the
core's centring capacitor was removed to bring it back (section 4). The
oscillator figures in section 3 are all taken with the extracted bank.

10 Random jitter
================

The random jitter is an estimate from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. The noise bench reads the DCO's impulse sensitivity
from charge kicks into the tank and the tail at phases spread over a cycle,
on the DCO deck with the extracted bank at mid code, and takes the device
noise from .noise at six bias points of the settled cycle. The pump's noise
with up and down on, weighted by its on time in lock, the loop resistor's
and VMID's noise reach the DCO through the loop filter and Kv. The supply's
noise acts through the pushing and the logic supply's through the fine
units' off plates, at stated densities of 20 and 100 nV/rtHz. Each source
is shaped by a linear model of the loop at the trims that the logic's rules
give from the bench's own Kv and fine step (ICP 13, Ki 87), with the
bang-bang path linearised at the rms jitter. The deterministic limit cycle
of the bang-bang path is a separate figure of the model bench and is not
included.

The budget at typical from the CI run of commit 1838b61, integrated from
10 kHz to 100 MHz, is given below.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Share of the jitter power (%)
   * - Charge pump
     - 0.750
     - 87.5
   * - VMID
     - 0.228
     - 8.1
   * - Bias block
     - 0.127
     - 2.5
   * - Supply, through the pushing
     - 0.074
     - 0.84
   * - Core tail
     - 0.060
     - 0.55
   * - Loop resistor (rppd)
     - 0.040
     - 0.25
   * - Core pair
     - 0.024
     - 0.09
   * - Line
     - 0.021
     - 0.07
   * - Code lines, through the off plates
     - 0.016
     - 0.04
   * - Varactor
     - 0.010
     - 0.01
   * - Bank switches and pull-ups
     - 0.009
     - 0.01
   * - Total
     - 0.802
     - 100

The total meets the 1.5 ps limit and the 1.2 ps stretch. The free-running
DCO reads -95.6 dBc/Hz at 1 MHz and -123.4 dBc/Hz at 10 MHz. The pump
dominates because its replica sources and amplifier reach the up current
through VBP with both currents on. The divider, buffer, sampler and
detector devices, the reference's phase noise and the fine modulator's
quantisation are not in the budget. doc/plots/phase_noise.png shows the
phase noise by source from the same run.

11 Control voltage impedance
============================

VCTRL carries the loop resistor to VMID, the ripple capacitor, the varactors,
the pump's steering and force switches, and the gates of the pump's two
VCTRL buffers. The replica amplifier takes VCTRL through a follower (VFB)
and a 22 kohm and 1.35 pF low-pass, and compares it with a matched follower
of the replica node (RFB), so the low-pass does not load VCTRL and the two
followers' offsets near the rails cancel. The loop resistor returns to VMID
through a switch of about 2% of R at slow and -40 C, and the VMID buffer
runs its first stage at 20 uA and its output at 240 uA, so that VMID's
output reads at most 218 ohm at 5 MHz and 473 ohm at its peak (bias bench,
development runs of 7750c0a at the three corners).

The pump bench drives a unit AC current into VCTRL of the bias block, the
idle pump at ICP 11 (the model bench's proportional trim at typical and
slow) and the core's varactors, with the core off and its tank at VDD, where
the line's short holds it. The network beside it is the loop resistor in
parallel with the ripple capacitor and the varactors' capacitance at VMID,
each read from copies of the kit devices at the corner, with VMID ideal.
Row vctrl_impedance takes the largest difference of the magnitudes from 1
to 30 MHz and allows 5%.

The table below gives \|Z(VCTRL)\| and its phase against the network's, in
kohm and degrees, from the development runs of 1da7470 on the schematic
blocks (bias, charge_pump and dco_core) at the three corners.

.. list-table::
   :header-rows: 1

   * - Frequency (MHz)
     - Typical, VCTRL
     - Typical, network
     - Slow, VCTRL
     - Slow, network
     - Fast, VCTRL
     - Fast, network
   * - 1
     - 8.030 at -2.0
     - 7.982 at -2.0
     - 8.969 at -2.4
     - 8.898 at -2.4
     - 7.195 at -1.7
     - 7.165 at -1.7
   * - 3
     - 7.999 at -6.0
     - 7.942 at -6.1
     - 8.931 at -7.1
     - 8.834 at -7.3
     - 7.171 at -5.1
     - 7.139 at -5.2
   * - 5
     - 7.944 at -9.9
     - 7.864 at -10.1
     - 8.860 at -11.9
     - 8.711 at -12.0
     - 7.127 at -8.4
     - 7.088 at -8.5
   * - 10
     - 7.702 at -19.8
     - 7.524 at -19.6
     - 8.455 at -24.0
     - 8.194 at -23.1
     - 6.950 at -16.6
     - 6.865 at -16.7
   * - 30
     - 5.346 at -50.5
     - 5.455 at -46.9
     - 5.287 at -55.0
     - 5.491 at -51.9
     - 5.368 at -45.2
     - 5.324 at -42.0

The network's elements and the row's figure from the same runs are given
below, with the pump's up and down mismatch at ICP 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Loop resistor (kohm)
     - 7.988
     - 8.906
     - 7.168
   * - Ripple capacitor (fF)
     - 505.3
     - 555.7
     - 454.9
   * - Varactors at VMID (fF)
     - 205.1
     - 205.0
     - 212.2
   * - Largest magnitude difference, 1 to 30 MHz (%)
     - 3.16
     - 3.70
     - 2.88
   * - Up and down mismatch, VCTRL 0.3 to 0.9 V (%)
     - 0.33
     - 0.19
     - 0.94

The return switch and VMID lift \|Z\| by 0.4 to 0.8% at 1 MHz. VMID's
impedance still rises above 5 MHz and sets the largest difference at typical
(at 15 MHz) and at fast (at 20 MHz). At slow the largest lies under the
network at 30 MHz, where the switch drains, the buffer gates and the wire
add to VCTRL's capacitance. At the crossings the same bench reads 4.82% at
slow_cold, 2.49% at fast_hot, 3.30% at slow_passives_bcs and 2.72% at
fast_passives_wcs, with at most 1.91% of mismatch (fast_hot), where the
circuit of c381d15 read 27.5 and 14.4% and 0.18 and 2.09% of mismatch at
slow_cold and fast_hot (development runs).

Before the change the replica's low-pass hung from VCTRL, and the circuit
of c381d15 read with the same deck gave 7.096 kohm at -14.4 degrees at
5 MHz at typical and differences of 13.81, 13.48 and 13.32% (development
runs). The model bench takes the ripple capacitor as 0.5 pF and leaves the
varactors out, so its ripple pole sits near 40 MHz, where VCTRL's, with
about 770 fF at typical, sits near 26 MHz.

The loop and model benches were run once at each corner on 1da7470
(development runs). The model misses the ten transistor cycles by 10.3,
14.8 and 7.2% at typical, slow and fast, against 9.6, 8.4 and 22.9% in the
CI run of 1838b61, and no corner locks in the settling run, as before. The
model bench reads a bandwidth of 6.57, 6.67 and 6.95 MHz and a peaking of
0.77, 1.66 and 1.34 dB, so slow still misses the 1.5 dB limit. The model's
pump and network are behavioural, its fit takes the bias block and the
pump only at their operating point, and these moves against the CI run are
not traced.

12 Limits of this revision
==========================

The capacitor bank is drawn and extracted, and every other block is a
schematic with estimated wire loads. The logic calibrates, locks and
relocks from standby around the event-level loop model and the behavioural
loop, but the transistor loop still starts from preset codes in tracking.
In the CI run of c930809 the transistor loop locks at fast only. At slow
the settling run sits at the transistor loop's zero but its accumulator
turns too rarely at the retargeted integral gain to pass the lock test
within the window, and at typical the transistor cycles read a correction
of the wrong sign after a step that landed 8 ps short of the placed 20 ps.
The model misses the transistor cycles by 31.8 to 59.3%. The zeros bench
stopped at slow, where its sweep run found the divider off its count after
the release. The temperature-tracking row extrapolates a coefficient
fitted over 20 C, while at the fast process the dco bench shows a larger
drift of mid code over temperature. A 30 mV supply step leaves 41 ps of
error for 8.2 us at fast. At slow and cold the core does not start in the
loop's transistor deck, and at slow with bcs passives the divided clock
skips at the start. The reference spur and the static phase error with
mismatch are not yet estimated, and the random jitter is estimated at
typical only. The sign-off's CPU, judged by its counts, is over what a
2-core machine can run within CI's time. signoff/pending lists every open
item with its reason.
