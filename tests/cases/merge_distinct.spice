* ----------------------------------------------------------------------------
* merge_distinct.spice    Parallel fingers that must stay apart
* ----------------------------------------------------------------------------
.subckt distinct A B G H VSS VDD
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 A H B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X4 A G B VDD sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X6 A G B VSS sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
.ends distinct
