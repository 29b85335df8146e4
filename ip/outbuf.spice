* ----------------------------------------------------------------------------
* outbuf.spice    AC-coupled CML-to-CMOS output buffer, 7.5 GHz
* ----------------------------------------------------------------------------
* An inverter biased at its own threshold has no gain left at 7.5 GHz at the
* slow corner, because its devices sit near threshold there. Each side
* therefore starts with two current-reuse stages, whose NMOS and PMOS gates
* are AC-coupled and biased apart (NMOS from its own output, PMOS from a
* shared diode), so both run with about 0.2 V more gate drive. A CMOS stage
* and its driver follow. The CMOS stage takes its input bias from a small
* inverter on the output, so the loop holds the output duty near the
* inverter threshold over VDD instead of leaving it to the edge rates.

.subckt outbuf VDD VSS INP INN CLKP CLKN EN

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

XME1  ENB  EN   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME2  ENB  EN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* diode near 140 uA at slow, about 0.8 V of PMOS gate drive
XMFT  LO   EN   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMBP  VBP  VBP  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XRBP  VBP  LO   VSS  rppd  w=0.5u  l=4u
XCBP  VBP  VDD  cap_cmim  w=5u  l=5u

* off, the bias is pulled to VDD so the current-reuse PMOS turn off
XMBO  VBP  EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u

* ----------------------------------------------------------------------------
* P side, INP to CLKP
* ----------------------------------------------------------------------------

* First current-reuse stage. 13 and 25 fF against about 7 and 14 fF of gate
* put about 14.7 fF on each side of the tank at typical.
XCNAP  INP  GNAP  cap_cmim  w=2.9u  l=2.9u
XCPAP  INP  GPAP  cap_cmim  w=4.1u  l=4.1u
XRNAP  XAP  GNAP  VSS  rppd  w=0.5u  l=40u
XRPAP  VBP  GPAP  VSS  rppd  w=0.5u  l=40u
XMNAP  XAP  GNAP  VSS  VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=4
XMPAP  XAP  GPAP  VDD  VDD  sg13_lv_pmos  w=8u   l=0.13u  ng=4

* second current-reuse stage, coupling four times its gate
XCNBP  XAP  GNBP  cap_cmim  w=5.8u  l=5.8u
XCPBP  XAP  GPBP  cap_cmim  w=8.3u  l=8.3u
XRNBP  XBP  GNBP  VSS  rppd  w=0.5u  l=40u
XRPBP  VBP  GPBP  VSS  rppd  w=0.5u  l=40u
XMNBP  XBP  GNBP  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8
XMPBP  XBP  GPBP  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8

* CMOS stage, 190 fF coupling
XCSP   XBP  AP    cap_cmim  w=11.3u  l=11.3u
XMSPP  BP   AP    VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XMSNP  BP   AP    VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8

* driver, 20 fF load
XMDPP  CLKP BP    VDD  VDD  sg13_lv_pmos  w=14u  l=0.13u  ng=7
XMDNP  CLKP BP    VSS  VSS  sg13_lv_nmos  w=7u   l=0.13u  ng=7

* Duty loop. The sense inverter is the third inversion from AP, and 10 kohm
* against the coupling capacitor settles the loop within about 2 ns. Its
* header and footer are equal, so they shift its threshold little.
XMQHP  QHP  ENB   VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XMQPP  SP   CLKP  QHP  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMQNP  SP   CLKP  QLP  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMQLP  QLP  EN    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1
XRSP   SP   AP    VSS  rppd  w=0.5u  l=19u

* Off, AP is held low. CLKP then rests low and the sense inverter is cut
* off, so no current flows through the loop resistor.
XMOP   AP   ENB   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* N side, INN to CLKN
* ----------------------------------------------------------------------------

XCNAN  INN  GNAN  cap_cmim  w=2.9u  l=2.9u
XCPAN  INN  GPAN  cap_cmim  w=4.1u  l=4.1u
XRNAN  XAN  GNAN  VSS  rppd  w=0.5u  l=40u
XRPAN  VBP  GPAN  VSS  rppd  w=0.5u  l=40u
XMNAN  XAN  GNAN  VSS  VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=4
XMPAN  XAN  GPAN  VDD  VDD  sg13_lv_pmos  w=8u   l=0.13u  ng=4

XCNBN  XAN  GNBN  cap_cmim  w=5.8u  l=5.8u
XCPBN  XAN  GPBN  cap_cmim  w=8.3u  l=8.3u
XRNBN  XBN  GNBN  VSS  rppd  w=0.5u  l=40u
XRPBN  VBP  GPBN  VSS  rppd  w=0.5u  l=40u
XMNBN  XBN  GNBN  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8
XMPBN  XBN  GPBN  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8

XCSN   XBN  AN    cap_cmim  w=11.3u  l=11.3u
XMSPN  BN   AN    VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XMSNN  BN   AN    VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8

XMDPN  CLKN BN    VDD  VDD  sg13_lv_pmos  w=14u  l=0.13u  ng=7
XMDNN  CLKN BN    VSS  VSS  sg13_lv_nmos  w=7u   l=0.13u  ng=7

XMQHN  QHN  ENB   VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XMQPN  SN   CLKN  QHN  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMQNN  SN   CLKN  QLN  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMQLN  QLN  EN    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1
XRSN   SN   AN    VSS  rppd  w=0.5u  l=19u

XMON   AN   ENB   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

.ends outbuf
