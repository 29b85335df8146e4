* ----------------------------------------------------------------------------
* merge_two_cells.spice    Same node names in two subcircuits
* ----------------------------------------------------------------------------
.subckt first A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
.ends first

.subckt second A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
+ m=1
.ends second
