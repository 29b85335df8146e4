* ----------------------------------------------------------------------------
* coarse2_group.spice    Coarse group of two units cut from Magic's netlist
* ----------------------------------------------------------------------------
* Every device, MIM and wiring capacitance of the bank extraction that
* touches an xc1_ node, copied from build/extracted/cap_bank.spice (signoff
* extract, bank layout of commit 71c526f). The bank's whole extraction is
* 137 kB, too large for a test case.
.subckt coarse2_group VDD VSS TP6 TN6 TP8 TN8 COARSE1 COARSE2
X84 xc1_g COARSE1 VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X85 xc1_bn xc1_g VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X118 xc1_g COARSE1 VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X243 VDD xc1_g xc1_bp VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.5u pre_layout=0
X294 VSS xc1_g xc1_bp VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X363 xc1_bp xc1_g xc1_bn VSS sg13_lv_nmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=0.13u pre_layout=0
X367 TP8 xc1_bp cap_cmim l=2.05u w=2.05u
X475 TN8 xc1_bn cap_cmim l=2.05u w=2.05u
X537 xc1_bp xc1_g xc1_bn VSS sg13_lv_nmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=0.13u pre_layout=0
X567 xc1_bp xc1_g VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X630 VDD xc1_g xc1_bn VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.5u pre_layout=0
X635 TP8 xc1_bp cap_cmim l=2.05u w=2.05u
X638 xc1_bn xc1_g xc1_bp VSS sg13_lv_nmos ad=0.595p pd=4.18u as=0.3325p ps=2.13u w=1.75u l=0.13u pre_layout=0
X718 TN8 xc1_bn cap_cmim l=2.05u w=2.05u
X769 xc1_bp xc1_g VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X772 xc1_bn xc1_g xc1_bp VSS sg13_lv_nmos ad=0.595p pd=4.18u as=0.3325p ps=2.13u w=1.75u l=0.13u pre_layout=0
Cw22 COARSE1 xc1_bn 3.1755e-16
Cw23 COARSE1 xc1_bp 3.4129e-16
Cw24 COARSE1 xc1_g 3.5804e-16
Cw33 COARSE2 xc1_bn 1.836e-17
Cw34 COARSE2 xc1_bp 1.811e-17
Cw35 COARSE2 xc1_g 2.67e-18
Cw799 TN6 xc1_bn 1.414e-17
Cw907 TN8 xc1_bn 1.27723e-15
Cw908 TN8 xc1_bp 5.11e-17
Cw909 TN8 xc1_g 3.169e-17
Cw1010 TP6 xc1_bp 1.456e-17
Cw1117 TP8 xc1_bn 5.701e-17
Cw1118 TP8 xc1_bp 1.27804e-15
Cw1119 TP8 xc1_g 3.039e-17
Cw1170 VDD xc1_bn 4.0951e-16
Cw1171 VDD xc1_bp 3.7905e-16
Cw1172 VDD xc1_g 1.19669e-15
Cw1324 VSS xc1_bn 1.36836e-15
Cw1325 VSS xc1_bp 1.32104e-15
Cw1326 VSS xc1_g 2.1189e-15
Cw1709 xc0_bn xc1_bn 9.25e-17
Cw1710 xc0_bn xc1_g 2.047e-17
Cw1713 xc0_bp xc1_bp 1.0508e-16
Cw1714 xc0_bp xc1_g 2.539e-17
Cw1716 xc0_g xc1_g 1.41e-18
Cw1719 xc1_bn xc1_bp 1.35693e-15
Cw1720 xc1_bn xc1_g 4.7889e-16
Cw1721 xc1_bn xc2_bn 9.543e-17
Cw1722 xc1_bn xc2_g 2.368e-17
Cw1723 xc1_bp xc1_g 6.4004e-16
Cw1724 xc1_bp xc2_bp 1.0802e-16
Cw1725 xc1_bp xc2_g 2.939e-17
Cw1726 xc1_g xc2_g 1.41e-18
.ends coarse2_group
