* ----------------------------------------------------------------------------
* sampler.spice    Bang-bang sampler with 125 MHz retiming pair
* ----------------------------------------------------------------------------
* Uses kit standard cells, so every deck that holds it must include the
* sg13g2_stdcell netlist.

.subckt sampler VDD VSS REF DIV DIVB CLK125 EARLY0 EARLY1

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* REF, DIV and DIVB pass through the same two-inverter buffer, which also
* keeps the comparator's kickback off the divider. The comparator decides
* about 35 ps after CK crosses mid-supply (typical), so the DIV buffers carry a dummy
* inv_4 load each, which delays them by about as much and puts the decision
* flip at the REF edge. The delay is made of the same inverters as the
* aperture's own, so that the two track over corners.
XBR1  REFB   REF    VDD  VSS  sg13g2_inv_1
XBR2  CK     REFB   VDD  VSS  sg13g2_inv_4
XBP1  DIVN   DIV    VDD  VSS  sg13g2_inv_1
XBP2  INP    DIVN   VDD  VSS  sg13g2_inv_4
XBN1  DIVBN  DIVB   VDD  VSS  sg13g2_inv_1
XBN2  INN    DIVBN  VDD  VSS  sg13g2_inv_4

* aperture compensation loads
XDP   DUMP   DIVN   VDD  VSS  sg13g2_inv_4
XDN   DUMN   DIVBN  VDD  VSS  sg13g2_inv_4

* CK trim. With DIV's edge matched to the reference's, the zero sat 3.3 ps
* early at slow and 1.9 ps late at fast. This gate delays CK and moves the
* zero about 1 ps later at slow, which centres the corners.
XDC   VSS    CK     VSS  VSS  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------
* input pair, w l = 1.04 um2 for 5.4 mV sigma of threshold mismatch, at
* minimum length to keep the sampling aperture short
XM1   XP     INP    TAIL  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=4
XM2   XN     INN    TAIL  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=4

* tail
XM0   TAIL   CK     VSS   VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=4

* regenerative latch, small so that the outputs carry little charge
XM3   OUTN   OUTP   XP    VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1
XM4   OUTP   OUTN   XN    VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1
XM5   OUTN   OUTP   VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1
XM6   OUTP   OUTN   VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1

* precharge of the outputs only, XP and XN recover to VDD - Vt through
* the latch, which saves their discharge from the aperture
XM7   OUTN   CK     VDD   VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1
XM8   OUTP   CK     VDD   VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Equal inverters isolate the comparator from the latch, whose input load
* would otherwise depend on its state and favour the last decision.
* OUTN falls when DIV is above DIVB, which sets DECIDE high.
XO1   SET      OUTN     VDD  VSS  sg13g2_inv_1
XO2   CLEAR    OUTP     VDD  VSS  sg13g2_inv_1
XS1   DECIDEB  SET      DECIDE   VDD  VSS  sg13g2_nor2_1
XS2   DECIDE   CLEAR    DECIDEB  VDD  VSS  sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------
* The latch changes just after each REF rise, as does CLK125, so it is first
* taken on REF falling and only then split by the two CLK125 edges.
*
* Bit mapping, for the logic's CLK125 rising edge launched by REF rising
* edge r(n), CLK125 toggling on every REF rising edge:
*   EARLY1  decision at r(n-2), the edge that launched the previous CLK125 rise
*   EARLY0  decision at r(n-3), the edge that launched the CLK125 fall before it
* A bit is 1 when DIV was already high at the REF edge (DCO fast). Both bits
* settle one REF period or more before the logic's capturing edge.
XBR3  REFF     REF     VDD  VSS  sg13g2_inv_1
XRF   HELD     HELDB   REFF     DECIDE  VDD  VDD  VSS  sg13g2_dfrbp_1

XBC1  CLK125B  CLK125  VDD  VSS  sg13g2_inv_1
XR1   EARLY1   EARLY1B CLK125B  HELD    VDD  VDD  VSS  sg13g2_dfrbp_1
XR0   EARLY0   EARLY0B CLK125   HELD    VDD  VDD  VSS  sg13g2_dfrbp_1
.ends sampler
