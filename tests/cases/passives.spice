* ----------------------------------------------------------------------------
* passives.spice    Capacitors, MIMs and resistors, copied as they are
* ----------------------------------------------------------------------------
.subckt passives P N BP BN CODE VDD VSS
X1 P BP cap_cmim l=2.05u w=2.05u
X2 N BN cap_cmim l=2.05u w=2.05u
X3 BN CODE VDD rhigh l=17u w=0.5u b=0
Cw0 P VSS 1.0898e-16
Cw1 N VSS 3.35332e-15
Cw2 BP BN 5.974e-17
Rfloat0 net_5_8_3_1 0 1e15
.ends passives
