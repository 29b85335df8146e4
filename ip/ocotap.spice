* ----------------------------------------------------------------------------
* ocotap.spice    Analog top of the ocotap clock IP
* ----------------------------------------------------------------------------
* The logic (ocotap_ctrl) is not part of this netlist. Its outputs arrive on
* the code, trim and enable ports, and it takes EARLY0, EARLY1 and DIV.
* The resonator line (line.spice) is drawn outside the block, so the deck
* must include it beside this file.

* ----------------------------------------------------------------------------
* Detector, pump, sampler and bias
* ----------------------------------------------------------------------------

.subckt ocotap_loop VDD VSS REF DIV DIVB CLK125 EARLY0 EARLY1
+ ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 PUMP_EN BIAS_EN VCTRL VB VVAR IBIAS_DIV
xbias     VDD VSS BIAS_EN IBIAS_DIV IREF VMID VB VVAR  bias
xpfd      VDD VSS REF DIV UP UPB DN DNB PUMP_EN  pfd
* The pump stays biased while the IP is enabled, because its replica loop
* needs about 100 ns to settle. PUMP_EN starts the detector alone, and with
* UP and DN low the pump's currents run in its dummy branch.
xpump     VDD VSS UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 BIAS_EN
+         charge_pump
xsampler  VDD VSS REF DIV DIVB CLK125 EARLY0 EARLY1  sampler
xdivload  VDD VSS DIV DIVB  ocotap_divload

* wire loads (estimates until drawn)
cw_vctrl  VCTRL  VSS  5f
cw_up     UP     VSS  2f
cw_dn     DN     VSS  2f
.ends ocotap_loop

* ----------------------------------------------------------------------------
* Divided-clock wires and balancing loads
* ----------------------------------------------------------------------------
* The sampler's zero follows the crossing of DIV and DIVB, and the
* detector's follows DIV alone, so DIVB carries the same load as DIV. DIV
* drives the detector's flip-flop, the sampler and the logic's div_clk pin,
* and DIVB drives the sampler and two dummy flip-flops held in reset in
* their place. The logic's pin sits outside this netlist and must be one
* kit flip-flop clock pin. DIVB is routed beside DIV, so the wires match.

.subckt ocotap_divload VDD VSS DIV DIVB
xdumpfd   DUQ1 DUQ1N DIVB VSS VSS VDD VSS  sg13g2_dfrbp_1
xdumlog   DUQ2 DUQ2N DIVB VSS VSS VDD VSS  sg13g2_dfrbp_1

* wire loads (estimates until drawn)
cw_div    DIV    VSS  10f
cw_divb   DIVB   VSS  10f
.ends ocotap_divload

* ----------------------------------------------------------------------------
* Oscillator, divider chain and output buffer
* ----------------------------------------------------------------------------

.subckt ocotap_osc VDD VSS CLKP CLKN DIV DIVB
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE_LSB0 FINE_LSB1 FINE_LSB2
+ FINE_MSB0 FINE_MSB1 FINE_MSB2 FINE_MSB3 FINE_MSB4 FINE_MSB5 FINE_MSB6 FINE_MSB7 FINE_MSB8 FINE_MSB9 FINE_MSB10 FINE_MSB11 FINE_MSB12 FINE_MSB13 FINE_MSB14 FINE_MSB15
+ FINE_MSB16 FINE_MSB17 FINE_MSB18 FINE_MSB19 FINE_MSB20 FINE_MSB21 FINE_MSB22 FINE_MSB23 FINE_MSB24 FINE_MSB25 FINE_MSB26 FINE_MSB27 FINE_MSB28 FINE_MSB29 FINE_MSB30
+ TAIL0 TAIL1 DCO_EN DIV_RST VCTRL VB VVAR IBIAS_DIV

* resonator, open end at tap 12, fine units at taps 3 and 6, coarse at tap 8,
* short on VDD because the core's pair draws its current through the line
xline     TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12
+         TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 VSS VDD  line
xcore     VDD VSS TP12 TN12 VCTRL VB VVAR DCO_EN TAIL0 TAIL1  dco_core
xbank     VDD VSS TP3 TN3 TP6 TN6 TP8 TN8
+         COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+         FINE_LSB0 FINE_LSB1 FINE_LSB2
+         FINE_MSB0 FINE_MSB1 FINE_MSB2 FINE_MSB3 FINE_MSB4 FINE_MSB5 FINE_MSB6 FINE_MSB7 FINE_MSB8 FINE_MSB9 FINE_MSB10 FINE_MSB11 FINE_MSB12 FINE_MSB13 FINE_MSB14 FINE_MSB15
+         FINE_MSB16 FINE_MSB17 FINE_MSB18 FINE_MSB19 FINE_MSB20 FINE_MSB21 FINE_MSB22 FINE_MSB23 FINE_MSB24 FINE_MSB25 FINE_MSB26 FINE_MSB27 FINE_MSB28 FINE_MSB29 FINE_MSB30  cap_bank

* divider chain
xdiv2     VDD VSS TP12 TN12 Q2P Q2N IBIAS_DIV DCO_EN  div2_cml
xconv     VDD VSS Q2P Q2N CK375 CK375B DCO_EN  cml2cmos
xdiv15    VDD VSS CK375 DIV_RST DIV DIVB  div15_tspc

* output
xout      VDD VSS TP12 TN12 CLKP CLKN DCO_EN  outbuf

* wire loads (estimates until drawn)
cw_ck375  CK375  VSS  3f
.ends ocotap_osc

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------

.subckt ocotap VDD VSS REF CLKP CLKN DIV DIVB CLK125 EARLY0 EARLY1
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE_LSB0 FINE_LSB1 FINE_LSB2
+ FINE_MSB0 FINE_MSB1 FINE_MSB2 FINE_MSB3 FINE_MSB4 FINE_MSB5 FINE_MSB6 FINE_MSB7 FINE_MSB8 FINE_MSB9 FINE_MSB10 FINE_MSB11 FINE_MSB12 FINE_MSB13 FINE_MSB14 FINE_MSB15
+ FINE_MSB16 FINE_MSB17 FINE_MSB18 FINE_MSB19 FINE_MSB20 FINE_MSB21 FINE_MSB22 FINE_MSB23 FINE_MSB24 FINE_MSB25 FINE_MSB26 FINE_MSB27 FINE_MSB28 FINE_MSB29 FINE_MSB30
+ ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 TAIL0 TAIL1
+ DCO_EN DIV_RST PUMP_EN BIAS_EN
xloop     VDD VSS REF DIV DIVB CLK125 EARLY0 EARLY1
+         ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 PUMP_EN BIAS_EN VCTRL VB VVAR IBIAS_DIV  ocotap_loop
xosc      VDD VSS CLKP CLKN DIV DIVB
+         COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+         FINE_LSB0 FINE_LSB1 FINE_LSB2
+         FINE_MSB0 FINE_MSB1 FINE_MSB2 FINE_MSB3 FINE_MSB4 FINE_MSB5 FINE_MSB6 FINE_MSB7 FINE_MSB8 FINE_MSB9 FINE_MSB10 FINE_MSB11 FINE_MSB12 FINE_MSB13 FINE_MSB14 FINE_MSB15
+         FINE_MSB16 FINE_MSB17 FINE_MSB18 FINE_MSB19 FINE_MSB20 FINE_MSB21 FINE_MSB22 FINE_MSB23 FINE_MSB24 FINE_MSB25 FINE_MSB26 FINE_MSB27 FINE_MSB28 FINE_MSB29 FINE_MSB30
+         TAIL0 TAIL1 DCO_EN DIV_RST VCTRL VB VVAR IBIAS_DIV  ocotap_osc
.ends ocotap
