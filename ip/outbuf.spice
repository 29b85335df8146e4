* ----------------------------------------------------------------------------
* outbuf.spice    AC-coupled CML-to-CMOS output buffer, 7.5 GHz
* ----------------------------------------------------------------------------

.subckt outbuf VDD VSS INP INN CLKP CLKN EN

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XME1  ENB  EN   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XME2  ENB  EN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* Switched rails of the input stage, shared by both sides because their
* currents are nearly complementary, and decoupled locally
XMHI  HI   ENB  VDD  VDD  sg13_lv_pmos  w=24u  l=0.13u  ng=8
XMLO  LO   EN   VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=4
XCHL  HI   LO   cap_cmim  w=10u  l=10u

* ----------------------------------------------------------------------------
* Self-biased input stage
* ----------------------------------------------------------------------------
* The 60 fF coupling capacitors put about 13 fF on each side of the tank.
* The 26 kohm feedback resistor biases each input at its inverter's own
* threshold, so duty does not follow the tank's common mode. The stage sees
* well under rail-to-rail swing, so it drives a load of half its size to
* keep some gain at 7.5 GHz.
XC1P  INP  AP   cap_cmim  w=6.3u  l=6.3u
XC1N  INN  AN   cap_cmim  w=6.3u  l=6.3u
XR1P  AP   BP   VSS  rppd  w=0.5u  l=50u
XR1N  AN   BN   VSS  rppd  w=0.5u  l=50u

* The PMOS width sets this stage's threshold against that of the chain
* below, and with it the duty, which moves about 10% for 0.5 um here.
XM1P  BP   AP   HI   VDD  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2
XM1N  BP   AP   LO   VSS  sg13_lv_nmos  w=3u  l=0.13u
XM2P  BN   AN   HI   VDD  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2
XM2N  BN   AN   LO   VSS  sg13_lv_nmos  w=3u  l=0.13u

* Off state. The sides are parked in opposite states, because equal states
* would have the back-to-back pair below fight the chain.
XMOP  BP   ENB  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XMON  BN   EN   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Inverter chain
* ----------------------------------------------------------------------------
XM3P  CP   BP   VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u
XM3N  CP   BP   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u
XM4P  CN   BN   VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u
XM4N  CN   BN   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u

XM5P  DP   CP   VDD  VDD  sg13_lv_pmos  w=6u  l=0.13u  ng=2
XM5N  DP   CP   VSS  VSS  sg13_lv_nmos  w=3u  l=0.13u
XM6P  DN   CN   VDD  VDD  sg13_lv_pmos  w=6u  l=0.13u  ng=2
XM6N  DN   CN   VSS  VSS  sg13_lv_nmos  w=3u  l=0.13u

* weak back-to-back pair holds the sides in antiphase, which trims their
* common duty error
XK1P  DN   DP   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XK1N  DN   DP   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XK2P  DP   DN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XK2N  DP   DN   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* output drivers, 20 fF a side
XM7P  CLKP  DP  VDD  VDD  sg13_lv_pmos  w=12u  l=0.13u  ng=4
XM7N  CLKP  DP  VSS  VSS  sg13_lv_nmos  w=6u   l=0.13u  ng=2
XM8P  CLKN  DN  VDD  VDD  sg13_lv_pmos  w=12u  l=0.13u  ng=4
XM8N  CLKN  DN  VSS  VSS  sg13_lv_nmos  w=6u   l=0.13u  ng=2
.ends outbuf
