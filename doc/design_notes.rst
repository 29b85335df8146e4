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
   resistors (12 um) shortened the differential path, but the frequency still
   crept by about 14 MHz with a time constant near 6 ns (dco bench, typical).
   The varactor's charge moves in common mode on both gates, and it returned
   through both feeds and the 6.5 kohm gate divider into about 0.6 pF. Feeds
   of 2.6 kohm and a 1.5 kohm divider bring that to about 1.7 ns, at about 3%
   of the tank's conductance and 110 uA. The divider's clock bias line was
   slow as well, because its NMOS pass sat near threshold at the IBIAS
   level. A PMOS beside it settles the line in about 10 ns.

Slow settling after a code change
   The bottom plates were held through long rppd resistors. An off unit then
   had a Q near 2.5, which cost about a quarter of the tank's conductance at
   mid code, and a code change took 0.5 to 2 ns to settle. The dco bench had
   opened each window 0.4 ns after a change and read 32 false reversals.

Bottom plates held at ground in both states
   The rppd bias gave each off unit a Q near 2.4 and made the plates recharge
   after every code change. Small NMOS pull-downs per group, driven with the
   switch gate, hold the plates at ground while a unit is on, and an off
   unit's plates were left floating. Off-state Q rose above 4000 and a fine
   code settled in about 0.6 ns (dco bench, typical). A weak PMOS pull-up
   slewed the plates for nanoseconds and was dropped at that time.

Band edges read low in the coarse pass
   The coarse pass of the dco bench read coarse 32 about 14 MHz lower than
   the fine sweep did at the same codes (typical). The cause is the bank.
   An off unit's bottom plates float, and the falling switch gate leaves
   them near -0.2 V. They recover over tens of nanoseconds through junction
   currents only, so an off group adds more capacitance for a while after it
   turns off. Turning the 32-unit group on and off moved coarse 32 by 18 MHz
   0.6 ns later and by 6 MHz 7 ns later (dco bench deck, typical), so every
   band edge depends on the order in which the bands were visited. With the
   off plates held at VDD (see below) the coarse pass reads coarse 32 within
   0.01 MHz of the fine sweep at fine 0 and 6.3 MHz below it at fine 127
   (dco bench, slow). The remaining offset is not explained yet.

Fine step under 0.5 MHz at the fast corner
   With the fine units on taps 2 and 4 the least fine step read 0.381 MHz
   (dco bench, fast) and the whole fine range 87.6 MHz (typical), while mid
   code moved by about 95 MHz from -40 to 125 C. The fine units were moved to
   taps 3 and 6, where a unit weighs 0.074 and 0.287 of the open end (ratio
   3.85). See the next notes for the unit and the coarse tap.

Planner unit larger than the bench's
   The planner took 4.9 fF switched a unit, and overstated the old bank's
   fine range by about 20%. The dco bench at typical (mean coarse step
   16.3 MHz, fine range 87.6 MHz) fits 4.1 fF switched and 2.85 fF left on
   the tap when off, so the bottom plates carry about 4.8 fF of junction and
   wiring. The planner now takes these values, scaled to the plate size.

Unit and coarse tap set by the largest step and the centring load
   The largest fine step at slow limits the fine range, because the steps
   grow by about 1.3 from fast to slow. 2.25u plates read 2.84 MHz at slow
   (dco bench), 5% under the limit, so the unit went back to 2.2u. Fine units
   at taps 3 and 6 load the open end more than at taps 2 and 4, so the coarse
   units moved from tap 10 to tap 8 (weight 0.49), which keeps the 30 fF
   centring capacitor and leaves a coarse step near 14 MHz.

Wrap steps lost to a settling tail at fast
   With the fine units at taps 3 and 6 and the complementary core the dco
   bench read LSB steps near 3 MHz and wrap steps near 0.1 MHz at low fine
   codes (fast), with two reversals, and a largest step of 3.14 MHz at
   typical. After each wrap the frequency kept rising for about 4 ns (1.1,
   0.55, 0.32 and 0.22 MHz in successive 1 ns windows at fast), and a 7u
   switch made the tail larger. On the NMOS core the same bank read a tail
   of only -0.19, -0.05, -0.03 and 0.02 MHz (fine codes 56 to 72 stepped
   every 1.1 ns, fast), but the steps now depended on the code. Over the
   fine sweep the LSB step fell from 2.66 MHz at low codes to 0.81 MHz at
   high codes while the wrap step grew from 1.0 to 2.5 MHz, so the weight
   ratio ran from about 3.4 to 5.3 (dco bench, fast), and the coarse pass
   read coarse 32, fine 127 18 MHz above the fine sweep. The cause is the
   off unit's bottom plates. With the pull-downs off they floated, and
   their level, and with it the junction capacitance left on the tap, was
   set by the switch's charge and by rectification of the tank swing in the
   junctions and in the switch, which depend on the amplitude and on the
   history of the codes.
   Each group now has a PMOS pull-up pair, one 0.15u/0.5u device a unit a
   side, driven from the switch gate, so an off unit's plates sit at VDD and
   the swing at the plate (a few tenths of a volt) forward-biases no
   junction. At 0.13u channel length the plates settled fastest (0.10 MHz
   1.1 ns after a wrap, then 0.005 MHz) but the off units' loss took the
   amplitude from 0.88 to 0.65 V (fast). At 0.5u the amplitude is 0.82 V
   and the tail reads 0.18 MHz 1.1 ns after a wrap and under 0.02 MHz a
   window later. Near mid code the LSB step is 1.6 to 1.9 MHz and the wrap
   step 1.9 MHz at fast (ratio 4.05), and 2.6 to 2.8 MHz and 2.0 to 2.1 MHz
   at slow (ratio 3.75). The plates at VDD leave less junction capacitance
   on the tap, so a unit switches about a third more than with floating
   plates. Over the whole sweep at slow the LSB step runs from 3.19 MHz at
   low codes to 2.44 MHz at high codes and 12 steps exceed 3 MHz, while the
   least step is 1.62 MHz and the fine range 329 MHz (dco bench, slow). The
   unit must shrink by about 11% of its switched capacitance to bring the
   largest step back under 3 MHz with margin.

Unit shrunk to 2.05u plates
   The plates went from 2.2u to 2.05u, by the square root of 3.19 over 2.8.
   The fine steps now run from 1.12 MHz (fast) to 2.66 MHz (slow), the fine
   range is 186 to 279 MHz, and every range and step row is met at the three
   corners (dco bench). The smaller bank left mid code at 7.74 to 7.75 GHz,
   so the lowest frequency at fast is 7.312 GHz, 38 MHz inside its limit.
   The centring capacitor is not yet re-sized for it.

Fine range short of the drift
   With mid code held from start (development runs of the dco bench deck,
   typical process), the old bank moved by 94.6 MHz from -40 to 125 C (7.505
   to 7.410 GHz) and the new one by 42.4 MHz (7.598 to 7.556 GHz). The cause
   of the difference is not found. From 1.14 to 1.26 V the new bank moves by
   44.5 MHz (7.611 to 7.566 GHz), so temperature and supply together come to
   about 87 MHz if they add. The dco bench leaves 107 MHz of room at typical
   but 73 MHz at fast after the band error and lock margin, so the fast
   corner still falls short. Most of the supply part is likely the varactor
   gate bias, which follows VDD through its rppd divider (0.1 V of gate bias
   over the supply range at 0.41 GHz/V is about 41 MHz).

Bank netlist written by a generator
   The bank netlist was written by a script among the benches, which hid its
   structure from a reader and from the layout. It is now written by hand as
   a unit, groups of 1 to 32 units with their code inverter and pull-downs,
   and the top with the tap wiring. The planner and the dco bench read the
   taps and unit counts from its ports and instances.

No headroom for a complementary core at slow and cold
   At ss, 1.14 V and -40 C the complementary core drew 0.28 mA for 60 ns with
   its tail 0.03 V from VDD (design review, finding L11). An NMOS pair at
   1 mA needs 0.68 V of gate voltage there and a PMOS pair 0.70 V (operating
   point of one device each), so the stack alone needed 1.38 V.
   The core is now an NMOS pair with an NMOS tail, and the line's short is
   tied to VDD so that the tank sits at VDD. Every other load on the tank is
   AC-coupled. The tail then keeps about 0.6 V at slow and -40 C.

NMOS core pulled by its own amplitude
   The NMOS pair enters triode near the peaks, because each gate swings
   above VDD while the opposite drain swings below it. Its capacitance then
   follows the amplitude, and mid code fell by about 0.6 GHz per volt of
   peak (0.86 V against 1.26 V, typical). A unit that switches moves the
   tank's loss and with it the amplitude, so the least fine step fell from
   0.6 to 0.47 MHz at 1.0 V peak. The tail was brought back to 3.6 mA, which
   gives about 0.86 V peak. Gate bias below VDD through coupling capacitors
   would keep the pair out of triode and is the next step.

Coarse units moved to tap 10
   At the open end the 63 coarse units loaded the tank more than the range
   needs. At tap 10 their weight is 0.735, which still gives 6.96 to
   8.16 GHz at typical (dco bench). They later moved on to tap 8 (see
   above).

Code sweep time of the dco bench
   The dco bench spent 55 ns waiting for the start-up creep and took 18 to
   20 CPU-minutes a corner. It now starts from the operating point with the
   core enabled and a 4 mA, 60 ps differential kick, and reads its first
   window 14 ns later. Reads after a VCTRL step or a full fine jump wait 5 ns
   for the varactor's gate bias. Single fine steps still need 0.6 ns and
   0.5 ns windows, because at 0.4 ns the settle row read 0.18 MHz. The
   sweep is 296 ns and took 1003 CPU-seconds at typical (8.5 ms a step on
   a loaded machine), which is still over the goal of about 8 minutes.

Bank too costly to simulate
   The bank held 337 kit MOSFETs, one switch a unit and a pull-down and a
   pull-up a side for every group. Every kit MOSFET and every rppd or rhigh
   is an OSDI model that costs about the same at each iteration, while a
   cap_cmim costs little, so the bank took about three quarters of every
   DCO deck's time step (17.1 ms against about 4 ms without it, dco bench
   deck, typical, 18k steps). The unit is now only its two capacitors. A
   group holds one switch of 3.5u a unit in two fingers a unit, and one NMOS
   pull-down on one plate, because the on switch joins the other plate. The
   bank has 240 devices and the same deck takes 10.5 ms a step. The dco
   bench took 1052 to 1230 CPU-seconds a corner (9.4 to 10.8 ms a step, on
   a loaded machine).

Resistor bias alone too slow to turn a unit on
   Holding both plates through rhigh to the code line, with no pull-down,
   needs only five devices a group. A unit then turns on only after its
   plates have fallen through the resistor far enough for the switch to
   conduct. With 50 kohm a unit, 0.5 ns windows opened 0.7 and 0.9 ns after
   one MSB unit turned on read 1.07 and 0.74 MHz off (fine code 64 to 60,
   dco bench deck, typical), against 0.11 and 0.01 MHz for the old bank. At
   25 kohm the first window read 0.37 MHz off, but the off unit's Q fell to
   about 4.5. The off Q and the plate time constant both follow the
   resistance (about 45 ps of time constant for each unit of Q), so one
   resistor cannot serve both. The 0.3u pull-down turns the unit on, and
   the resistors only hold and lift the off plates, which moves the
   frequency by about 5% of a unit's step. With the pull-down both windows
   read 0.09 MHz off.

Coarse plates pulled through the code line
   With resistor bias on the coarse groups too, the 32-unit group's plates
   (about 0.64 pF) drew their charge from the code line through 0.8 kohm.
   With the bench's 1 kohm code source this divides the code line to about
   0.5 V at the change, so the group's inverter turned over slowly. Mid code
   read 201 MHz low in the first nanosecond after a change from all units
   on (dco bench deck, typical), against 29 MHz with PMOS pull-ups.
   The coarse groups keep their 0.15u/0.5u PMOS pull-ups, which draw from
   the supply. Only the fine groups, whose code lines each carry one unit,
   use the rhigh bias. Their off units keep a Q near 12, against 5 to 6 for
   the coarse units (AC at 7.5 GHz, typical).

Mid code re-centred
   The smaller bank put mid code near 7.75 GHz, and resistor bias on every
   group, with less junction on the plates, near 7.79 GHz (dco bench deck,
   typical).
   The centring capacitor went from 3.8u to 7.4u a side (about 83 fF, about
   5 MHz/fF at the open end). Mid code now reads 7.502 GHz at typical,
   7.445 GHz at slow and 7.514 GHz at fast (dco bench). At the lower
   frequency the fine range fell from 242 to 201 MHz at typical, and the
   room left for drift at fast from 71 to 61 MHz.

Plate settling after a large code change
   From all units on to mid code (dco bench deck, typical), the plates of
   the 32-unit coarse group averaged 1.15 V from 2 to 2.5 ns after the
   change. They rose at about 1 V/ns, the saturation current of the PMOS
   pull-ups (about 10 uA a unit) into the plate. The plates of a fine MSB
   unit averaged 1.16 V in the same window, with a time constant near
   0.5 ns. The frequency read 1.1 MHz low in that window and within
   0.25 MHz after it. The last 0.25 MHz faded over about 6 ns with an
   amplitude change under 1 mV, which the pair's 0.6 GHz/V amplitude
   dependence accounts for, while the varactor's gate bias stayed within
   1 mV. The plates do not set this tail.

Coarse pass offset with the new groups
   With the groups above, the coarse pass reads coarse 32 within 0.6 and
   1.0 MHz of the fine sweep at fine 0 and 127 at typical, 0.3 and 0.4 MHz
   at slow, and 0.1 and 1.8 MHz at fast (dco bench). The 6.3 MHz offset of
   the 2.2u bank at slow is gone, and the 1.8 MHz at fast is about one fine
   step there.

Least fine step at fast, hot and low supply
   At the crossing of the fast process with 125 C and 1.14 V the dco bench
   reads a least fine step of 0.439 MHz and a largest of 1.72 MHz. The LSB
   steps average 0.70 MHz there, against 1.19 MHz at the fast corner, while
   the wrap steps keep about 1.4 MHz, so one MSB unit weighs about 5 LSB
   units in place of 3.85. Fine codes 40 to 52 read LSB steps of 0.40 to
   0.70 MHz with the new groups and 0.42 to 0.62 MHz with the old ones, both
   after 3 ns of settling (dco bench deck, same centring), so the group
   structure does not cause it. The tank amplitude there is 0.98 V, the
   highest of all corners, and the pair's amplitude dependence (see "NMOS
   core pulled by its own amplitude") is the likely cause. At slow, cold and
   1.14 V the largest fine step reads 2.90 MHz, 3% under its limit.

Planner unit refitted
   The planner's unit was refitted to the dco bench's fine range at typical
   (201.2 MHz), with the off share of the fine unit from AC (0.477 of the
   switched value). This gives 4.06 fF switched and 1.94 fF off. The planner
   then gives a mean coarse step of 10.1 MHz, where the bench reads
   12.0 MHz. Coarse units switch 4 to 10% more than fine units (AC,
   typical), because their switches share diffusions and carry no rhigh,
   and this explains only part of the difference.

Varactor bias that followed the supply
   The varactor's gate was biased at 0.83 VDD from a divider inside the
   core while VCTRL rests at VMID, which is VDD / 2, so the varactor's bias
   moved by a third of any supply step (-0.52 GHz/V at fixed VCTRL on the
   loop bench's DCO deck, typical). The gate bias now comes from the bias
   block as VMID plus the drop of an NMOS diode fed 20 uA from the beta
   multiplier (VVAR), decoupled to VMID. A current through rppd was tried
   on paper first and rejected: VMID / RREF times R follows VDD, and the
   beta multiplier's current doubles from -40 to 125 C. The pushing that
   the loop sees fell from about -330 to -37 MHz/V at typical (dco bench).

Pair in deep triode at the peaks
   With the gates on the opposite drains the gate-drain voltage reached
   the whole amplitude at the peaks, so the pair's capacitance followed the
   amplitude and mid code moved about -0.6 GHz per volt of it. The gates
   are now AC-coupled through 3 pF and biased at 0.7 VDD through 52 kohm.
   With the gate bias below VDD the tail had about 0.25 V at slow, and a
   plain reference diode then lost 15 to 20% of the current, so the diode
   sits under a replica of the pair. The slope is -94 MHz/V at typical and
   -297 MHz/V at fast (dco bench). A gate bias of 0.8 VDD gave -224 MHz/V
   at typical.

Gm margin under 3 at slow
   The tank loses about 2.9 mS, two thirds of it in the line, where the
   plan assumed 0.8 kohm. AC coupling on the former 128u pair gave a margin
   of 1.98 at slow. With 160u pairs, 68 tail units, a tail current of 35 uA
   from the beta multiplier and 15 uA from the VMID / RREF copy, and four
   wide varactor fingers the margin is 2.67 at slow and 2.86 at slow and
   -40 C (dco_start bench). 92 tail units reached 3.14 and 3.40 but drew
   5 mA, raised the amplitude to 1.2 V and the AM-FM slope to -345 MHz/V.
   Pairs of 192u and 256u pulled the frequency 270 to 580 MHz down with no
   centring capacitance left to remove. The margin stays open.


1.2 Divider chain
-----------------

CML divider stuck in its symmetric state
   With 1.1 mA and 450 ohm loads the divider only self-oscillated near
   4.3 GHz and divided above 8.5 GHz. Wider clock tails, a 4 um hold pair,
   1 kohm loads and 37.5 fF coupling give 5.5 to 9.5 GHz at typical. A
   noiseless simulation can still rest in the symmetric state, so the chain
   bench starts with a small initial offset.

Start offset lost before the tails were biased
   Every node of the chain deck starts at zero, so the loads pulled both
   outputs to VDD before the clock tails conducted, and the initial offset
   was gone. At slow the divider then stood still from 1 ns to 6 ns, so the
   divide by 15 was still unclocked when its reset was released. The bench
   now presets the bias line and the clock gates to 0.6 V as well, which
   lets the offset regenerate at once. The circuit is unchanged by this.

Too little divider swing with low sheet resistance
   With 1 kohm loads the divider gave 0.28 V a side at slow with res bcs
   (divider bench, slow_passives_bcs crossing), under the 0.3 V range
   criterion and too little for the converter. 1.25 kohm gives 0.42 V there,
   and the range is 3.5 to 10.5 GHz.

No headroom for a stacked tail
   The clock pair needs 0.68 V (typical) to 0.78 V (slow) of gate voltage, so
   the clock transistors are the tails, biased through 20 kohm rppd from the
   IBIAS diode.

Slow converter edges and 73% duty
   Self-biased inverters sat near threshold and switched slowly. A wider
   first stage and an input bias taken through 60 kohm from the inverted
   output, which closes a duty loop, give 51 to 52% at typical and fast.

Converter without gain at slow
   At slow the converter's gates saw 0.24 V peak to peak, and its output
   wandered near 0.58 GHz. An AC analysis at ss, 125 C and 1.14 V gives a
   self-biased inverter with a fan-out of one only +0.5 dB at 3.75 GHz,
   because both devices sit near threshold. Two current-reuse stages now
   come first, with the NMOS gate biased from its own output and the PMOS
   gate from a shared diode, which gives about 2.5 times a stage.

Duty loop through a pass switch
   The NMOS switch that opened the duty loop sat on the inverter input and
   rectified its swing, which moved the duty with corner (53% at slow, 47%
   at fast). The loop now takes its input from two small inverters on the
   output, whose second one has an enable header and footer, and the
   input is held low when disabled. One sense inverter would have made four
   inversions and a positive loop. The duty is 50.5% at typical and 51.7%
   at slow with res bcs.

TSPC ring miscounted
   The divide by 15 counted 16 or 17 when its clock buffer and the third
   stage were too weak. Larger buffer and stages mend it at typical and fast.
   A cascade of divide by 3 and divide by 5 was replaced by an eight-flop
   twisted ring, because the second counter lost its clock while the first
   was held in reset.

TSPC ring miscounted at slow
   At slow the clock buffer gave edges near 70 ps, and the twin flop that
   makes Q7B missed its setup, because Q6B has three loads and the twin path
   adds an inverter inside the cycle. Q7B then came a cycle late and the
   ring counted 16. A 36 um second clock stage with fingers, and a wider
   stage 6, twin inverter and twin flop, count to 4.5 GHz at slow (5.0 GHz
   fails) and to 5.5 GHz at typical and fast in the divider bench's clock
   scan.

DIV and DIVB skewed by 55 ps
   In the whole transistor loop at typical, DIVB fell up to 48 ps before
   the reference edge while DIV rose up to 27 ps after it, so the sampler
   read early while the detector read late. A TSPC flop's output falls
   through one stage on the clock edge, but it rises only after its second
   stage has discharged, so the twin flop's Q7B fell about 50 ps before Q7
   rose (typical). DIV also drove the detector's flip-flop, the logic's
   div_clk pin and 10 fF of wire, while DIVB drove only the sampler and
   5 fF, which added about 10 ps. Both outputs now come from Q7 through one
   splitter inverter. The DIV branch passes a transmission gate and the
   DIVB branch an inverter ratioed 3:1, which matches the gate's rise and
   fall. DIVB carries two dummy flip-flops held in reset and a wire routed
   beside DIV. With these loads, the detector and the sampler on the
   outputs and one flip-flop for the logic pin, the divider bench reads
   DIVB falling 0.1, -0.5 and -0.5 ps from the DIV rise at typical, slow
   and fast, where the former outputs read -68.8, -88.9 and -51.2 ps.
   On the DIV fall the skew is within 1.5 ps at the three corners. The
   slow and cold crossing reads -3.4 ps on the rise and -1.8 ps on the
   fall, and the fast and hot crossing 0.3 and 1.3 ps.

   The sampler's DIV and DIVB buffers are equal and both carry the aperture
   compensation, so its zero lies where DIV and DIVB cross. The detector's
   zero lies where DIV crosses mid supply, since its two flip-flops are
   equal. With both outputs crossing mid supply together, the two zeros
   differ only by the sampler's own offset and the decision point's
   corner shift measured on the sampler bench. The logic's div_clk pin must
   be one kit flip-flop clock pin, which the DIVB dummy matches. The loop
   bench holds the logic in co-simulation with no pin load on DIV, so DIVB
   is about 2 ps late there (typical, a short deck of the divider with the
   detector and sampler on its outputs). The first divided edge after the
   reset release comes 22 to 41 ps later than before, and the divider's
   power rises by 12 to 17 uW (divider bench, three corners).

TSPC outputs dip at each clock edge
   A flop output that holds high dips at every rising clock edge, because
   its pull-down conducts until the second stage has discharged. Q7B falls
   to 0.52 V at typical and Q7 to 0.68 V at slow (the short deck above).
   DIV and DIVB stay above 93% of the supply once they have risen (divider
   bench, three corners), and the ring counts to 4.5 GHz at slow. This is
   not mended.

Lock-up states of the divide by 15
   The twisted ring's first flop took NOR(Q6, Q7), which left 124 of its
   256 states in five other cycles (of 3, 5 and three of 15 states), and
   nothing left them. The fifth flop now takes Q3 and (Q1 or Q5). That
   equals Q3 on every state of the count, so the pattern from reset is
   unchanged, and every state reaches the count within 11 clocks. The
   first flop's form, NOR(Q6, Q7) and (Q1 or not Q5), needs an inverter on
   Q5, a fourth series NMOS and up to 25 clocks, and from one 5-cycle state
   34 clocks to a settled DIV edge. With a 2 um series pull-up and a 1.5 um
   clock device the new gate missed its correction at ss and -40 C, so
   they are 3 um and 2.5 um. On the old netlist the bench started in the
   3-state cycle divides by 3 for all 50 clocks (typical).

Recovery decks started away from a clock phase
   A free operating point charged each flop's W node to X less a
   threshold, and a start from node voltages alone (uic) left the outputs
   at 0.4 to 0.8 V, so the counts stopped matching the logic. The recovery
   decks start as at the beginning of a low clock phase, with the outputs,
   a precharged Y and an empty W held through the operating point.

First capture after a long low clock phase
   At ss and -40 C a TSPC flop whose X is high missed its first capture
   after a long low clock phase, because W had charged to X less a
   threshold. A clock pause can therefore cost a state. The ring now
   corrects such a slip within its recovery count.

First divided edge half a reference period off
   The divide by 15 gave its first edge 2.2 to 2.4 ns after the reset's
   release, so with the release on a falling reference edge it landed 0.43
   to 0.58 ns after the next rising edge (divider bench, eight release
   phases, every corner and crossing). The reset now clears the third
   flop's input, so the ring rests two states along its count, and a TSPC
   flop on the falling clock edge retimes the release, which adds half a
   clock. The first edge now lands -205 to +209 ps from the reference edge.

Retiming flop without setup at slow
   With plain shift-flop sizes the retiming flop's output dipped to 0.44 V
   at each clock and left the third flop no setup at slow. A 4 um input
   pair, a 4 um pull-up and a 1 um pull-down give 63 ps of setup at slow
   and keep the dip above 0.87 V.

Ring miscounts after the retiming flop
   With RSTB next to the third flop's X node the ring miscounted at slow
   and 4.5 GHz, because X had to charge the stack's middle node, and with
   Q1 back there it still gave 17-clock periods, because the retiming flop
   loads the internal clock by about 11 um of gates. Q1 stays next to X
   and the first clock buffer is 16/8 um in place of 12/6 um.

Speed deck without an operating point at slow and cold
   A free operating point of the speed deck failed to converge at ss and
   -40 C with the wider buffer. The deck now starts from the state that the
   reset takes longest to clear, held through the operating point, as the
   recovery decks do.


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

VCTRL kick when the detector starts
   In the loop bench at typical the first compares after PUMP_EN pulled
   VCTRL down by about 35 mV whatever the sign of the error. The detector's
   start is not the cause. With the bias and pump settled, the detector
   start bench reads 0.43 fC in the first pulse after enable and 0.51 fC
   in the steady ones at zero offset, and VCTRL moves by less than 0.4 mV
   over the first five compares (typical). The kick comes from the bias.
   The loop deck is preset at the operating point of the enabled IP, but
   its enable pin rises only at 1 ns and the logic drives 0 V before its
   first event, so the bias and the pump are switched off for about 1 ns.
   IREF collapses and VBP moves by 0.1 V, and 55 ns later, when the
   detector starts, VMID and VBP are still settling (VBP 22 mV off at
   typical). The pump's up and down currents then differ, and at zero
   error the mean of VCTRL falls by up to 41 mV over the first five
   compares. From a cold enable the loop blocks settle
   to 1% in 0.34 us (typical), well inside the 2 us bias wait of the
   sequencer. A deck preset as enabled must hold the enable high from its
   first instant.

Pump charge grows under a steady error
   With the divided edge 20 ps late on every compare, the charge of a pulse
   grows from 6.0 fC in the first cycles to 9.9 fC after nine (typical,
   detector start bench), and an early edge grows its charge in the same
   way. Over those compares VBP falls by 2.4 mV, which raises the up
   current by about 2%, and DUM, which holds the idle source nodes, moves
   from 13 mV under VCTRL to 4 mV over it. A static VCTRL 6.5 mV above the
   replica's filtered input moves VBP by only 0.1 mV (pump deck, operating
   point), so the drift comes from the pulses themselves. Neither a dummy
   buffer with twice the current and 0.3 pF nor 3 pF on VBP stops it. With
   the replica mended (see below) the growth is smaller. Over nine
   compares at 20 ps the pulse grows from 7.6 to 9.1 fC at typical and
   from 10.3 to 11.9 fC at fast, where the former pump grew from 6.0 to
   9.9 fC and from 9.2 to 13.7 fC, and at -20 ps from -9.1 to
   -9.8 fC at slow, where it grew from -10.8 to -14.1 fC (detector start
   bench, step reads). The rest of the growth is not explained.

Zero-error charge follows the corner
   At zero error a compare delivered -5.9 fC at the slow corner and +2.6 fC
   at the fast corner (typical 0.4 fC, detector start bench, step reads
   that are wrong at slow, see below), from the
   up/down overlap of 0.25 to 0.49 ns and the charge on the source nodes.
   VCTRL then settles some millivolts from VMID, which the integral path
   absorbs, but the ripple feeds the reference spur. This is not mended.

Up and down currents apart at slow
   At slow the up and down currents differed by 1.1% at 0.6 V (pump bench)
   and DUM sat 13 mV under VCTRL, because the dummy buffer's output
   resistance, about 5 kohm, carried the difference while the pump was
   idle. The replica's switches were narrow single devices of 1/15 the
   steering width, so NS sat 17 mV above the replica's RNS and the down
   current ran high. The replica switches are now single fingers of the
   steering switches (3u PMOS, 1u NMOS, the steering NMOS re-drawn as eight
   1u fingers) and the replica carries four units, where a finger of the
   pump carries 3.9 at ICP 8. At slow with VCTRL at 0.566 V the operating
   point reads 256.2 uA up and 256.4 uA down, with DUM 2 mV under VCTRL.
   Over 0.3 to 0.9 V at ICP 8 the pump bench now reads at most 0.35%
   (typical), 0.27% (slow) and 1.11% (fast), where the former replica read
   0.99%, 1.50% and 0.96%. Other ICP codes move the pump's share per finger
   away from the replica's, and code 0 reads -2.4% at typical and -2.7% at
   slow at 0.6 V.

Zero-error charge read early at slow
   The detector start bench read -5.9 fC a compare at zero error (slow),
   while the steering-switch currents integrated over the same cycle give
   -1.4 fC (development deck of one detector and pump with sense sources at
   the switch drains). At slow the switch drivers' slow edges end about
   1.4 ns after the reference edge, and VCTRL is still recovering from a
   dip of about -13 fC taken as the two currents start, so the line fitted
   from 0.8 ns after the pulse centre caught the recovery. A later line is
   not enough, because a step read at the pulse centre overstates charge
   that arrives later by its decay through R (about 30% for charge 1 ns
   late). The zero-error copy of the bench now has VCTRL held by a source
   at the idle copy's operating point and reads each compare's charge from
   the source's current. With the mended replica it reads +0.42 fC at slow,
   where the free copy's step read -4.2 fC.

Up pulse leads the down pulse
   At zero error QD rises 9.3 ps (fast) to 12 ps (slow) after QU. The DIV
   port crosses 2.7 ps after REF, because the bench drives it through
   200 ohm into the 10 fF wire and the sampler. With equal drives on REF
   and DIV the lead is still 3.9 ps (fast), and 2.5 um of dummy gate on the
   UP drivers' inputs cuts it by 2.8 ps, so most of that comes from the
   flip-flops' loads. QD reaches 6.5 um of driver gate through its
   transmission gate, and QU only 4 um. The rest follows the slower DIV
   edge. The lead is worth about Icp times 9 to 12 ps, +2.4 to +3.5 fC, and
   the edges of the skewed drivers take -0.2 fC (fast) to -2.2 fC (slow)
   back, so the held zero-error charge reads +0.42 fC at slow, +1.33 fC at
   typical and +2.52 fC at fast, and +0.10 fC at slow and cold and +2.60 fC
   at fast and hot (detector start bench). Dummy gate loads shortened the lead but
   slowed the UP drivers, and the charge moved by only 0.2 fC at fast. The
   slow driver edges move 5 to 14 fC through each transition, so every
   change of edge timing shifts the net charge by a corner-dependent
   amount. Fast, near-complementary edges crossing where both switches
   conduct, and flip-flop outputs with equal loads, are the next step. This
   is not mended.

Pulse charge read from the VCTRL step
   One R C pair fitted to a kick does not describe VCTRL over several
   cycles, because the replica's 30 kohm and 1.35 pF filter and the VMID
   buffer add slower paths. The detector start bench reads each pulse's
   charge from the step that it leaves on VCTRL between lines fitted 0.9 ns
   before and 0.8 to 1.6 ns after it, scaled by a known kick into an idle
   copy. Charge that arrives later is missed. At the slow corner the VCTRL
   moves of the three offsets hold a common part of about 8 mV over five
   compares (about 4 fC a compare) that the steps do not show.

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

Sampler decision point moves with the corner
   With 40 ps DIV edges the decision flips at -0.3 ps at typical, -3.1 ps at
   slow and cold and +6.7 ps at fast and hot (ff, 1.14 V, 125 C), and it
   moves by -0.22 to -0.30 ps for each ps of DIV edge time (sampler bench).
   The dummy loads on the DIV buffers track the comparator's own delay only
   in part. Hysteresis stays within the 0.25 ps sweep step. This is not
   mended.

Output buffer lost its swing
   Inverters at a fan-out of 1.5 to 2 have about unity gain at 7.5 GHz from a
   sub-rail input, and a strong back-to-back pair latched the weak signal. A
   large first stage drives a half-size second stage, and the back-to-back
   pair is weak.

Output buffer dead at slow, duty set by one width
   At slow the buffer did not switch (4.6% swing), and its duty moved about
   10% for 0.5 um of first-stage width. Self-biased inverters have no gain
   left at 7.5 GHz there (-1.4 dB at a fan-out of one), and each directly
   coupled stage amplified the small offset between its input level and
   its threshold. Two current-reuse stages now give the gain. A CMOS stage
   and a driver at one ratio and finger width follow, and the CMOS stage
   takes its input bias through 10 kohm from a sense inverter on the
   output, so the duty follows that inverter's threshold and not the edge
   rates. The back-to-back pair and the switched rails were removed,
   because the pair latched and the rails cost the stage its supply. The
   outbuf bench gives 92 to 113% swing and 49.5 to 51% duty at the three
   corners and the four crossings. The tank sees 14.6 fF a side at typical,
   1.8 fF more than before.

Zeros far from the reference on the divided clock's edge
   On the transistor divider chain with the loop's loads, DIV's 20 to 80%
   edge is 35.5, 49.4 and 27.0 ps at typical, slow and fast against the
   reference's 18 ps. The detector's DIV flip-flop and the sampler's DIV
   inverter both switch later on the slower edge, so both zeros sit 4.5 to
   15.8 ps before the reference (zeros bench), and a transistor loop in
   lock holds that offset at the pins. The settling run's behavioural
   divider has 30 ps edges, so it did not show. Alike edges into alike
   loads for DIV and REF (a stronger DIV driver, or a matched reference
   buffer) are the likely fix, and are not built yet.

Detector zero not given by the pulse widths
   The detector's DN drivers are skewed against UP on purpose, so equal
   pulse widths are not zero charge. The zeros bench fits a line to the
   held charge of each compare with VCTRL held at VMID instead.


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

Loss of lock during the first acquisition
   After the trims the fine code walks away from 64 on purpose, so the
   first 512-sample window was lopsided and raised loss of lock in every
   start (logic bench). A lopsided window is not a loss before the first
   lock, while a count miss or a rail still is.

Relock flag later than the relock
   Only the first window after a standby exit was 64 samples, so the lock
   pin rose about 2.5 us after the exit although the phase was back within
   0.3 us. The windows now stay at 64 samples until lock returns, and the
   pin rises as the 1 us exit mask ends.

Loss of lock while the gear slews
   With short windows after the exit, a 20 C drift left the fine code
   slewing 1.28 us after the exit, just past the mask, and a lopsided
   64-sample window raised loss of lock (logic bench, drift_band_error). A
   standby exit now counts as an acquisition, as a calibration does.

Rail rule three cycles short
   The rail rule counted on the samples delayed for the edge count, so it
   ran three cycles short after each pump start. It counts on the pump
   request itself.

Blocking locals in a flop process
   slang warned about blocking local variables in an always_ff with an
   asynchronous reset. A task with nonblocking assignments replaces them.

Icarus limits in the logic
   In Icarus 13 $countones on an expression gave 9 for a one-bit
   difference, enum names in port expressions became implicit wires, and a
   string parameter compare hit an internal assertion. The logic avoids all
   three.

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

Differential .ic across a line fed at its short
   At fast the transistor deck's operating point failed with "timestep too
   small", and the run went on without its logic. The bench preset the tank
   with 0.35 V across it, but the line's short now sits on VDD, so that
   .ic held about 65 mA in the line's DC path during the operating point.
   The tank is now preset level on both sides and started by the dco bench's
   current kick (4 mA for 60 ps). The run now completes at fast, but its
   operating point still needs gmin stepping and the deck costs 52 ms a
   step there against 43 ms at typical (loop bench, CI run of 403945a).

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
   the DCO from its preset. The run halts at 12 ns, places the reference
   with alter and resume, counts its own DCO from 12 ns to just before the
   first compare, and ends 0.5 ns after the tenth compare, all in one deck.
   Its operating point failed Newton and both gmin stepping passes before
   source stepping found it, which cost 150 to 330 s of CPU. With the gmin
   passes skipped, source stepping finds it in 18 to 84 s at the three
   corners (development runs).

Reference placed from the divider's short first period
   With the halt moved to 8 ns the slow corner's first compare read
   -1605 ps. The divider's first edge after its release came at 5.98 ns and
   the next only 2.38 ns later, because the first period after the reset is
   short, so the last edge before the halt was that first one and the
   reference was placed from a period that never repeats. The halt is back
   at 12 ns, and the bench fails a run with fewer than two divided edges
   before the halt or a first compare more than 100 ps from the wanted error.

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
   With the inner nodes preset, the tank amplitude still grew over the
   first 40 ns and the frequency fell by tens of MHz (CI run of 403945a,
   transistor deck, 24 to 1.6 MHz above target from 2 to 12 ns at typical
   and 55 to 20 MHz at fast). The cause is the co-simulation, not the core.
   d_cosim delivers the logic's first outputs only after its 100 ps delay,
   so the operating point and the first 140 ps saw every code line low and
   every bank unit on. The units that then turned off had their bottom
   plates at ground, and the weak pull-ups took tens of nanoseconds to lift
   them to VDD. Every logic output is now held at its running level through
   the operating point and the first 0.35 ns by a 1 S conductance to the
   rail, which then fades out. The core is held off and the divider in
   reset during the operating point, because with both running Newton,
   gmin and source stepping all failed at typical and fast, and the tank's
   kick now follows the core's enable. At fast the amplitude then settles
   in about 5 ns and the frequency within 0.3 MHz a nanosecond by 12 ns
   (development run of the transistor deck).

Coarse code read off a line through the sweep
   The start codes came from a straight line through coarse codes 8 to 56
   in steps of 8, and the fine steps were probed at coarse 32. The coarse
   bank is binary, so a code between the swept ones sits several MHz off
   that line, and the transistor cycles started about 8 MHz off target at
   fast even after the creep above was mended. The sweep now only picks
   the coarse code, and a second DCO deck probes fine codes 60, 63 and 64
   and Kv at that coarse code. The settling run's model goes through the
   probed frequency of the start code, so its remainder of up to half an
   LSB is seen by both runs.

Model anchored at the wrong VCTRL
   The DCO deck probed the start codes with VCTRL at 0.6 V, while the
   settling run's model took that frequency at the corner's VMID, which
   the bias puts at 0.566 V at slow and 0.628 V at fast. With Kv near
   0.4 GHz/V the model was 13 MHz fast at slow and 12 MHz slow at fast, so
   the settling run settled on a fine code and VCTRL that left the
   transistor DCO that far off target (start offsets of -13.7 and +14.5 MHz
   in the transistor cycles). The bias operating point now runs first and
   the DCO deck sweeps and probes with VCTRL at that VMID.

Slow corner rings in the settling run
   At slow the settling run does not settle. With the fine code held at 70,
   the error swings between about -12 and +29 ps with a period near 120 ns
   over the last 100 ns (mean 15.4 ps, standard deviation 10.9 ps), so
   loop.locked is 0 there. The cause was the pump's replica, which left the
   up and down currents 1.1% apart (see "Up and down currents apart at
   slow"). With the replica mended the same settling run at slow locks, with
   1.02 ps over the last 100 ns, a static offset of 0.95 ps and a limit
   cycle of 0.03 ps standard deviation, where the former pump reads 32.6 ps,
   14.4 ps and 15.0 ps (development runs of the settling run alone, slow,
   behavioural DCO fitted to the same DCO deck).

VCTRL dip at the start of the settling run
   In the settling run VCTRL falls by about 28 mV within 1.2 ns of the
   first compare although the divided edge is 50 ps late, and the error
   grows for three compares before it turns (slow). The cause is the deck's
   start. BIAS_EN comes from the logic, which d_cosim holds at 0 V until its
   first event, so the pump's enable is low for about 0.2 ns. IREF falls
   from 421 to 353 mV, VBP rises by 30 mV and DUM by 70 mV, and when the
   detector starts at 4.2 ns IREF is still 16 mV and VBP 32 mV off their
   operating points, and the first pulse pair removes about 20 fC from
   VCTRL. Every logic output, BIAS_EN among them, is now held at its
   running level from the operating point on (see "DCO still creeps after
   the preset start"). The pump's replica loop takes about 100 ns to
   recover from such a step, which the standby exit must allow for.

Operating point held at the settling run's values
   The transistor deck preset every node of bias, pump, detector and
   sampler to the settling run's last values. With the core off and the
   pump idle through the operating point those values are no DC solution,
   and source stepping took 99 s at slow. Only VCTRL, the bias lines VB
   and IBIAS_DIV and the oscillator's inner nodes are now preset, and the
   other loop nodes start from the pump-idle operating point, which they
   reach anyway in the 16 ns before the first compare. Source stepping
   then takes 45 s at slow and about 13 s at typical. The first divided
   edge now comes about 2 ns later than with every loop node preset
   (7.96 ns against 5.98 ns at slow), for a cause not found, so at slow and
   typical the edge before the 12 ns halt is the second one, at 11.96 ns,
   and the first compare falls at 19.9 ns in place of 16.3 ns. With the core running through the operating point too it took
   6 to 10 s at slow, but failed at typical, so the core stays off there
   (development runs of the deck's operating point alone).

VCTRL read at single time points
   VCTRL carries a ripple of about 6 mV either way at twice the DCO's
   frequency, coupled through the core's varactors (transistor deck, slow).
   The model's start VCTRL was read at one time point a reference period
   before the first compare, and the correction's sign from the values at
   the first and tenth compares, so each could be up to 6 mV off its mean.
   At slow the model started 5 mV below the transistors' mean VCTRL,
   about 1.9 MHz slow. Every VCTRL figure is now a mean over the reference
   period before its compare.

Model filter returned to VMID
   With the pump idle the transistor VCTRL rested 2 to 3 mV above the
   bias's VMID at slow (0.5686 V over the count window against 0.5662 V),
   while the model's loop resistor pulled its VCTRL back to VMID. By the
   first compare the model's DCO ran about 1 MHz slower than the
   transistors', so its error grew over the ten cycles (15.7 to 20.0 ps)
   where the transistors' fell (15.9 to 12.2 ps), and model agreement read
   21.7%. The model's filter now returns to the mean VCTRL of the count
   window, at which its DCO runs at the counted frequency. Replayed on the
   same slow transistor run (only the model re-run) the agreement reads
   12.3%.

Truncation tolerance of the transistor deck
   ngspice lowers its truncation tolerance trtol from 7 to 1 in any deck
   that holds XSPICE devices, so the transistor deck, with the logic in
   d_cosim, took 37652 time points at fast (8153 rejected) where the
   step limit alone asks about 20000, while the DCO decks, which hold no
   XSPICE device, ran at 7. The transistor deck now sets xtrtol to 7 as
   well. On the same fast deck this took 21999 time points and 37% less
   CPU, counted the DCO 1.0 MHz lower and read the ten errors 1 to 3 ps
   larger (development runs). At 3 the deck took 27050 points and read
   between the two. The settling run keeps 1: at 7 its errors moved by up
   to 3.8 ps (fast), and it fits its time without.

Loop bench CPU
   The loop bench took 20 to 28 CPU-minutes a corner in the CI run of
   675aeef, over the 25-minute limit at fast. Besides the operating point
   and the truncation tolerance above: the settling run now compares 70
   cycles in place of 90 (from its 50 ps start it enters the 10 ps band
   within 50 ns at every corner, the fine code's one step at fast is over
   by 200 ns, and its last 100 ns still judge the residual), the two
   integral runs step at
   50 ps in place of 25 ps (same settling times at slow, 79 s in place of
   121 s), the probe deck starts its first window at 9 ns in place of 14 ns
   (the DCO is then within 0.3 MHz of its settled frequency at slow and
   fast), and the coarse sweep, which only picks the coarse code, reads
   four codes in place of seven. In the CI run of feaf12d the loop bench
   took 26.0 to 29.5 CPU-minutes a corner all the same, because the
   machine ran slower that day: the dco bench, whose deck is unchanged,
   took 4.7 ms an iteration at typical and 26.2 to 30.7 minutes a corner,
   against 16.0 to 16.9 minutes in the CI run of 675aeef. With eight long
   runs at once the loop's transistor deck took 13.6 ms an iteration
   against about 9 ms with three (development runs), so the figures also
   follow how many benches share the machine.

Kv read before VCTRL settled behind the loop filter
   Once VCTRL was loaded by 8.1 kohm and 0.5 pF it settles in about 4.9 ns
   and the DCO follows with a further 2 ns of varactor gate lag. Read 2 ns
   after a step against the source's values, Kv came out 0.108 GHz/V in
   place of about 0.42 (loop bench, typical), and the settling run did not
   settle. Every probe window now reads its own mean VCTRL, every probe is
   referred to VMID along Kv, and the Kv windows wait 6 ns. The dco bench
   divides by the measured mean VCTRL of each window too.

Tank start lifts VCTRL in the transistor deck
   As the tank starts from its kick, the varactors lift VCTRL by about
   10 mV within 4 ns, and it was still 1.5 mV (typical) and 3.2 mV (slow)
   high at the first compare, so the cycles started 0.6 and 1.3 MHz fast.
   VCTRL is held through 1 mS at its settled value until 0.3 ns before the
   first compare. The same lift follows every restart of the core, so the
   model's relock cases must include it.

Settling run ended before the integral path moved
   One fine code takes about 600 ns at 8 kHz a sample, longer than the
   280 ns settling run, so the fine code never moved and the lock figures
   described a state that the loop leaves. The accumulator now starts at
   the dither point of a short behavioural run (60.99 at typical, 68.96 at
   slow, 59.02 at fast), and the fine code must rise and fall in the last
   200 ns. A single change was first accepted as dither, which passed a
   one-way walk at fast, and a 100 ns window missed the 190 ns limit cycle
   at slow.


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

Start-up windows read through the VCTRL lift
   The first corner fit took its start-up windows without referring them
   to VCTRL at VMID, from 1 ns after the swing settled, and the exponential
   absorbed the varactors' lift of VCTRL, so the fine steps read 15% high.
   Every window is now referred along Kv to VMID, the fit starts 5 ns after
   the swing settles, and the Kv pair has its own centre.

Jitter transfer too wide
   With a 5 ps reference tone the model bench read 10.4 MHz and 1.9 dB at
   typical. In lock the accumulator sits at a fine-code boundary, so the
   tone flips the samples in step with it and the fine code toggles a whole
   step at the tone rate. With Ki 0 the bandwidth is 5.8 MHz, and halving
   and quartering the fine step gave 8.8 and 6.4 MHz, while Ki alone
   changed nothing. A first-order sigma-delta modulator on the fine lines,
   fed by the accumulator's top 10 fraction bits, gave 6.60 MHz and 1.46 dB
   at typical and 6.86 MHz and 1.37 dB at fast, and halved the limit cycle
   (partial model bench runs). It is in the logic now. The loop bench's
   replay of the accumulator models the modulator, so every line code is
   still checked against the lines.

Steady state with dithered lines
   With the modulator the fine lines change on almost every clk125 edge,
   so a fine code that rises and falls no longer shows that the integral
   path has reached its steady state. The loop bench judges it on the
   replayed accumulator and prints the reversals and the line-code
   changes. A first test, one reversal within the last 200 ns, passed a
   fast-corner run that overshot once and was still slewing; the
   accumulator must now turn in each half of the window, as it does all
   through a steady state. The model bench judges its residual window
   the same way.

Detector state across standby
   The behavioural detector keeps its flip-flops running while its enable
   is low, where the transistor detector holds them in reset, so after a
   standby exit it began with the up flip-flop set and kicked the phase from
   172 to 50 ps in one cycle. The model bench feeds REF and DIV to it only
   while the pump is enabled.

Lock plot read a renamed column
   Since the loop bench replays the modulator it writes the line code of
   each compared cycle as line_code, and the lock plot still asked for
   fine_code, so `make loop` failed at its plot step after a good run.
   The plot reads line_code.

Model bench hid the model package
   A bench module named model.py in benches/ shadowed the model package, so
   the planner bench and its tests failed to import. The bench is
   model_bench.py.

1.7 Drawn capacitor bank
------------------------

Tap wiring eight to ten times its estimate
   The first drawing ran every tap lane up a 438 um block to ports on the
   north edge, beside the other taps' lanes, so each tap carried 41 to 50 fF
   against the schematic's 5 fF estimate and the taps coupled to each other
   (TP3 to TP6 6.6 fF). On the line alone the bank added about 69 fF a side
   of open-end load against its schematic (bank bench, typical), and mid
   code fell 246 MHz (DCO deck at typical). Each tap's ports now sit at the
   edge nearest its region, the P and N columns are 9.6 um apart, and the
   plates stand 1.9 um from the axis. The bank adds 56 fF a side, and
   tap-to-tap coupling is under 0.5 fF. Most of what is left is the length
   of the tap 8 column.

First unit of each fine group light
   The first wrap step was 11% under the others and the MSB to LSB ratio
   fell to 3.41 at typical, under the planner's 3.6. Neighbouring bottom
   plates on one side coupled by 0.17 fF, and a neighbour's plate sits at
   AC ground when its unit is in and follows its tap when out, so the end
   units of a region weighed differently. A VSS Metal5 shield in each fine
   group's plate gap, with stand-ins after each fine region, brings the
   first units within 4% and the ratio to 3.82 to 3.86 at every corner.

Fingers counted the kit's fringe once each
   Magic writes every finger as its own device, 519 against the
   schematic's 172, and the kit's model gives each device an outer fringe
   that the ng form shares among its fingers, so the per-finger netlist
   read 23.5 MHz lower at mid code and doubled the device count of every
   oscillator deck. The bank is signed off on its own netlist, in which
   layout/merge_fingers.py joins the fingers of each drawn device and keeps
   every extracted capacitance.

Solver fill-in from coupling capacitors
   The extracted bank's 2000 coupling capacitors raised the default
   solver's fill-in from 2810 to 9650 and a DCO deck's factor time from 8 to
   43 s over 7500 time points. The DCO decks and the transistor loop deck
   use KLU, which keeps the fill-in near the schematic's. The noise bench's
   .noise deck keeps the default solver, because KLU breaks .noise.

Layout fault never reaches the bank bench
   A fine unit wired to the wrong tap is a connection error, so signoff's
   extraction refuses the layout and no netlist of it exists for the bank
   bench. The planted fault is aimed at LVS.

1.8 Noise bench
---------------

Impulse sensitivity read at one phase
   The kicks were spaced by the nominal 7.5 GHz period plus an eighth. On
   the extracted bank the DCO runs at 7.32 GHz, so the spacing came to
   whole cycles, every kick hit the same phase, and the Fourier fit of the
   sensitivity made up an ISF 10^7 times too large (9.6e5 ps of jitter).
   The bench now probes the period before it kicks, fails when the kicks
   leave a gap wider than two spacings, and fails when the free-running
   phase noise at 1 MHz lies above the bound at which the period jitter
   would reach 1% of the period.

1.9 DCO range
-------------

Range 176 MHz low on the drawn bank
   With the drawn bank mid code read 7.324 GHz at typical, 7.239 at slow
   and 7.374 at fast, and the bottom of the range 6.913 GHz at typical
   (dco bench, CI run of 1838b61). The centring capacitor (about 41 fF a
   side) had been sized on the schematic bank, and the drawn bank's tap
   wiring adds about 50 fF a side of open-end load that the schematic
   lacked. On a 16 ns DCO deck at mid code cut from the dco bench's deck
   (typical), which read 7.325 GHz with the old capacitor, the open end
   moves about 3.9 MHz/fF, not the 5 MHz/fF assumed. A 1.95u square
   capacitor (about 6 fF) gave 7.461 GHz and the smallest legal one (1.14u
   square) 7.477 GHz, both more than 20 MHz low, and none at all 7.485
   GHz. The capacitor was removed. Mid code now reads 7.484 GHz at
   typical, 7.412 at slow and 7.522 at fast, and the range keeps at least
   200 MHz of margin on each side of 7.35 to 7.65 GHz at the three
   corners. Every crossing covers the band, with 91 MHz left at the
   bottom with ss and bcs passives and 92 MHz at the top with ff, 1.14 V,
   125 C and wcs passives (dco bench, development runs of 159f548).

1.10 Control voltage
--------------------

Replica low-pass on VCTRL
   The replica amplifier's 30 kohm and 1.35 pF low-pass hung from VCTRL to
   ground, a pole-zero pair at 3.1 and 3.9 MHz inside the loop bandwidth.
   With the pump idle at ICP 11 and the core's varactors on VCTRL, the pump
   bench's AC deck read \|Z(VCTRL)\| 7.10 kohm at -14.4 degrees at 5 MHz at
   typical, where the loop resistor, ripple capacitor and varactors give
   7.86 kohm at -10.1 degrees, and the magnitudes differed by up to 13.8,
   13.5 and 13.3% from 1 to 30 MHz at typical, slow and fast. The low-pass
   now hangs from a follower of VCTRL (VFB), and VCTRL sees only the
   follower's gates.

Low-pass on DUM followed the pump's state
   Taken from DUM, the low-pass moved with the pump's state, because DUM
   carries the whole current of a pulse while its dummy switch is open, and
   the dummy buffer has 20 uA tails. With up or down held on, the pump bench
   read 25.3% mismatch at typical. The follower drives the low-pass alone
   and does not see the pump.

Follower offset near the rails
   With one follower the pump bench read 0.86% (typical) and 1.92% (slow)
   of mismatch, where the former pump read 0.35 and 0.28%. Near a rail one
   input pair of the follower is off and the other's mirror output leaves
   saturation, so VFB sat 11 mV above VCTRL at 0.3 V and 25 mV below it at
   0.9 V (slow, operating point). The amplifier now compares VFB with a
   matched follower of the replica node (RFB), which carries the same
   offset, and the bench reads 0.33, 0.19 and 0.94% at typical, slow and
   fast (development runs of 1da7470).

Follower resistance lengthened the low-pass
   With 10 uA tails the follower's output resistance, about 10 kohm at
   slow, added to the low-pass resistor, and VBP settled 20 ns later after
   a 100 mV VCTRL step. Both followers now carry the dummy buffer's 20 uA
   tails, and the resistor is 22 kohm. VBP settles within 0.5 mV of a
   100 mV VCTRL step in 110, 152 and 79 ns at typical, slow and fast,
   against 114, 153 and 85 ns before, and within 1% of a cold enable in
   139, 174 and 98 ns, against 146, 183 and 98 ns (development deck of bias
   and pump at 1 ns steps on the circuits of 1da7470 and c381d15, not kept
   in the repository). The followers add 80 uA.

Return switch at 5% of the loop resistor
   The loop resistor's return switch was sized for 1% of R, but with both
   channels at VMID its pair read about 400 ohm at typical (pump bench AC
   deck), 5% of R, which the model's resistor leaves out. Five times wider,
   it still lifted \|Z(VCTRL)\| by 6.6% at 1 MHz at slow and -40 C, where
   both channels have least drive. It is now fifteen times wider, about 2%
   of R there, and the bench reads 0.6, 0.8 and 0.4% at 1 MHz at typical,
   slow and fast.

VMID and the pump's own loads moved Z(VCTRL)
   With the low-pass off VCTRL, \|Z(VCTRL)\| still differed from the network
   by 10.2, 10.0 and 9.7% at typical, slow and fast (development runs of
   dacfe80). VMID's output impedance rose to about 800 ohm near 10 MHz at
   typical, where the buffer's inductive output met its 9.6 pF decoupling,
   and lifted \|Z\| from 3 to 15 MHz. With VMID ideal the deck still read
   5.1, 5.8 and 3.4% at 30 MHz, because the switch drains, the buffer gates
   and the wire added 61 to 74 fF to VCTRL, 39 fF of it from the dummy
   buffer's input pairs and 24 fF from the follower's (typical). The VMID
   buffer now runs its first stage at 20 uA and its output at 240 uA, where
   it ran 10 and 120 uA, and the followers' input pairs are half the dummy
   buffer's. The bias bench reads VMID's output at 153, 218 and 102 ohm at
   5 MHz and at a peak of 447, 473 and 408 ohm, against 478, 646 and 312
   ohm and 881, 917 and 792 ohm before, and VMID starts in 0.18 us where it
   took 0.25 us at typical (development runs of 7750c0a and c381d15). VMID
   does not move by more than 0.6 mV, and the bias draws 0.16 mW more. A
   20 uA load step on VMID peaks at 6.3 mV and settles to 5% in 62 ns,
   against 12.0 mV and 134 ns before (typical, development deck, not kept).
   The pump bench then read 3.95, 4.45 and 3.49% (development runs of
   7750c0a), the largest at 15 MHz at typical, from VMID, and at 30 MHz at
   slow, from the pump's own loads. The dummy buffer's input pairs are now
   half their size too, and the bench reads 3.16, 3.70 and 2.88%, and 4.82%
   at slow and -40 C (development runs of 1da7470).

Follower noise and VMID's share
   The noise bench reads 0.796 ps of random jitter at typical, against
   0.802 ps before, with the pump's part at 0.734 against 0.750 ps and
   VMID's at 0.261 against 0.228 ps (development runs of 1da7470 and of
   c381d15's pump and bias). VMID's part rose with the followers and the
   wider return switch alone (0.258 ps, dacfe80, 0.837 ps in all), and the
   cause of that rise is not traced.

1.11 Detector and sampler zeros
-------------------------------

DIV's edge slower than the reference's
   On the transistor divider chain with the loop's loads, the sampler's zero
   sat -11.6, -15.8 and -4.5 ps from the reference edge at typical, slow and
   fast, and the detector's -10.7, -15.6 and -7.9 ps (zeros bench). The
   divide by 15's 5 um output stages drove the detector's flip-flop, the
   sampler, the logic's pin and 10 fF of wire, so DIV rose in 35.5, 49.4 and
   27.0 ps from 20 to 80%, against 18 ps for the reference. A kit
   flip-flop's clock input and the sampler's input inverter switch later on
   a slower edge, so DIV had to arrive early. In lock the integral path
   holds DIV at the sampler's zero, so at slow the static phase error was
   about twice the 8 ps that static_phase allows with mismatch.

   Matched inverter buffers (inv_2, then inv_4) on REF, DIV and DIVB in
   front of the detector and the sampler left the detector's zero at -10.39
   ps at typical and -14.82 ps at slow, because a buffer passes about 0.4 ps
   of delay difference for each ps of input-edge difference. With wider
   output devices in the divide by 15 as well, typical came to -6.30 ps
   (sampler) and -6.84 ps (detector) with a 30.9 ps edge, but at slow the
   heavier load on the ring stopped DIV from rising every period. Neither
   change was kept.

   Each branch now ends in a tapered pair of inverters (10 um, then 24/10
   um) behind the splitter and 5 um stages, whose sizes are unchanged, so
   the ring sees its old load. DIV rises in 14.1, 19.2 and 10.7 ps at
   typical, slow and fast, and DIVB falls within 1.7 ps of it. The DIV
   branch's first added stage has a 6 um NMOS against DIVB's 4 um, which
   took the skew from -8.3 to +1.6 ps at slow (short deck of the divider
   with the detector and the sampler on its outputs). The detector's zero
   is now within 0.7 ps of the reference edge at the three corners. The two
   added stages delay DIV by 45 to 82 ps, so the first divided edge after
   the reset release lands up to +291 ps from the reference edge at slow,
   9 ps inside the 300 ps limit, and up to +287 ps at slow and cold
   (divider bench, development runs of 4711ac4 and b59d9a9).

Sampler zero early at typical and slow
   With DIV's edge matched, the sampler's zero sat -3.18, -3.31 and +1.87
   ps from the reference edge at typical, slow and fast, -3.8, -2.7 and
   +1.4 ps from the detector's (zeros bench's short sweep, development runs of
   33f2f04). The inv_4 dummy loads that delay DIV and DIVB by about the
   comparator's decision time had been sized against the slow DIV edge. A
   0.4 um NMOS gate on CK delays the comparator's clock, which moved the
   zero about 1 ps later at slow. The sampler's zero now sits at -2.42,
   -2.57 and +2.60 ps, and a finer sweep placed the fast flip between
   +2.61 and +2.90 ps (development runs of 73b2ad6). The sampler's decision point still moves by about 5 ps
   from slow to fast against the detector's, so no trim leaves more than
   a few tenths of a ps to the 3 ps limit. A compensation that tracks the
   comparator's decision time over corners, in place of the inv_4 loads,
   would widen it.

Sign-off sweep placed from a short first period
   The zeros bench placed every compare a whole number of periods after
   the first divided rise, but the first period after the release is 2.7
   ps short at slow and 0.8 ps short at typical. The short sweep's points
   then sat 2.7 ps early at slow, its last point read +0.18 ps in place of
   +3 ps, and at typical its first point fell at -3.76 ps, so the flip's
   bracket straddled the limit. The compares are now placed from the second
   divided rise, and the points land within 0.2 ps of their plan.

1.12 Loop bench on the extracted bank
-------------------------------------

Settling run started off the transistor loop's zero
   With the extracted bank no corner locked (loop bench, CI run of
   1838b61). The settling run's accumulator started at the dither point of a
   behavioural loop whose sampler decides at the detector's zero, one or two
   fine codes from the transistor loop's own zero, and at 8 kHz a sample one
   code takes 0.5 to 1 us while the run lasted 280 ns. The settling run now
   starts where a zero run puts it. The zero run is the settling run's own
   deck, with the transistor detector, pump, sampler and bias, started from
   the middle of the chosen fine code with no start error and with Ki raised
   to the relock gear's gain. Its accumulator walks to the transistor loop's
   zero and swings about it, and the midpoint of its last two turns is
   taken. The 50 ps start step then still drives the integral path 0.23 to
   0.33 codes up over the first 170 to 230 ns, and it walks back at the
   normal gain, so the accumulator dithers only from 280 ns at fast, 350 ns
   at typical and 430 ns at slow. At 130 compared cycles slow read
   unlocked, with no turn between 322 and 426 ns, so the run compares 145
   cycles (development runs of c7e36aa at the three corners). With 145
   cycles every corner locks, with 7, 9 and 10 turns in the last 200 ns and
   a largest error of 4.71, 2.19 and 2.13 ps over the last 100 ns at
   typical, slow and fast (development runs of 2aabd26). The zero run and
   the longer run raise the loop bench's CPU by about 45%.

Relock gear ends at the far end of its swing
   A standby exit from held codes with the gear until its first reversal was
   tried first as the settling run's start (development runs of the
   settling run alone, 150 compared cycles). The gear ends on the first
   reversal after its 25 test cycles, which is the turning point of a
   geared swing, and the phase lags the accumulator by the loop's response
   (about 30 ns) and the sampler and logic delay (about 12 ns). The gear
   therefore ended 0.55 codes below the zero at typical (62.82 against
   about 63.37) and about 0.7 codes below it at fast, and the normal gain
   had not walked it back 330 ns later. In the product this leaves a relock
   whose phase is back within 10 ps but whose accumulator still walks for
   about 0.3 us at 8 kHz a sample, and for longer at a lower integral gain.
   Ending the gear at the midpoint of its last two turns, or halving it at
   each reversal, would end it near the zero. The logic is not changed in
   this revision.

Slow limit cycle at slow with bcs passives
   At the slow_passives_bcs crossing the settling run from the zero run's
   start holds a mean error of -1.64 ps over its last 100 ns, but its
   accumulator swings 0.1 code in a limit cycle of about 480 ns, with every
   sample pair of one sign for about 240 ns, so it turns at 218 and 450 ns
   only and the lock test reads 0 (development run of 2aabd26, Ki 66). The
   fine modulator's phase dither is too small there to mix the samples near
   the zero. The crossing is listed as open, together with the divided
   clock that still skips at the start of its transistor deck.

1.13 Loop dynamics
------------------

Transfer figures followed one trajectory of the limit cycle
   Commit c381d15 read bandwidth 6.57, 6.00 and 7.005 MHz and peaking 1.18,
   1.59 and 0.95 dB at typical, slow and fast in its own CI run, and 6.48,
   6.49 and 6.95 MHz and 1.20, 2.00 and 1.14 dB when rerun on another
   machine, so the verdict of the bandwidth row changed with the machine. A
   noiseless bang-bang loop follows one trajectory of its limit cycle, and a
   last-bit difference in the fit or the solver moves it and the tone gains
   with it. The model's reference now carries a seeded Gaussian phase of
   0.8 ps rms on every edge, the noise bench's closed-loop estimate at
   typical, so the sampler works at the gain of the loop's own jitter. Each
   transfer runs over seeds 1, 2 and 3, the figures are read from the mean
   of the seeds' complex responses, and each row takes the worse of the
   2 ps and 5 ps tones. With Kv moved by one part in a million the figures
   at typical moved by 0.015 MHz and 0.004 dB with 5 ps, and by 0.148 MHz
   and 0.021 dB with 2 ps (tests/test_model_perturbation.py at 1781b44).
   Moving the tones by one reference period draws the jitter afresh against
   the tone, and moved the 2 ps figures by 0.15 MHz and 0.11 dB and the
   5 ps figures by 0.08 MHz and 0.02 dB (development run of f5551d6). That
   is the scatter that three seeds leave, a tenth of the margin to either
   limit, but above the test's 0.1 MHz at 2 ps. Read over 1 us windows, the
   2 ps tones held Kv's perturbation to 0.009 MHz and 0.023 dB (one run of
   the test at 1781b44 with that window), but the tones started one period
   later still moved the 2 ps bandwidth by 0.103 MHz (development run of the
   test at a7d86fa with that window). The 2 ps tones at 4 and 6 MHz, which
   set the bandwidth, are now read over 2 us, and the test moved the 2 ps
   figures by 0.040 MHz and 0.021 dB under Kv's perturbation and by
   0.098 MHz and 0.051 dB under the later start (48ed8fe). The second is at
   the test's limit, because it is one draw of a scatter of about 0.1 MHz.

Peak read below the first tone
   The first seeded runs read tones from 1.5 MHz up and gave 0.35 dB of
   peaking at typical where the linear model gave 0.87 dB. The integral
   zero puts the transfer's peak near 1 MHz, below the lowest tone. Tones of
   half a period at 0.8 and 1.2 MHz then scattered by up to 3 dB between
   seeds, because a sine, a cosine and an offset fitted over less than a
   period are poorly conditioned. The tones are now 1, 4, 6 and 8 MHz, each
   read over at least one period.

Peaking of the mean of noisy gains
   The mean over seeds of each seed's largest gain reads high, because the
   largest of several noisy gains is picked. The bench averages the complex
   responses over the seeds first and reads bandwidth and peaking from that
   mean, and it prints each seed's spread beside them.

Bandwidth 1.3 times the proportional crossover
   The gain trim set Kv Icp R to 0.94 GHz, a crossover Kv Icp R / (2 pi N)
   of 5.0 MHz, and the -3 dB point came out at 6.0 to 7.0 MHz with 5 ps and
   7.8 to 10.6 MHz with 2 ps, because the bang-bang path's gain grows as the
   error shrinks. The trim now aims at dN (15 + 2 ICP) = 5900, which is
   Kv Icp R of 0.72 GHz and a crossover of 3.8 MHz, and ki_target resets to
   24 (3 kHz a sample, from 8 kHz), so that the integral zero sits lower and
   the peaking stays under 1 dB. The relock gear was raised from 8 to 16
   times Ki (GEAR_SHIFT 4), so that a 20 C drift is still taken up within
   the gear. The benches read these targets from the RTL package through
   model/trim_targets.py. Figures: section 3.1 of the datasheet.

Behavioural PFD set DN on a falling DIV
   After a standby exit at slow with 20 C of cooling and the first edge
   late (model bench, development run of a4ff177), the model's phase jumped
   by about 155 ps every 256 ns and VCTRL fell to -0.24 V, so relock_drift
   read nan. The DN flip-flop had been set on the
   falling DIV edge and pumped for a whole reference period. Each flip-flop's
   master and slave latches opened at the same threshold, so on a falling
   input both were half open and the cleared master recharged the slave. The
   first kick also turned the accumulator and ended the relock gear early.
   The masters now open 0.25 V below the slaves' threshold. The failing
   deck of the development run of a4ff177, rerun with the mended model,
   relocked in 1.02 us, and the drift runs read 0.85 to 1.04 us at slow
   (development run of 1781b44).

Tracking lock at the bench's compressed ramp
   The tracking case ramps 165 C in 200 us, which the integral path
   outran 5 times at 8 kHz a sample and only 2 times at 3 kHz. The fine code
   still tracks with 9 and 11 codes left at typical and slow, but
   tracking_lock_held reads 0 there and 1 at fast (model bench, development
   runs of 1781b44), because the windows turn lopsided under the ramp. The
   logic of c381d15 held lock on the same typical fit. A die drifts many orders of magnitude
   slower, and the case was not changed.

Slower recovery at 3 kHz a sample
   With Ki at 3 kHz a sample the integral path takes up a steady frequency
   error 2.7 times slower. After a 30 mV supply step in lock the error
   stays above 10 ps for 0.77, 1.82 and 4.18 us at typical, slow and fast
   (largest 12.7, 15.9 and 25.6 ps), against 0, 0.39 and 1.19 us before,
   and the lock pin rises 1.54, 2.31 and 1.80 us after a standby exit,
   against 1.29 us (model bench, development runs of 1781b44). Neither is a
   row of the specification. The pushing at fast comes from the amplitude
   slope (dco_am_fm), and the lock pin's mask is finding N7.

1.14 Merged revision
--------------------

Lock lost at the retargeted gains
   The zero-run start locked typical, slow and fast at 8 kHz a sample and
   ICP 11 (development runs of 2aabd26). With the integral target at 3 kHz
   a sample, ICP 7, the pump's followers and the matched divider edges
   together, the CI run of fa34395 locked fast only. At slow the settling
   run ended at the zero run's start (62.30 against 62.29 codes) but its
   accumulator turned only twice in the last 200 ns at Ki 27, because its
   swing about the zero is now slower than the window. At typical the
   settling run dithered, but the transistor cycles' first error lay
   11.9 ps above the settling offset where 20 ps was placed, since the
   transistor deck runs 2.15 MHz above its DCO deck, and VCTRL's period
   mean ended 0.52 mV below its held start, so the correction read the
   wrong sign. The model's first corrections are 1.5 to 1.75 times the
   transistors' at ICP 7, and model agreement fell to 59.3, 33.3 and 31.8%.
   The lock test was not changed. The rows stand open in signoff/pending
   with the next steps.

Divider started off its count in one of two runs at slow
   The zeros bench at slow stopped in the CI run of fa34395: in its sweep
   run the divided clock gave runts at 5.77 and 6.27 ns after the release
   and its first whole rise at 6.80 ns, 0.78 ns after the first rise of the
   probe run at the same corner, so the divide by 15 had started off its
   count and recovered. The same bench met the row at slow on its own
   branch (development run of 73b2ad6). The cause of the different start is
   not found. The row stands open in signoff/pending.
