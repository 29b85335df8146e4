.. ----------------------------------------------------------------------------
.. datasheet.rst    ocotap clock IP datasheet, first transistor revision
.. ----------------------------------------------------------------------------

1 Design
========

ocotap multiplies a 250 MHz reference by 30 to a differential 7.5 GHz clock on
SG13G2 at 1.2 V. The proportional path is a PFD of kit flip-flops driving a
current-steering charge pump into an 8 kohm rppd, whose voltage (VCTRL) tunes
a MOS varactor at the open end of the resonator. The integral path is a
StrongARM bang-bang sampler whose two samples per 125 MHz cycle drive a 21-bit
accumulator in the logic, and the top 7 bits of the accumulator switch fine
capacitor units.

The resonator is a shorted line with a 16 GHz bare quarter wave (35 ohm per
conductor, Q 10 at 7.5 GHz), loaded at its open end to about 42 degrees at
7.5 GHz. One cap_cmim unit (2.1 x 2.1 um a side, 4.9 fF switched a side at
typical) is placed at three taps. Its weight follows the square of the
standing-wave voltage, so the same unit gives a coarse step at tap 10, a fine
MSB step at tap 4 and a fine LSB step at tap 2. The taps are set by the tap
planner (model/planner.py), which solves the loaded line exactly.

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
     - 250 MHz divided clock and its complement
   * - CLK125
     - in
     - logic clock for the sampler's retiming pair
   * - EARLY0, EARLY1
     - out
     - bang-bang samples, 1 when the divided edge is early
   * - COARSE[5:0]
     - in
     - coarse code, binary by unit count, at tap 10
   * - FINE_LSB[2:0], FINE_MSB[30:0]
     - in
     - fine code, thermometer, at taps 2 and 4
   * - ICP[3:0]
     - in
     - pump current, 150 uA + 20 uA x code
   * - FORCE[1:0]
     - in
     - VCTRL force for the gain trim (0x normal, 10 VMID - 0.15 V, 11 VMID + 0.15 V)
   * - TAIL[1:0]
     - in
     - core tail trim
   * - DCO_EN, DIV_RST, PUMP_EN, BIAS_EN
     - in
     - block controls from the logic

The logic (rtl/ocotap_ctrl.sv) has the ports of the plan. The pump's force
bus is named vctrl_force there, because force is a reserved word.

3 Performance
=============

The figures below are schematic simulations from the ``signoff run`` of
commit 8d8c222. The README gives the whole table with each figure's run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Frequency range (GHz)
     - 6.928 to 8.057
     - 6.833 to 8.083
     - 7.000 to 7.975
   * - Fine step (MHz)
     - 0.596 to 0.800
     - 0.704 to 0.948
     - 0.381 to 0.655
   * - Kv (GHz/V)
     - 0.328
     - 0.319
     - 0.322
   * - Loop locked, settling run
     - yes, 4.64 ps
     - not run (divider)
     - yes, 2.03 ps
   * - Analog supply power (mW)
     - 9.62
     -
     - 11.67

4 Limits of this revision
=========================

No block is drawn, so every figure is from schematics with estimated wire
loads. The sequencer, the calibrations, lock detection, the registers and
standby are not built, and the loop starts from preset codes. The divide by
15 and the output buffer fail at the slow corner, and the least fine step
misses 0.5 MHz at the fast corner. Random jitter, the reference spur and the
static phase error are not yet estimated. signoff/pending lists every open
item with its reason.
