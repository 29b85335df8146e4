* ----------------------------------------------------------------------------
* bad_missing_w.spice    MOS line without a width
* ----------------------------------------------------------------------------
.subckt narrow A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u l=0.13u pre_layout=0
.ends narrow
