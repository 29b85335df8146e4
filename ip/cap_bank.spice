* ----------------------------------------------------------------------------
* cap_bank.spice    Switched cap_cmim units on three line taps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Unit
* ----------------------------------------------------------------------------
* One cap_cmim a side. 2.05u plates keep the largest fine step under 3 MHz
* at slow. The switch and the plate bias belong to the group.
.subckt cap_bank_unit P N BP BN
XCP  P  BP  cap_cmim  w=2.05u  l=2.05u
XCN  N  BN  cap_cmim  w=2.05u  l=2.05u
.ends cap_bank_unit

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
* Widened with the group, because each unit adds about 5 fF of switch gate
* to the inverter's output.
.subckt cap_bank_inv A Y VDD VSS
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u
.ends cap_bank_inv

.subckt cap_bank_inv8 A Y VDD VSS
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=2
.ends cap_bank_inv8

.subckt cap_bank_inv16 A Y VDD VSS
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=8u   l=0.13u  ng=4
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=4
.ends cap_bank_inv16

.subckt cap_bank_inv32 A Y VDD VSS
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8
.ends cap_bank_inv32

* ----------------------------------------------------------------------------
* Groups, one code line each
* ----------------------------------------------------------------------------
* A code line high removes the group's units. Every unit has 3.5u of
* switch in two fingers, merged into one device a group, for an on-state Q
* near 40 at typical. An NMOS pull-down on one plate, 0.3u a unit, brings
* the plates to ground when the group turns on. The switch then joins the
* other plate, so one pull-down is enough.

* Fine group of one unit. The off plates are held at VDD through rhigh to
* the code line, which is the complement of the switch gate. At about
* 50 kohm (17u) the off unit keeps a Q near 12 across its plate junction
* (about 5 kohm at 7.5 GHz), and a plate rises with a time constant near
* 0.5 ns. The resistors cannot also pull the plates down, because the
* switch conducts only once they have fallen, and that took over 1 ns.
.subckt cap_bank_fine P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=3.5u   l=0.13u  ng=2
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XRP   BP    CODE  VSS   rhigh  w=0.5u  l=17u
XRN   BN    CODE  VSS   rhigh  w=0.5u  l=17u
XU0   P  N  BP  BN  cap_bank_unit
.ends cap_bank_fine

* Coarse groups of 1 to 32 units. Their plates would draw up to 0.8 pC
* from the code line through resistors, so a PMOS pull-up a side, 0.15u/0.5u
* a unit, holds the off plates at VDD from the supply. The long channel
* keeps the off unit's Q near 5 to 6.

.subckt cap_bank_coarse1 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=3.5u   l=0.13u  ng=2
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.5u
XU0   P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse1

.subckt cap_bank_coarse2 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=7u     l=0.13u  ng=4
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=2
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.5u  ng=2
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=0.3u   l=0.5u  ng=2
XU0   P  N  BP  BN  cap_bank_unit
XU1   P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse2

.subckt cap_bank_coarse4 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=14u    l=0.13u  ng=8
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=4
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.5u  ng=4
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.5u  ng=4
XU0   P  N  BP  BN  cap_bank_unit
XU1   P  N  BP  BN  cap_bank_unit
XU2   P  N  BP  BN  cap_bank_unit
XU3   P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse4

.subckt cap_bank_coarse8 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv8
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=28u    l=0.13u  ng=16
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=8
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=1.2u   l=0.5u  ng=8
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=1.2u   l=0.5u  ng=8
XU0   P  N  BP  BN  cap_bank_unit
XU1   P  N  BP  BN  cap_bank_unit
XU2   P  N  BP  BN  cap_bank_unit
XU3   P  N  BP  BN  cap_bank_unit
XU4   P  N  BP  BN  cap_bank_unit
XU5   P  N  BP  BN  cap_bank_unit
XU6   P  N  BP  BN  cap_bank_unit
XU7   P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse8

.subckt cap_bank_coarse16 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv16
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=56u    l=0.13u  ng=32
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=16
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=2.4u   l=0.5u  ng=16
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=2.4u   l=0.5u  ng=16
XU0   P  N  BP  BN  cap_bank_unit
XU1   P  N  BP  BN  cap_bank_unit
XU2   P  N  BP  BN  cap_bank_unit
XU3   P  N  BP  BN  cap_bank_unit
XU4   P  N  BP  BN  cap_bank_unit
XU5   P  N  BP  BN  cap_bank_unit
XU6   P  N  BP  BN  cap_bank_unit
XU7   P  N  BP  BN  cap_bank_unit
XU8   P  N  BP  BN  cap_bank_unit
XU9   P  N  BP  BN  cap_bank_unit
XU10  P  N  BP  BN  cap_bank_unit
XU11  P  N  BP  BN  cap_bank_unit
XU12  P  N  BP  BN  cap_bank_unit
XU13  P  N  BP  BN  cap_bank_unit
XU14  P  N  BP  BN  cap_bank_unit
XU15  P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse16

.subckt cap_bank_coarse32 P N CODE VDD VSS
XINV  CODE  G     VDD   VSS  cap_bank_inv32
XMS   BP    G     BN    VSS  sg13_lv_nmos  w=112u   l=0.13u  ng=64
XMD   BP    G     VSS   VSS  sg13_lv_nmos  w=9.6u   l=0.13u  ng=32
XMUP  BP    G     VDD   VDD  sg13_lv_pmos  w=4.8u   l=0.5u  ng=32
XMUN  BN    G     VDD   VDD  sg13_lv_pmos  w=4.8u   l=0.5u  ng=32
XU0   P  N  BP  BN  cap_bank_unit
XU1   P  N  BP  BN  cap_bank_unit
XU2   P  N  BP  BN  cap_bank_unit
XU3   P  N  BP  BN  cap_bank_unit
XU4   P  N  BP  BN  cap_bank_unit
XU5   P  N  BP  BN  cap_bank_unit
XU6   P  N  BP  BN  cap_bank_unit
XU7   P  N  BP  BN  cap_bank_unit
XU8   P  N  BP  BN  cap_bank_unit
XU9   P  N  BP  BN  cap_bank_unit
XU10  P  N  BP  BN  cap_bank_unit
XU11  P  N  BP  BN  cap_bank_unit
XU12  P  N  BP  BN  cap_bank_unit
XU13  P  N  BP  BN  cap_bank_unit
XU14  P  N  BP  BN  cap_bank_unit
XU15  P  N  BP  BN  cap_bank_unit
XU16  P  N  BP  BN  cap_bank_unit
XU17  P  N  BP  BN  cap_bank_unit
XU18  P  N  BP  BN  cap_bank_unit
XU19  P  N  BP  BN  cap_bank_unit
XU20  P  N  BP  BN  cap_bank_unit
XU21  P  N  BP  BN  cap_bank_unit
XU22  P  N  BP  BN  cap_bank_unit
XU23  P  N  BP  BN  cap_bank_unit
XU24  P  N  BP  BN  cap_bank_unit
XU25  P  N  BP  BN  cap_bank_unit
XU26  P  N  BP  BN  cap_bank_unit
XU27  P  N  BP  BN  cap_bank_unit
XU28  P  N  BP  BN  cap_bank_unit
XU29  P  N  BP  BN  cap_bank_unit
XU30  P  N  BP  BN  cap_bank_unit
XU31  P  N  BP  BN  cap_bank_unit
.ends cap_bank_coarse32

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
.subckt cap_bank VDD VSS TP3 TN3 TP6 TN6 TP8 TN8
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE_LSB0 FINE_LSB1 FINE_LSB2
+ FINE_MSB0 FINE_MSB1 FINE_MSB2 FINE_MSB3 FINE_MSB4 FINE_MSB5 FINE_MSB6 FINE_MSB7
+ FINE_MSB8 FINE_MSB9 FINE_MSB10 FINE_MSB11 FINE_MSB12 FINE_MSB13 FINE_MSB14 FINE_MSB15
+ FINE_MSB16 FINE_MSB17 FINE_MSB18 FINE_MSB19 FINE_MSB20 FINE_MSB21 FINE_MSB22 FINE_MSB23
+ FINE_MSB24 FINE_MSB25 FINE_MSB26 FINE_MSB27 FINE_MSB28 FINE_MSB29 FINE_MSB30

* coarse, binary, 63 units on tap 8 (weight 0.49 of the open end), so one
* unit steps about 12 MHz near 7.5 GHz and the bands overlap many times over
XC0   TP8   TN8   COARSE0     VDD  VSS  cap_bank_coarse1
XC1   TP8   TN8   COARSE1     VDD  VSS  cap_bank_coarse2
XC2   TP8   TN8   COARSE2     VDD  VSS  cap_bank_coarse4
XC3   TP8   TN8   COARSE3     VDD  VSS  cap_bank_coarse8
XC4   TP8   TN8   COARSE4     VDD  VSS  cap_bank_coarse16
XC5   TP8   TN8   COARSE5     VDD  VSS  cap_bank_coarse32

* fine LSB, thermometer, 3 units on tap 3 (weight 0.074), 1.2 to 2.1 MHz
* a unit at typical and at most 2.3 MHz at slow, under the 3 MHz limit
XL0   TP3   TN3   FINE_LSB0   VDD  VSS  cap_bank_fine
XL1   TP3   TN3   FINE_LSB1   VDD  VSS  cap_bank_fine
XL2   TP3   TN3   FINE_LSB2   VDD  VSS  cap_bank_fine

* fine MSB, thermometer, 31 units on tap 6 (weight 0.287), 3.9 LSB each,
* the ratio that tap 6 over tap 3 gives on a line 42 degrees long
XM0   TP6   TN6   FINE_MSB0   VDD  VSS  cap_bank_fine
XM1   TP6   TN6   FINE_MSB1   VDD  VSS  cap_bank_fine
XM2   TP6   TN6   FINE_MSB2   VDD  VSS  cap_bank_fine
XM3   TP6   TN6   FINE_MSB3   VDD  VSS  cap_bank_fine
XM4   TP6   TN6   FINE_MSB4   VDD  VSS  cap_bank_fine
XM5   TP6   TN6   FINE_MSB5   VDD  VSS  cap_bank_fine
XM6   TP6   TN6   FINE_MSB6   VDD  VSS  cap_bank_fine
XM7   TP6   TN6   FINE_MSB7   VDD  VSS  cap_bank_fine
XM8   TP6   TN6   FINE_MSB8   VDD  VSS  cap_bank_fine
XM9   TP6   TN6   FINE_MSB9   VDD  VSS  cap_bank_fine
XM10  TP6   TN6   FINE_MSB10  VDD  VSS  cap_bank_fine
XM11  TP6   TN6   FINE_MSB11  VDD  VSS  cap_bank_fine
XM12  TP6   TN6   FINE_MSB12  VDD  VSS  cap_bank_fine
XM13  TP6   TN6   FINE_MSB13  VDD  VSS  cap_bank_fine
XM14  TP6   TN6   FINE_MSB14  VDD  VSS  cap_bank_fine
XM15  TP6   TN6   FINE_MSB15  VDD  VSS  cap_bank_fine
XM16  TP6   TN6   FINE_MSB16  VDD  VSS  cap_bank_fine
XM17  TP6   TN6   FINE_MSB17  VDD  VSS  cap_bank_fine
XM18  TP6   TN6   FINE_MSB18  VDD  VSS  cap_bank_fine
XM19  TP6   TN6   FINE_MSB19  VDD  VSS  cap_bank_fine
XM20  TP6   TN6   FINE_MSB20  VDD  VSS  cap_bank_fine
XM21  TP6   TN6   FINE_MSB21  VDD  VSS  cap_bank_fine
XM22  TP6   TN6   FINE_MSB22  VDD  VSS  cap_bank_fine
XM23  TP6   TN6   FINE_MSB23  VDD  VSS  cap_bank_fine
XM24  TP6   TN6   FINE_MSB24  VDD  VSS  cap_bank_fine
XM25  TP6   TN6   FINE_MSB25  VDD  VSS  cap_bank_fine
XM26  TP6   TN6   FINE_MSB26  VDD  VSS  cap_bank_fine
XM27  TP6   TN6   FINE_MSB27  VDD  VSS  cap_bank_fine
XM28  TP6   TN6   FINE_MSB28  VDD  VSS  cap_bank_fine
XM29  TP6   TN6   FINE_MSB29  VDD  VSS  cap_bank_fine
XM30  TP6   TN6   FINE_MSB30  VDD  VSS  cap_bank_fine

.ends cap_bank
