* ----------------------------------------------------------------------------
* bad_three_nodes.spice    MOS line with a node missing
* ----------------------------------------------------------------------------
.subckt three A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 A G VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
.ends three
