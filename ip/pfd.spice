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
* The last stages are skewed so that each steering pair makes before it
* breaks. UP and UPB drive PMOS switches, so they fall fast and rise slowly,
* and DN and DNB drive NMOS switches, so they rise fast and fall slowly. With
* symmetric drivers both switches of a pair were off near mid-rail, and the
* current-source drains jumped and kicked charge into VCTRL and VBP.
XUI1  QUB   QU    VDD   VSS   sg13g2_inv_1
XUTN  QUT   VDD   QU    VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1   $ matches inv_1 delay
XUTP  QUT   VSS   QU    VDD   sg13_lv_pmos w=0.9u l=0.13u ng=1
XUPP  UP    QUB   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u ng=1   $ weak rise
XUPN  UP    QUB   VSS   VSS   sg13_lv_nmos w=3u   l=0.13u ng=2   $ strong fall
XUBP  UPB   QUT   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u ng=1
XUBN  UPB   QUT   VSS   VSS   sg13_lv_nmos w=3u   l=0.13u ng=2

XDI1  QDB   QD    VDD   VSS   sg13g2_inv_1
XDTN  QDT   VDD   QD    VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1
XDTP  QDT   VSS   QD    VDD   sg13_lv_pmos w=0.9u l=0.13u ng=1
XDNP  DN    QDB   VDD   VDD   sg13_lv_pmos w=6u   l=0.13u ng=4   $ strong rise
XDNN  DN    QDB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   $ weak fall
XDBP  DNB   QDT   VDD   VDD   sg13_lv_pmos w=6u   l=0.13u ng=4
XDBN  DNB   QDT   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd
