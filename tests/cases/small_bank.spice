* ----------------------------------------------------------------------------
* small_bank.spice    Three-tap bank with few units, parser test
* ----------------------------------------------------------------------------

.subckt cap_bank_unit P N BP BN G VSS
XCP  P   BP  cap_cmim  w=2.1u  l=2.1u
XCN  N   BN  cap_cmim  w=2.1u  l=2.1u
XMS  BP  G   BN  VSS  sg13_lv_nmos  w=3.5u  l=0.13u  ng=2
.ends cap_bank_unit

.subckt pair P N BP BN G VSS
XU0  P  N  BP  BN  G  VSS  cap_bank_unit
XU1  P  N  BP  BN  G  VSS  cap_bank_unit
.ends pair

.subckt one CODE VDD VSS P N
XU0  P  N  BP  BN  CODE  VSS  cap_bank_unit
.ends one

.subckt two P N CODE VDD VSS
XU   P  N  BP  BN  CODE  VSS  pair
.ends two

.subckt cap_bank VDD VSS TP2 TN2 TP5 TN5
+ TP9 TN9 COARSE0 COARSE1 FINE_LSB0 FINE_MSB0 FINE_MSB1 FINE_MSB2
XC0  TP9  TN9  COARSE0    VDD  VSS  two
XC1  TP9  TN9  COARSE1    VDD  VSS  two
XL0  FINE_LSB0  VDD  VSS  TP2  TN2  one
XM0  TP5  TN5  FINE_MSB0  VDD  VSS  two
XM1  TP5  TN5  FINE_MSB1  VDD  VSS  two
XM2  TP5  TN5  FINE_MSB2  VDD  VSS  two
CW2P TP2  VSS  5f
.ends cap_bank
