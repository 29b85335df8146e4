* ----------------------------------------------------------------------------
* cml2cmos.spice    CML to CMOS converter at 3.75 GHz
* ----------------------------------------------------------------------------
* Each side is AC-coupled into a chain of three inverters, so the duty cycle
* does not depend on the common mode of the divider. A weak cross-coupled
* pair after the first stage holds the two sides in opposite phase.

.subckt cml2cmos VDD VSS INP INN OUT OUTB EN

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------

* 54 fF series against about 25 fF of gate
XCCP   INP   AP    cap_cmim w=6u l=6u
XCCN   INN   AN    cap_cmim w=6u l=6u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* PMOS twice the NMOS puts the trip point near mid supply
XMP1P  BN    AP    VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=4
XMN1P  BN    AP    VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMP1N  BP    AN    VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=4
XMN1N  BP    AN    VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

* ----------------------------------------------------------------------------
* Duty loop
* ----------------------------------------------------------------------------

* The input bias is taken from the inverted rail-to-rail output, not from the
* first stage. The loop then holds the output duty at the trip point over VDD
* instead of letting the slow first-stage edges set it.
* 60 kohm against 80 fF leaves about 10 mV of ripple at the input
XRFP   OUTB  FP    VSS   rppd w=0.5u l=115u
XRFN   OUT   FN    VSS   rppd w=0.5u l=115u

* loop opened and inputs pulled high when disabled, so no stage idles
* at its trip point
XMSP   FP    EN    AP    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMSN   FN    EN    AN    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMUP   AP    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMUN   AN    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Phase keeper
* ----------------------------------------------------------------------------

* an eighth of the first stage, enough to hold opposite phase
XMKPP  BN    BP    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMKNP  BN    BP    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMKPN  BP    BN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMKNN  BP    BN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------

* second stage small, so the slow first stage sees little load
XMP2P  CP    BN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMN2P  CP    BN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMP2N  CN    BP    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMN2N  CN    BP    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* drivers, three inversions, so OUT follows INP
XMP3P  OUTB  CP    VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=3
XMN3P  OUTB  CP    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XMP3N  OUT   CN    VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=3
XMN3N  OUT   CN    VSS   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

.ends cml2cmos
