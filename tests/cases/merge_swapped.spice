* ----------------------------------------------------------------------------
* merge_swapped.spice    Two fingers with source and drain swapped
* ----------------------------------------------------------------------------
.subckt swapped A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.6p pd=4.2u as=0.3p ps=2.1u w=1.75u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=1.4u w=1.75u l=0.13u pre_layout=0
.ends swapped
