* ----------------------------------------------------------------------------
* div15_tspc.spice    TSPC divide by 15 with retimed reset
* ----------------------------------------------------------------------------
* Eight TSPC flops form a twisted ring of odd length (15 states). Every
* flop runs on the 3.75 GHz clock, so DIV leaves a flop on a clock edge and
* needs no further retiming. The bare ring also has a 3-state, a 5-state
* and three more 15-state cycles, which a supply hit or a runt clock could
* leave it in. The fifth flop's input gate breaks them, so the ring corrects
* itself without a reset. A cascade of divide by 3 and divide by
* 5 was not used because the second counter loses its clock while the first
* is held in reset, and its dynamic nodes cannot hold a reset state.
*
* The reset is retimed on the falling clock edge and holds the ring two
* clocks along its count, so that the first divided edge after the logic's
* release lands on the next rising reference edge.

.subckt div15_tspc VDD VSS CK RST DIV DIVB

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

* two stages, about 150 fF of flop clock gates. At slow a 24 um second
* stage gave edges near 70 ps, too slow for the flops at 4.5 GHz. The
* first stage also clocks the reset's retiming flop, and at 12 um it then
* slowed CKI enough that the ring missed counts at slow and 4.5 GHz.
XMCK1P   CKB    CK     VDD    VDD  sg13_lv_pmos w=16u  l=0.13u ng=8
XMCK1N   CKB    CK     VSS    VSS  sg13_lv_nmos w=8u   l=0.13u ng=4
XMCK2P   CKI    CKB    VDD    VDD  sg13_lv_pmos w=36u  l=0.13u ng=18
XMCK2N   CKI    CKB    VSS    VSS  sg13_lv_nmos w=18u  l=0.13u ng=9

* ----------------------------------------------------------------------------
* Reset retiming
* ----------------------------------------------------------------------------

* The logic releases RST on a falling reference edge, asynchronously to
* the clock. This flop samples it on the falling clock edge (rising CKB),
* and the third flop takes the inverse, RSTB, on the next rising edge.
* The ring never sees a partial release, and its first divided edge comes
* 5.5 to 6.5 clocks after the release plus the output delay. The half
* clock centres that window on the rising reference edge 2 ns after the
* fall.
* The 4 um input pair sets up XR within 80 ps of the release at ss. The
* 4 um pull-up leaves 60 ps of setup at the third flop at ss and 3.75 GHz.
* The pull-down only asserts the reset, and at 1 um the dip of RSTB at
* each rising CKB stays above 0.85 V.
XMRA     UR     RST    VDD    VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XMRB     XR     CKB    UR     VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XMRC     XR     RST    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRD     YR     CKB    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMRE     YR     XR     WR     VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMRF     WR     CKB    VSS    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMRG     RSTB   YR     VDD    VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XMRH     RSTB   CKB    ZR     VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMRI     ZR     YR     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* first flop takes NOR(Q6, Q7), as a NAND of inverses
XM0A0    U0     Q7B    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM0A1    U0     Q6B    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM0B     X0     CKI    U0     VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM0C0    X0     Q7B    V00    VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XM0C1    V00    Q6B    VSS    VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XM0D     Y0     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM0E     Y0     X0     W0     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM0F     W0     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM0G     Q0B    Y0     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM0H     Q0B    CKI    Z0     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM0I     Z0     Y0     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* shift stages, each inverting, so polarity alternates
XM1A     U1     Q0B    VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM1B     X1     CKI    U1     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM1C     X1     Q0B    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1D     Y1     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM1E     Y1     X1     W1     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM1F     W1     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM1G     Q1     Y1     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM1H     Q1     CKI    Z1     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM1I     Z1     Y1     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* The third flop takes Q1 and RSTB. Held in reset, the ring rests in
* state 3 (Q0 and Q1 high), two clocks along its count from the all-zero
* state. Q1 sits next to X2 because it switches in count. With RSTB there,
* X2 had to charge the stack's middle node too and the ring missed counts
* at slow and 4.5 GHz.
XM2A0    U2     Q1     VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2A1    U2     RSTB   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XM2B     X2     CKI    U2     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2C0    X2     Q1     V20    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM2C1    V20    RSTB   VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM2D     Y2     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM2E     Y2     X2     W2     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM2F     W2     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM2G     Q2B    Y2     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM2H     Q2B    CKI    Z2     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM2I     Z2     Y2     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

XM3A     U3     Q2B    VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3B     X3     CKI    U3     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3C     X3     Q2B    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3D     Y3     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM3E     Y3     X3     W3     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM3F     W3     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM3G     Q3     Y3     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM3H     Q3     CKI    Z3     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM3I     Z3     Y3     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* The fifth flop takes Q3 and (Q1 or Q5), which equals Q3 on every state
* of the 15-state cycle and breaks the ring's five other cycles. Every
* state reaches the count within 11 clocks. Q3 sits next to X4 because Q1
* or Q5 is already high when it rises. The NMOS are twice a plain input's
* for the stack of two. The series Q1 and Q5 pull-up acts only off the
* cycle, but at ss and -40 C X4 reached 0.9 V by the edge through 2 um
* devices and a 1.5 um clock device, and the flop missed the correction.
XM4A0    U4     Q3     VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM4A1    U4A    Q1     VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM4A2    U4     Q5     U4A    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM4B     X4     CKI    U4     VDD  sg13_lv_pmos w=2.5u l=0.13u ng=1
XM4C0    X4     Q3     V40    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM4C1    V40    Q1     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM4C2    V40    Q5     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM4D     Y4     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM4E     Y4     X4     W4     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM4F     W4     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM4G     Q4B    Y4     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM4H     Q4B    CKI    Z4     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM4I     Z4     Y4     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

XM5A     U5     Q4B    VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM5B     X5     CKI    U5     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM5C     X5     Q4B    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5D     Y5     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM5E     Y5     X5     W5     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM5F     W5     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM5G     Q5     Y5     VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM5H     Q5     CKI    Z5     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM5I     Z5     Y5     VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

* Q6B has three loads (stage 7, the first flop and the twin's inverter),
* and the twin path adds an inverter inside one cycle, so this stage, its
* driver and the twin are wider. At slow, 4.5 GHz missed counts without it.
XM6A     U6     Q5     VDD    VDD  sg13_lv_pmos w=2.5u l=0.13u ng=1
XM6B     X6     CKI    U6     VDD  sg13_lv_pmos w=2.5u l=0.13u ng=1
XM6C     X6     Q5     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM6D     Y6     CKI    VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM6E     Y6     X6     W6     VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XM6F     W6     CKI    VSS    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XM6G     Q6B    Y6     VDD    VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XM6H     Q6B    CKI    Z6     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM6I     Z6     Y6     VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

XM7A     U7     Q6B    VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM7B     X7     CKI    U7     VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM7C     X7     Q6B    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XM7D     Y7     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM7E     Y7     X7     W7     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM7F     W7     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM7G     Q7     Y7     VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM7H     Q7     CKI    Z7     VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XM7I     Z7     Y7     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* twin of the last flop gives Q7B on the same edge for DIVB
XMQ6P    Q6     Q6B    VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XMQ6N    Q6     Q6B    VSS    VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XM8A     U8     Q6     VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM8B     X8     CKI    U8     VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM8C     X8     Q6     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM8D     Y8     CKI    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XM8E     Y8     X8     W8     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM8F     W8     CKI    VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM8G     Q7B    Y8     VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XM8H     Q7B    CKI    Z8     VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XM8I     Z8     Y8     VSS    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

* load on Q7B kept at one output inverter, as the ring was timed with it
XMQBLP   DBB    Q7B    VDD    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMQBLN   DBB    Q7B    VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* DIV and DIVB both come from Q7. A flop's output falls one stage sooner
* than it rises (50 ps at typical), so Q7 and the twin's Q7B could not give
* a matched pair. The DIV branch passes a transmission gate where the DIVB
* branch has an inverter, and the inverter is ratioed 3:1 so that its rise
* and fall match the gate's.
*
* Each branch ends in a tapered pair of inverters, so that DIV rises about
* as fast as the reference (18 ps from 20 to 80%) and the detector and the
* sampler see matched edges. When the 5 um stages drove the loop's loads,
* DIV's edge was 35.5, 49.4 and 27.0 ps at typical, slow and fast, and both
* zeros sat 4.5 to 15.8 ps before the reference edge. The splitter and
* the stages behind it keep their sizes, so the ring's load is unchanged.
* Wider output devices there once loaded the ring, and DIV then missed
* periods at slow.

* splitter
XMO0P    N1     Q7     VDD    VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XMO0N    N1     Q7     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* DIV branch
XMOATN   DT     VDD    N1     VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1
XMOATP   DT     VSS    N1     VDD  sg13_lv_pmos w=1.6u l=0.13u ng=1
XMOA2P   DX     DT     VDD    VDD  sg13_lv_pmos w=5u   l=0.13u ng=2
XMOA2N   DX     DT     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* DIVB branch
XMOB1P   DA     N1     VDD    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XMOB1N   DA     N1     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMOB2P   DBX    DA     VDD    VDD  sg13_lv_pmos w=5u   l=0.13u ng=2
XMOB2N   DBX    DA     VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* tapered drivers, the DIV branch's NMOS wider so that DIV rises with
* DIVB's fall
XMOA3P   DY     DX     VDD    VDD  sg13_lv_pmos w=10u  l=0.13u ng=5
XMOA3N   DY     DX     VSS    VSS  sg13_lv_nmos w=6u   l=0.13u ng=3
XMOA4P   DIV    DY     VDD    VDD  sg13_lv_pmos w=24u  l=0.13u ng=12
XMOA4N   DIV    DY     VSS    VSS  sg13_lv_nmos w=10u  l=0.13u ng=5
XMOB3P   DBY    DBX    VDD    VDD  sg13_lv_pmos w=10u  l=0.13u ng=5
XMOB3N   DBY    DBX    VSS    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMOB4P   DIVB   DBY    VDD    VDD  sg13_lv_pmos w=24u  l=0.13u ng=12
XMOB4N   DIVB   DBY    VSS    VSS  sg13_lv_nmos w=10u  l=0.13u ng=5

.ends div15_tspc
