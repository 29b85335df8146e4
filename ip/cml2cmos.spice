* ----------------------------------------------------------------------------
* cml2cmos.spice    CML to CMOS converter at 3.75 GHz
* ----------------------------------------------------------------------------
* Inverters biased at their own threshold have almost no gain at 3.75 GHz at
* the slow corner (0.5 dB for a fan-out of one), so each side starts with two
* current-reuse stages. Their gates are AC-coupled and biased apart, the NMOS
* from its own output and the PMOS from a shared diode, which gives about
* 2.5 times a stage there. A loop from each output then holds the duty of
* the CMOS stages, which are copies at one ratio and finger width.

.subckt cml2cmos VDD VSS INP INN OUT OUTB EN

* ----------------------------------------------------------------------------
* PMOS bias
* ----------------------------------------------------------------------------

XMEP   ENB   EN    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMEN   ENB   EN    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* about 50 uA, so each current-reuse PMOS runs near 0.75 V of gate drive
XMFT   LO    EN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP   VBP   VBP   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XRBP   VBP   LO    VSS   rppd w=0.5u l=8u
XCBP   VBP   VDD   cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* P side, INP to OUTB
* ----------------------------------------------------------------------------

* first current-reuse stage, 19 and 39 fF against about 5 and 10 fF of gate
XCNAP  INP   GNAP  cap_cmim w=3.6u l=3.6u
XCPAP  INP   GPAP  cap_cmim w=5.1u l=5.1u
XRNAP  XAP   GNAP  VSS   rppd w=0.5u l=40u
XRPAP  VBP   GPAP  VSS   rppd w=0.5u l=40u
XMNAP  XAP   GNAP  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=3
XMPAP  XAP   GPAP  VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

* second current-reuse stage
XCNBP  XAP   GNBP  cap_cmim w=3.6u l=3.6u
XCPBP  XAP   GPBP  cap_cmim w=5.1u l=5.1u
XRNBP  XBP   GNBP  VSS   rppd w=0.5u l=40u
XRPBP  VBP   GPBP  VSS   rppd w=0.5u l=40u
XMNBP  XBP   GNBP  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=3
XMPBP  XBP   GPBP  VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

* 96 fF into the inverter chain
XCSP   XBP   AP    cap_cmim w=8u l=8u

* The input bias comes from two small inverters on OUTB, five inversions
* from AP, so the loop holds the output duty near their threshold over VDD.
* The second one's header and footer cut the loop resistor's current when
* off, and AP is then held low. 21 kohm keeps the loop settled within the first
* nanoseconds after enable.
XMQHP  QHP   ENB   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2
XMRPP  RP    OUTB  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRNP  RP    OUTB  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMQPP  SP    RP    QHP   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMQNP  SP    RP    QLP   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMQLP  QLP   EN    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XRFP   SP    AP    VSS   rppd w=0.5u l=40u
XMOP   AP    ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM1PP  BP    AP    VDD   VDD  sg13_lv_pmos w=8u    l=0.13u ng=4
XM1NP  BP    AP    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=4
XM2PP  CP    BP    VDD   VDD  sg13_lv_pmos w=8u    l=0.13u ng=4
XM2NP  CP    BP    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=4

* driver, about 30 fF of divider clock buffer and wire
XM3PP  OUTB  CP    VDD   VDD  sg13_lv_pmos w=12u   l=0.13u ng=6
XM3NP  OUTB  CP    VSS   VSS  sg13_lv_nmos w=6u    l=0.13u ng=6

* ----------------------------------------------------------------------------
* N side, INN to OUT
* ----------------------------------------------------------------------------

XCNAN  INN   GNAN  cap_cmim w=3.6u l=3.6u
XCPAN  INN   GPAN  cap_cmim w=5.1u l=5.1u
XRNAN  XAN   GNAN  VSS   rppd w=0.5u l=40u
XRPAN  VBP   GPAN  VSS   rppd w=0.5u l=40u
XMNAN  XAN   GNAN  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=3
XMPAN  XAN   GPAN  VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

XCNBN  XAN   GNBN  cap_cmim w=3.6u l=3.6u
XCPBN  XAN   GPBN  cap_cmim w=5.1u l=5.1u
XRNBN  XBN   GNBN  VSS   rppd w=0.5u l=40u
XRPBN  VBP   GPBN  VSS   rppd w=0.5u l=40u
XMNBN  XBN   GNBN  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=3
XMPBN  XBN   GPBN  VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=3

XCSN   XBN   AN    cap_cmim w=8u l=8u

XMQHN  QHN   ENB   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2
XMRPN  RN    OUT   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRNN  RN    OUT   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMQPN  SN    RN    QHN   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMQNN  SN    RN    QLN   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMQLN  QLN   EN    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XRFN   SN    AN    VSS   rppd w=0.5u l=40u
XMON   AN    ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

XM1PN  BN    AN    VDD   VDD  sg13_lv_pmos w=8u    l=0.13u ng=4
XM1NN  BN    AN    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=4
XM2PN  CN    BN    VDD   VDD  sg13_lv_pmos w=8u    l=0.13u ng=4
XM2NN  CN    BN    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=4

XM3PN  OUT   CN    VDD   VDD  sg13_lv_pmos w=12u   l=0.13u ng=6
XM3NN  OUT   CN    VSS   VSS  sg13_lv_nmos w=6u    l=0.13u ng=6

.ends cml2cmos
