* ----------------------------------------------------------------------------
* pfd.spice    Phase-frequency detector on kit flip-flops
* ----------------------------------------------------------------------------
* The reset path is the flip-flops' own RESET_B to Q delay plus the NAND and
* AND, which gives the up/down overlap that removes the dead zone. No extra
* delay cells are added because the path alone already exceeds 0.4 ns.

.subckt pfd VDD VSS REF DIV UP UPB DN DNB EN

* ----------------------------------------------------------------------------
* Flip-flops and reset
* ----------------------------------------------------------------------------
XFU   QU    QUN   REF   VDD   RSTB  VDD  VSS  sg13g2_dfrbp_1
XFD   QD    QDN   DIV   VDD   RSTB  VDD  VSS  sg13g2_dfrbp_1
XRN   BOTH  QU    QD    VDD   VSS   sg13g2_nand2_1
XRA   RSTB  BOTH  EN    VDD   VSS   sg13g2_and2_1

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* The complement passes an always-on transmission gate in place of the first
* inverter, so both outputs of a pair see two stages of delay.
XUI1  QUB   QU    VDD   VSS   sg13g2_inv_1
XUI2  UP    QUB   VDD   VSS   sg13g2_inv_4
XUTN  QUT   VDD   QU    VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1   $ matches inv_1 delay
XUTP  QUT   VSS   QU    VDD   sg13_lv_pmos w=0.9u l=0.13u ng=1
XUI3  UPB   QUT   VDD   VSS   sg13g2_inv_4

XDI1  QDB   QD    VDD   VSS   sg13g2_inv_1
XDI2  DN    QDB   VDD   VSS   sg13g2_inv_4
XDTN  QDT   VDD   QD    VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1
XDTP  QDT   VSS   QD    VDD   sg13_lv_pmos w=0.9u l=0.13u ng=1
XDI3  DNB   QDT   VDD   VSS   sg13g2_inv_4
.ends pfd
