* ----------------------------------------------------------------------------
* bias.spice    Beta-multiplier bias, VMID buffer and pump reference
* ----------------------------------------------------------------------------
* IREF is VMID across RREF, fifteen rppd units of the loop resistor's kind
* (w = 1u, l = 7.5u, about 2 kohm each), so the pump's Icp R is a resistor
* ratio times VMID. Nominal IREF is 20 uA.

.subckt bias VDD VSS EN IBIAS_DIV IREF VMID VB VVAR

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XEP   ENB   EN    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1   $ logic inverter
XEN   ENB   EN    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Beta multiplier, 20 uA a branch
* ----------------------------------------------------------------------------
XP1   NG    PG    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2        $ long l for mirror accuracy
XP2   PG    PG    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2
XN1   NG    NG    VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1        $ unit NMOS, 20 uA
XN2   PG    NG    NS    VSS   sg13_lv_nmos w=8u l=1u ng=4        $ K = 4
XRS   NS    VSS   VSS   rppd w=0.5u l=12u                        $ sets 20 uA at typical

* disable: PG high, NG low
XPD   PG    EN    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1
XND   NG    ENB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* start-up
* SU stays high until NG rises, and XS3 then pulls PG toward NG.
XS1   SU    ENB   VDD   VDD   sg13_lv_pmos w=0.5u l=8u ng=1      $ weak pull-up, about 1 uA
XS2   SU    NG    VSS   VSS   sg13_lv_nmos w=1u l=0.5u ng=1
XS4   SU    ENB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
XS3   PG    SU    NG    VSS   sg13_lv_nmos w=1u l=0.5u ng=1      $ kick current

* ----------------------------------------------------------------------------
* Outputs to the core and the divider
* ----------------------------------------------------------------------------
* VB carries 35 uA of the beta multiplier, which rises with temperature as
* the pair's gm per mA falls, and 15 uA of the VMID / RREF reference, which
* holds nearly still. The mix keeps the core's gm margin both at slow and
* 125 C and at slow and -40 C for the least current at typical.
XVB   VB    VB    VDD   VDD   sg13_lv_pmos w=4u l=0.5u ng=1      $ core mirrors this diode
XNVB  VB    NG    VSS   VSS   sg13_lv_nmos w=3.5u l=1u ng=1      $ 1.75 units, 35 uA
XNVR  VB    NR    VSS   VSS   sg13_lv_nmos w=1.5u l=1u ng=1      $ 15 uA from IREF
XPDV  IBIAS_DIV PG VDD  VDD   sg13_lv_pmos w=40u l=1u ng=10      $ 5 branches, 100 uA

* ----------------------------------------------------------------------------
* Varactor gate bias, VMID plus one NMOS threshold
* ----------------------------------------------------------------------------
* VVAR sits one diode drop above VMID, so the varactor's bias does not follow
* the supply. The diode's body is on VSS and its source at VMID, as the
* varactor's, so the offset follows the varactor's threshold over process.
* VMID sinks the diode's current. The cap holds VVAR to VMID against the
* varactors' charge, and makes VVAR follow VMID at once on a supply step.
* The current source keeps only about 0.2 V across it, so the offset still
* moves about 0.1 V per volt of supply.
XPVV  VVAR  PG    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2        $ 20 uA
XNVV  VVAR  VVAR  VMID  VSS   sg13_lv_nmos w=8u l=1u ng=2       $ 0.42 V at 20 uA, typical
XCVV  VVAR  VMID  cap_cmim w=26u l=26u                           $ 1 pF

* ----------------------------------------------------------------------------
* VMID divider and buffer
* ----------------------------------------------------------------------------
XPH   DT    ENB   VDD   VDD   sg13_lv_pmos w=2u l=0.13u ng=1     $ head and foot switches
XNF   DB    EN    VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1     $ same on-resistance as XPH
XRD1  DT    VDIV  VSS   rppd w=0.5u l=57u                        $ 30 kohm, 20 uA
XRD2  VDIV  DB    VSS   rppd w=0.5u l=57u
XCD   VDIV  VSS   cap_cmim w=10u l=10u                           $ 150 fF noise filter

* first stage, NMOS pair in weak inversion to work at 0.57 V input
XA1   A1    VMID  AT    VSS   sg13_lv_nmos w=8u l=1u ng=2
XA2   AO    VDIV  AT    VSS   sg13_lv_nmos w=8u l=1u ng=2
XA3   A1    A1    VDD   VDD   sg13_lv_pmos w=4u l=0.5u ng=2
XA4   AO    A1    VDD   VDD   sg13_lv_pmos w=4u l=0.5u ng=2
XAT   AT    NG    VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1        $ one unit, 20 uA tail
XAD   AO    EN    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1   $ output stage off when disabled

* class A output, 240 uA
* The loop resistor returns to VMID, so the first stage's tail and the output
* current are sized for VMID's output impedance. At 10 uA and 120 uA it rose
* to about 800 ohm near 10 MHz and moved Z(VCTRL) by 10%.
XA5   VMID  AO    VDD   VDD   sg13_lv_pmos w=96u l=0.5u ng=48    $ 24 times XA3, no systematic offset
XA6   VMID  NG    VSS   VSS   sg13_lv_nmos w=24u l=1u ng=12      $ 12 units

* Miller compensation with zero-nulling resistor
XRZ   AO    AZ    VSS   rppd w=1u l=7.5u                         $ about 2/gm of XA5, zero in the left half-plane
XCC   AZ    VMID  cap_cmim w=30u l=30u                           $ 1.35 pF
XCL   VMID  VSS   cap_cmim w=80u l=80u                           $ 9.6 pF decoupling

* ----------------------------------------------------------------------------
* Pump reference, VMID over RREF
* ----------------------------------------------------------------------------
XB1   B1    RX    BT    VSS   sg13_lv_nmos w=8u l=1u ng=2
XB2   BO    VMID  BT    VSS   sg13_lv_nmos w=8u l=1u ng=2
XB3   B1    B1    VDD   VDD   sg13_lv_pmos w=2u l=0.5u ng=1
XB4   BO    B1    VDD   VDD   sg13_lv_pmos w=2u l=0.5u ng=1
XBT   BT    NG    VSS   VSS   sg13_lv_nmos w=1u l=1u ng=1
XBD   BO    EN    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1   $ reference off when disabled
XCB   BO    RX    cap_cmim w=15u l=15u                           $ 340 fF Miller, splits the RX pole

XPR   RX    BO    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2        $ 20 uA into RREF
XPO   IREF  BO    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2        $ copy to the pump's NMOS diode
XPRV  NR    BO    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2        $ copy for VB
XNRD  NR    NR    VSS   VSS   sg13_lv_nmos w=2u l=1u ng=1        $ unit diode, 20 uA

* RREF, fifteen units in series
XR1   RX    R1    VSS   rppd w=1u l=7.5u
XR2   R1    R2    VSS   rppd w=1u l=7.5u
XR3   R2    R3    VSS   rppd w=1u l=7.5u
XR4   R3    R4    VSS   rppd w=1u l=7.5u
XR5   R4    R5    VSS   rppd w=1u l=7.5u
XR6   R5    R6    VSS   rppd w=1u l=7.5u
XR7   R6    R7    VSS   rppd w=1u l=7.5u
XR8   R7    R8    VSS   rppd w=1u l=7.5u
XR9   R8    R9    VSS   rppd w=1u l=7.5u
XR10  R9    R10   VSS   rppd w=1u l=7.5u
XR11  R10   R11   VSS   rppd w=1u l=7.5u
XR12  R11   R12   VSS   rppd w=1u l=7.5u
XR13  R12   R13   VSS   rppd w=1u l=7.5u
XR14  R13   R14   VSS   rppd w=1u l=7.5u
XR15  R14   VSS   VSS   rppd w=1u l=7.5u
.ends bias
