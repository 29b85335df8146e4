* ----------------------------------------------------------------------------
* dco_core.spice    NMOS cross-coupled core, tail trim and varactor
* ----------------------------------------------------------------------------
* The line's short is tied to VDD, so the tank sits at VDD and the pair's
* sources need only one threshold below it. A complementary stack needed
* about 1.38 V at 1 mA a side at ss, 1.14 V and -40 C.

.subckt dco_core VDD VSS OUTP OUTN VCTRL VB VVAR EN TAIL0 TAIL1

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
* The gates are AC-coupled and biased at PB, 0.7 VDD, so that a drain at its
* trough stays near the edge of triode. With the gates on the drains the
* pair went deep into triode at the peaks and its capacitance followed the
* amplitude. The pair's amplitude-to-frequency slope and the varactor's have
* opposite signs, and at PB = 0.7 VDD they leave about -0.1 GHz/V at
* typical. The width and the tail current give a small-signal gm margin of
* 2.7 at slow on a tank of about 2.9 mS, two thirds of which is the line's
* own loss.
XMN1  OUTP  GP    TAIL  VSS  sg13_lv_nmos  w=160u  l=0.13u  ng=80
XMN2  OUTN  GN    TAIL  VSS  sg13_lv_nmos  w=160u  l=0.13u  ng=80

* coupling, 3 pF, so that the gates keep most of the swing
XCCP  OUTN  GP          cap_cmim  w=45u  l=45u
XCCN  OUTP  GN          cap_cmim  w=45u  l=45u

* gate feeds, 52 kohm, under 1% of the tank's loss
XRBP  GP    PB    VSS   rppd  w=0.5u  l=100u
XRBN  GN    PB    VSS   rppd  w=0.5u  l=100u

* gate bias, 0.7 VDD at about 30 uA
XRPA  VDD   PB    VSS   rppd  w=0.5u  l=22u
XRPB  PB    VSS   VSS   rppd  w=0.5u  l=52u
XCPB  PB    VSS         cap_cmim  w=10u  l=10u

* ----------------------------------------------------------------------------
* Tail, NMOS units of 4u/0.5u at 50 uA
* ----------------------------------------------------------------------------
* base     68 units   3.4 mA
* TAIL0    12 units   0.6 mA
* TAIL1    24 units   1.2 mA
* Every segment has its own source switch, sized with its units, and the
* diode has a switch of the same density, so the ratio holds. The current
* follows VB, whose mix of beta-multiplier and VMID / RREF current keeps it
* within 0.7 to 1.1 of typical at the corners and at slow and -40 C.
XMT0  TAIL  NBIAS  S0  VSS  sg13_lv_nmos  w=272u  l=0.5u  ng=68
XMT1  TAIL  NBIAS  S1  VSS  sg13_lv_nmos  w=48u   l=0.5u  ng=12
XMT2  TAIL  NBIAS  S2  VSS  sg13_lv_nmos  w=96u   l=0.5u  ng=24
XMW0  S0    ON0    VSS  VSS  sg13_lv_nmos  w=68u   l=0.13u  ng=34
XMW1  S1    ON1    VSS  VSS  sg13_lv_nmos  w=12u   l=0.13u  ng=6
XMW2  S2    ON2    VSS  VSS  sg13_lv_nmos  w=24u   l=0.13u  ng=12

* reference, two VB units (100 uA) into a two-unit diode
* The diode's drain sits under a replica of the pair (gate on PB, pair
* density), so it sees the tail's own drain voltage. With PB below VDD the
* tail has about 0.25 V at slow, and a plain diode lost 15 to 20% of the
* current.
XMRP  RP     VB     VDD  VDD  sg13_lv_pmos  w=8u  l=0.5u  ng=2
XMRS  NBIAS  OFF0   RP   VDD  sg13_lv_pmos  w=2u  l=0.13u
XMRC  NBIAS  PB     RX   VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=4
XMRD  RX     NBIAS  SR   VSS  sg13_lv_nmos  w=8u  l=0.5u  ng=2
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
* VVAR comes from the bias, one NMOS threshold above VMID, where VCTRL
* rests, so the steepest C(V) falls near VCTRL = VMID at any supply. The
* varactor is sized for Kv near 0.32 GHz/V at the core's 1.07 V amplitude
* (typical).
* Four wide fingers load the tank less than fourteen narrow ones did.
XCG   VVAR  VSS        cap_cmim  w=6u  l=6u
XRGP  VVAR  GVP   VSS  rppd  w=0.5u  l=15u
XRGN  VVAR  GVN   VSS  rppd  w=0.5u  l=15u
XCVP  OUTP  GVP        cap_cmim  w=14u  l=14u
XCVN  OUTN  GVN        cap_cmim  w=14u  l=14u
XMVP  VCTRL GVP  VCTRL VSS  sg13_lv_nmos  w=20u  l=0.5u  ng=4  rfmode=1
XMVN  VCTRL GVN  VCTRL VSS  sg13_lv_nmos  w=20u  l=0.5u  ng=4  rfmode=1

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* No centring capacitor is placed. The drawn bank's wiring adds about 50 fF
* a side at the open end, more than the 41 fF that centred the schematic
* bank, and without any fixed capacitor mid code sits 15 MHz below 7.5 GHz
* at typical (the smallest cap_cmim, 1.14u square, leaves it 23 MHz below).
CWP   OUTP  VSS  5f
CWN   OUTN  VSS  5f

.ends dco_core
