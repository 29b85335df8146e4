* ----------------------------------------------------------------------------
* outbuf.spice    AC-coupled CML-to-CMOS output buffer, 7.5 GHz
* ----------------------------------------------------------------------------
* An inverter biased at its own threshold has no gain left at 7.5 GHz at the
* slow corner, because its devices sit near threshold there. Each side
* therefore starts with two current-reuse stages, whose NMOS and PMOS gates
* are AC-coupled and biased apart (NMOS from its own output, PMOS from a
* shared diode), so both run with about 0.2 V more gate drive. The last
* AC-coupled stage is self-biased and the driver is a copy of it at the same
* ratio and finger width, so the duty does not rest on a trimmed width.

.subckt outbuf VDD VSS INP INN CLKP CLKN EN

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

XME1  ENB  EN   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME2  ENB  EN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* diode near 80 uA, about 0.8 V of PMOS gate drive at slow
XMFT  LO   EN   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMBP  VBP  VBP  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XRBP  VBP  LO   VSS  rppd  w=0.5u  l=4u
XCBP  VBP  VDD  cap_cmim  w=5u  l=5u

* off, the bias is pulled to VDD so the current-reuse PMOS turn off
XMBO  VBP  EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u

* Switched rails of the self-biased stage, which would otherwise idle at
* its threshold when disabled. Shared by both sides and decoupled locally.
XMHI  HI   ENB  VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u  ng=10
XMLO  LOS  EN   VSS  VSS  sg13_lv_nmos  w=10u  l=0.13u  ng=5
XCHL  HI   LOS  cap_cmim  w=8u  l=8u

* ----------------------------------------------------------------------------
* P side, INP to CLKP
* ----------------------------------------------------------------------------

* first current-reuse stage, 19 and 39 fF against about 5 and 10 fF of gate,
* about 13 fF on each side of the tank
XCNAP  INP  GNAP  cap_cmim  w=3.6u  l=3.6u
XCPAP  INP  GPAP  cap_cmim  w=5.1u  l=5.1u
XRNAP  XAP  GNAP  VSS  rppd  w=0.5u  l=40u
XRPAP  VBP  GPAP  VSS  rppd  w=0.5u  l=40u
XMNAP  XAP  GNAP  VSS  VSS  sg13_lv_nmos  w=3u   l=0.13u  ng=3
XMPAP  XAP  GPAP  VDD  VDD  sg13_lv_pmos  w=6u   l=0.13u  ng=3

* second current-reuse stage
XCNBP  XAP  GNBP  cap_cmim  w=4.6u  l=4.6u
XCPBP  XAP  GPBP  cap_cmim  w=6.5u  l=6.5u
XRNBP  XBP  GNBP  VSS  rppd  w=0.5u  l=40u
XRPBP  VBP  GPBP  VSS  rppd  w=0.5u  l=40u
XMNBP  XBP  GNBP  VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5
XMPBP  XBP  GPBP  VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5

* self-biased stage, 120 fF coupling, 21 kohm feedback
XCSP   XBP  AP    cap_cmim  w=9u  l=9u
XRSP   BP   AP    VSS  rppd  w=0.5u  l=40u
XMSPP  BP   AP    HI   VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5
XMSNP  BP   AP    LOS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5

* parked low when disabled, so the driver does not idle at its threshold
XMOP   BP   ENB   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* driver, 20 fF load
XMDPP  CLKP BP    VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5
XMDNP  CLKP BP    VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5

* ----------------------------------------------------------------------------
* N side, INN to CLKN
* ----------------------------------------------------------------------------

XCNAN  INN  GNAN  cap_cmim  w=3.6u  l=3.6u
XCPAN  INN  GPAN  cap_cmim  w=5.1u  l=5.1u
XRNAN  XAN  GNAN  VSS  rppd  w=0.5u  l=40u
XRPAN  VBP  GPAN  VSS  rppd  w=0.5u  l=40u
XMNAN  XAN  GNAN  VSS  VSS  sg13_lv_nmos  w=3u   l=0.13u  ng=3
XMPAN  XAN  GPAN  VDD  VDD  sg13_lv_pmos  w=6u   l=0.13u  ng=3

XCNBN  XAN  GNBN  cap_cmim  w=4.6u  l=4.6u
XCPBN  XAN  GPBN  cap_cmim  w=6.5u  l=6.5u
XRNBN  XBN  GNBN  VSS  rppd  w=0.5u  l=40u
XRPBN  VBP  GPBN  VSS  rppd  w=0.5u  l=40u
XMNBN  XBN  GNBN  VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5
XMPBN  XBN  GPBN  VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5

XCSN   XBN  AN    cap_cmim  w=9u  l=9u
XRSN   BN   AN    VSS  rppd  w=0.5u  l=40u
XMSPN  BN   AN    HI   VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5
XMSNN  BN   AN    LOS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5

XMON   BN   ENB   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

XMDPN  CLKN BN    VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u  ng=5
XMDNN  CLKN BN    VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u  ng=5

.ends outbuf
