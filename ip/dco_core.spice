* ----------------------------------------------------------------------------
* dco_core.spice    Complementary LC core, tail trim and varactor
* ----------------------------------------------------------------------------

.subckt dco_core VDD VSS OUTP OUTN VCTRL VB EN TAIL0 TAIL1

* ----------------------------------------------------------------------------
* Cross-coupled pairs
* ----------------------------------------------------------------------------
* Sized for start-up gm on the 0.5 kohm differential tank at about 0.9 mA a
* side while the stack leaves the tail about 0.24 V at typical. Wider pairs
* cost frequency fast, because their capacitance sits at the open end (64u
* and 96u pulled mid code down by about 0.4 GHz).
XMN1  OUTP  OUTN  VSS   VSS   sg13_lv_nmos  w=48u  l=0.13u  ng=24
XMN2  OUTN  OUTP  VSS   VSS   sg13_lv_nmos  w=48u  l=0.13u  ng=24
* PMOS bulk on the tail node to drop the body effect (own n-well)
XMP1  OUTP  OUTN  TAIL  TAIL  sg13_lv_pmos  w=72u  l=0.13u  ng=36
XMP2  OUTN  OUTP  TAIL  TAIL  sg13_lv_pmos  w=72u  l=0.13u  ng=36

* ----------------------------------------------------------------------------
* Tail, mirrored from VB in 50 uA units (w=4u l=0.5u)
* ----------------------------------------------------------------------------
* base     36 units   1.8 mA
* TAIL0     9 units   0.45 mA
* TAIL1    18 units   0.9 mA
* The mirror runs about 20% under its ratio because the tail sits near
* triode, so base plus TAIL0 (2.25 mA by ratio) gives about 1.8 mA.
XMT0  TAIL  GATE0  VDD  VDD  sg13_lv_pmos  w=144u  l=0.5u  ng=36
XMT1  TAIL  GATE1  VDD  VDD  sg13_lv_pmos  w=36u  l=0.5u  ng=9
XMT2  TAIL  GATE2  VDD  VDD  sg13_lv_pmos  w=72u  l=0.5u  ng=18

* segment enables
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
XMO0P  ON0   OFF0   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMO0N  ON0   OFF0   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMO1P  ON1   OFF1   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMO1N  ON1   OFF1   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMO2P  ON2   OFF2   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMO2N  ON2   OFF2   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* segment gates, passed VB when on and pulled to VDD when off
XMS0N  GATE0  ON0   VB     VSS  sg13_lv_nmos  w=1u  l=0.13u
XMS0P  GATE0  OFF0  VB     VDD  sg13_lv_pmos  w=1u  l=0.13u
XMU0   GATE0  ON0   VDD    VDD  sg13_lv_pmos  w=1u  l=0.13u
XMS1N  GATE1  ON1   VB     VSS  sg13_lv_nmos  w=1u  l=0.13u
XMS1P  GATE1  OFF1  VB     VDD  sg13_lv_pmos  w=1u  l=0.13u
XMU1   GATE1  ON1   VDD    VDD  sg13_lv_pmos  w=1u  l=0.13u
XMS2N  GATE2  ON2   VB     VSS  sg13_lv_nmos  w=1u  l=0.13u
XMS2P  GATE2  OFF2  VB     VDD  sg13_lv_pmos  w=1u  l=0.13u
XMU2   GATE2  ON2   VDD    VDD  sg13_lv_pmos  w=1u  l=0.13u

* ----------------------------------------------------------------------------
* Proportional varactor
* ----------------------------------------------------------------------------
* Gate bias VG near 1.0 V puts the steepest C(V) at VCTRL = 0.6 V. The
* divider draws about 25 uA.
XRA   VDD   VG    VSS  rppd  w=0.5u  l=15u
XRB   VG    VSS   VSS  rppd  w=0.5u  l=75u
XCG   VG    VSS        cap_cmim  w=6u  l=6u

* Feed resistors are kept short so that the rectified gate bias settles
* in about 2 ns after a start or a code change, at a loss Q near 60.
XRGP  VG    GVP   VSS  rppd  w=0.5u  l=12u
XRGN  VG    GVN   VSS  rppd  w=0.5u  l=12u
XCVP  OUTP  GVP        cap_cmim  w=11u  l=11u
XCVN  OUTN  GVN        cap_cmim  w=11u  l=11u
XMVP  VCTRL GVP  VCTRL VSS  sg13_lv_nmos  w=14u  l=0.5u  ng=14  rfmode=1
XMVN  VCTRL GVN  VCTRL VSS  sg13_lv_nmos  w=14u  l=0.5u  ng=14  rfmode=1

* ----------------------------------------------------------------------------
* Centring and wire load
* ----------------------------------------------------------------------------
* Fixed cap_cmim that pulls mid code down to 7.5 GHz at typical (about 30 fF
* a side at the open end, 4.5 MHz/fF)
XCFP  OUTP  VSS        cap_cmim  w=4.5u  l=4.5u
XCFN  OUTN  VSS        cap_cmim  w=4.5u  l=4.5u
* wire estimate
CWP   OUTP  VSS  5f
CWN   OUTN  VSS  5f

.ends dco_core
