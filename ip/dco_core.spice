* ----------------------------------------------------------------------------
* dco_core.spice    NMOS cross-coupled core, tail trim and varactor
* ----------------------------------------------------------------------------
* The line's short is tied to VDD, so the tank sits at VDD and the pair's
* sources need only one threshold below it. A complementary stack needed
* about 1.38 V at 1 mA a side at ss, 1.14 V and -40 C.

.subckt dco_core VDD VSS OUTP OUTN VCTRL VB EN TAIL0 TAIL1

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
* Sized for a small-signal gm margin near 3 on the 375 ohm differential
* tank at typical. The pair enters triode at the peaks, so its capacitance
* follows the amplitude and the frequency falls by about 0.6 GHz per volt
* of peak, which is why the amplitude is held near 0.9 V.
XMN1  OUTP  OUTN  TAIL  VSS  sg13_lv_nmos  w=128u  l=0.13u  ng=64
XMN2  OUTN  OUTP  TAIL  VSS  sg13_lv_nmos  w=128u  l=0.13u  ng=64

* ----------------------------------------------------------------------------
* Tail, NMOS units of 4u/0.5u at 50 uA
* ----------------------------------------------------------------------------
* base     60 units   3.0 mA
* TAIL0    12 units   0.6 mA
* TAIL1    24 units   1.2 mA
* Every segment has its own source switch, sized with its units, and the
* diode has a switch of the same density, so the ratio holds. The current
* follows VB, which falls to about 0.6 of typical at slow and -40 C.
XMT0  TAIL  NBIAS  S0  VSS  sg13_lv_nmos  w=240u  l=0.5u  ng=60
XMT1  TAIL  NBIAS  S1  VSS  sg13_lv_nmos  w=48u   l=0.5u  ng=12
XMT2  TAIL  NBIAS  S2  VSS  sg13_lv_nmos  w=96u   l=0.5u  ng=24
XMW0  S0    ON0    VSS  VSS  sg13_lv_nmos  w=60u   l=0.13u  ng=30
XMW1  S1    ON1    VSS  VSS  sg13_lv_nmos  w=12u   l=0.13u  ng=6
XMW2  S2    ON2    VSS  VSS  sg13_lv_nmos  w=24u   l=0.13u  ng=12

* reference, two VB units (100 uA) into a two-unit diode
XMRP  RP     VB     VDD  VDD  sg13_lv_pmos  w=8u  l=0.5u  ng=2
XMRS  NBIAS  OFF0   RP   VDD  sg13_lv_pmos  w=2u  l=0.13u
XMRD  NBIAS  NBIAS  SR   VSS  sg13_lv_nmos  w=8u  l=0.5u  ng=2
XMRW  SR     VDD    VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u
XMRO  NBIAS  OFF0   VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u

* ----------------------------------------------------------------------------
* Segment enables
* ----------------------------------------------------------------------------
XMI0P  OFF0  EN     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMI0N  OFF0  EN     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMA1P  OFF1  EN     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMB1P  OFF1  TAIL0  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA1N  OFF1  EN     MID1  VSS  sg13_lv_nmos  w=1u    l=0.13u
XMB1N  MID1  TAIL0  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u
XMA2P  OFF2  EN     VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMB2P  OFF2  TAIL1  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA2N  OFF2  EN     MID2  VSS  sg13_lv_nmos  w=1u    l=0.13u
XMB2N  MID2  TAIL1  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u
XMO0P  ON0   OFF0   VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XMO0N  ON0   OFF0   VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u
XMO1P  ON1   OFF1   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMO1N  ON1   OFF1   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMO2P  ON2   OFF2   VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u
XMO2N  ON2   OFF2   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u

* ----------------------------------------------------------------------------
* Proportional varactor
* ----------------------------------------------------------------------------
* Gate bias VG near 1.0 V puts the steepest C(V) at VCTRL = 0.6 V. The
* gate bias shifts with the amplitude and with VCTRL, because the varactor's
* charge does, and that charge returns through both feed resistors and the
* divider in common mode. Both are kept low so that it settles in about
* 1.7 ns. The divider draws about 110 uA. The feeds cost about 3% of the
* tank's conductance.
XRA   VDD   VG    VSS  rppd  w=0.5u  l=3.5u
XRB   VG    VSS   VSS  rppd  w=0.5u  l=17u
XCG   VG    VSS        cap_cmim  w=6u  l=6u
XRGP  VG    GVP   VSS  rppd  w=0.5u  l=5u
XRGN  VG    GVN   VSS  rppd  w=0.5u  l=5u
XCVP  OUTP  GVP        cap_cmim  w=11u  l=11u
XCVN  OUTN  GVN        cap_cmim  w=11u  l=11u
XMVP  VCTRL GVP  VCTRL VSS  sg13_lv_nmos  w=14u  l=0.5u  ng=14  rfmode=1
XMVN  VCTRL GVN  VCTRL VSS  sg13_lv_nmos  w=14u  l=0.5u  ng=14  rfmode=1

* ----------------------------------------------------------------------------
* Centring and wire load
* ----------------------------------------------------------------------------
* Fixed cap_cmim of about 83 fF, sized to pull mid code to 7.5 GHz at
* typical with the 2.05u bank (about 5 MHz/fF at the open end).
XCFP  OUTP  VSS        cap_cmim  w=7.4u  l=7.4u
XCFN  OUTN  VSS        cap_cmim  w=7.4u  l=7.4u
* wire estimate
CWP   OUTP  VSS  5f
CWN   OUTN  VSS  5f

.ends dco_core
