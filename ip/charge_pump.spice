* ----------------------------------------------------------------------------
* charge_pump.spice    Current-steering pump, current DAC and loop resistor
* ----------------------------------------------------------------------------
* Icp = 150 uA + 20 uA x ICP[3:0], in 10 uA units (IREF = 20 uA into two units).
* FORCE1 high disconnects the loop resistor from VMID and forces VCTRL from
* the tap string, to VMID - 0.15 V with FORCE0 low and VMID + 0.15 V with
* FORCE0 high. The pump must be idle while FORCE1 is high.

.subckt charge_pump VDD VSS UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3
+ FORCE0 FORCE1 EN

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XIEP  ENB   EN     VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XIEN  ENB   EN     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P  ICPB0 ICP0   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XI0N  ICPB0 ICP0   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P  ICPB1 ICP1   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1N  ICPB1 ICP1   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P  ICPB2 ICP2   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XI2N  ICPB2 ICP2   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P  ICPB3 ICP3   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XI3N  ICPB3 ICP3   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* force decode: FH = FORCE1 FORCE0, FL = FORCE1 !FORCE0
XF1P  F1B   FORCE1 VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XF1N  F1B   FORCE1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XF0P  F0B   FORCE0 VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XF0N  F0B   FORCE0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XHAP  FHB   FORCE1 VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XHBP  FHB   FORCE0 VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XHAN  FHB   FORCE1 HM   VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XHBN  HM    FORCE0 VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XHIP  FH    FHB    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XHIN  FH    FHB    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XLAP  FLB   FORCE1 VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XLBP  FLB   F0B    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XLAN  FLB   FORCE1 LM   VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XLBN  LM    F0B    VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XLIP  FL    FLB    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XLIN  FL    FLB    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bias: NMOS reference and amplifier tail bias
* ----------------------------------------------------------------------------
* unit cells: NMOS w=1.5u l=0.5u and PMOS w=4u l=0.5u, 10 uA each
XNR   IREF   IREF    VSS  VSS  sg13_lv_nmos w=3u l=0.5u ng=2        $ two units take IREF
XNRD  IREF   ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1     $ disable
XPBD  VBP   EN     VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

XNA   VPA   IREF    VSS  VSS  sg13_lv_nmos w=1.5u l=0.5u ng=1      $ 10 uA for the PMOS tails
XPA   VPA   VPA    VDD  VDD  sg13_lv_pmos w=4u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Current DAC
* ----------------------------------------------------------------------------
* fixed 15 units
XNF   NS    IREF    VSS  VSS  sg13_lv_nmos w=22.5u l=0.5u ng=15
XPF   PS    VBP    VDD  VDD  sg13_lv_pmos w=60u l=0.5u ng=15

* switched 2, 4, 8 and 16 units, gates tied to the bias or to the rail
XN0   NS    GN0    VSS  VSS  sg13_lv_nmos w=3u l=0.5u ng=2
XN1   NS    GN1    VSS  VSS  sg13_lv_nmos w=6u l=0.5u ng=4
XN2   NS    GN2    VSS  VSS  sg13_lv_nmos w=12u l=0.5u ng=8
XN3   NS    GN3    VSS  VSS  sg13_lv_nmos w=24u l=0.5u ng=16
XP0   PS    GP0    VDD  VDD  sg13_lv_pmos w=8u l=0.5u ng=2
XP1   PS    GP1    VDD  VDD  sg13_lv_pmos w=16u l=0.5u ng=4
XP2   PS    GP2    VDD  VDD  sg13_lv_pmos w=32u l=0.5u ng=8
XP3   PS    GP3    VDD  VDD  sg13_lv_pmos w=64u l=0.5u ng=16

XGN0A GN0   ICP0   IREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGN0B GN0   ICPB0  IREF  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGN0C GN0   ICPB0  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XGN1A GN1   ICP1   IREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGN1B GN1   ICPB1  IREF  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGN1C GN1   ICPB1  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XGN2A GN2   ICP2   IREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGN2B GN2   ICPB2  IREF  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGN2C GN2   ICPB2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XGN3A GN3   ICP3   IREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGN3B GN3   ICPB3  IREF  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGN3C GN3   ICPB3  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

XGP0A GP0   ICP0   VBP  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGP0B GP0   ICPB0  VBP  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGP0C GP0   ICP0   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP1A GP1   ICP1   VBP  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGP1B GP1   ICPB1  VBP  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGP1C GP1   ICP1   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP2A GP2   ICP2   VBP  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGP2B GP2   ICPB2  VBP  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGP2C GP2   ICP2   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP3A GP3   ICP3   VBP  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XGP3B GP3   ICPB3  VBP  VDD  sg13_lv_pmos w=1u l=0.13u ng=1
XGP3C GP3   ICP3   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
XSUP  VCTRL UPB    PS   VDD  sg13_lv_pmos w=24u l=0.13u ng=8      $ sized for 50 mV at 450 uA
XSUD  DUM   UP     PS   VDD  sg13_lv_pmos w=24u l=0.13u ng=8
XSDN  VCTRL DN     NS   VSS  sg13_lv_nmos w=8u l=0.13u ng=8      $ 1u fingers, as XRNW
XSDD  DUM   DNB    NS   VSS  sg13_lv_nmos w=8u l=0.13u ng=8

* ----------------------------------------------------------------------------
* Replica branch and its amplifier
* ----------------------------------------------------------------------------
* The amplifier sets VBP so that the replica's PMOS and NMOS currents are
* equal with REP at VCTRL, which matches up and down over the VCTRL range.
* It sees VCTRL through a 40 ns low-pass (VCF). Driven by VCTRL itself, the
* slew-limited amplifier followed each pulse's ripple and moved VBP by tens
* of mV, so the up current grew cycle by cycle after a run of up pulses.
* The low-pass hangs from a follower of VCTRL (VFB). Hung from VCTRL, it put
* a pole-zero pair at 3.1 and 3.9 MHz into the loop filter, and from DUM it
* followed the pump's state, because DUM carries the whole current of a
* pulse while its dummy switch is open.
XRF   VFB    VCF   VSS  rppd w=0.5u l=42u                         $ 22 kohm, with VFB's output 40 ns
XCF   VCF    VSS   cap_cmim w=30u l=30u                           $ 1.35 pF
* The replica switches are single fingers of the steering switches, and the
* replica carries four units where a finger of the pump carries 3.9 at ICP 8,
* so both see the same drain voltage. Scaled switches of 1/15 width left NS
* 17 mV above RNS at slow, and up and down then differed by 1.1%.
XRPS  RPS   VBP    VDD  VDD  sg13_lv_pmos w=16u l=0.5u ng=4       $ four units
XRPW  REP   VSS    RPS  VDD  sg13_lv_pmos w=3u l=0.13u ng=1       $ one finger of XSUP
XRNW  REP   VDD    RNS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1       $ one finger of XSDN
XRNS  RNS   IREF    VSS  VSS  sg13_lv_nmos w=6u l=0.5u ng=4

* rail-to-rail input: RFB non-inverting, VCF inverting
XRN1  RN1   RFB    RTN  VSS  sg13_lv_nmos w=4u l=0.5u ng=2
XRN2  VBP   VCF    RTN  VSS  sg13_lv_nmos w=4u l=0.5u ng=2
XRL1  RN1   RN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XRL2  VBP   RN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XRTN  RTN   IREF    VSS  VSS  sg13_lv_nmos w=1.5u l=0.5u ng=1
XRP1  RP1   RFB    RTP  VDD  sg13_lv_pmos w=8u l=0.5u ng=2
XRP2  VBP   VCF    RTP  VDD  sg13_lv_pmos w=8u l=0.5u ng=2
XRM1  RP1   RP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XRM2  VBP   RP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XRTP  RTP   VPA    VDD  VDD  sg13_lv_pmos w=4u l=0.5u ng=1

* Miller compensation across the replica PMOS, with zero-nulling resistor
XRZ   VBP   RZ     VSS  rppd w=1u l=7.5u
XRC   RZ    REP    cap_cmim w=30u l=30u                           $ 1.35 pF
XCBP  VBP   VDD    cap_cmim w=20u l=20u                           $ 0.6 pF, holds VBP against kickback

* ----------------------------------------------------------------------------
* Dummy branch buffer, VCTRL non-inverting, DUM inverting
* ----------------------------------------------------------------------------
* Small input pairs, because their gates load VCTRL (39 fF at twice this
* size, typical).
XDN1  DN1   VCTRL  DTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XDN2  DUM   DUM    DTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XDL1  DN1   DN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XDL2  DUM   DN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XDTN  DTN   IREF    VSS  VSS  sg13_lv_nmos w=3u l=0.5u ng=2        $ 20 uA tail
XDP1  DP1   VCTRL  DTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XDP2  DUM   DUM    DTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XDM1  DP1   DP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XDM2  DUM   DP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XDTP  DTP   VPA    VDD  VDD  sg13_lv_pmos w=8u l=0.5u ng=2        $ 20 uA tail
XCD   DUM   VSS    cap_cmim w=30u l=30u                           $ 1.35 pF, holds DUM while up and down differ

* ----------------------------------------------------------------------------
* Followers of VCTRL (VFB) and REP (RFB)
* ----------------------------------------------------------------------------
* Each is a copy of the dummy buffer's amplifier, and VCTRL sees only their
* gates. Near the rails one pair is off and the other's
* mirror leaves saturation, so a follower sits up to 25 mV off its input
* (slow, 0.9 V). The amplifier compares the two followers, whose offsets
* cancel.
XFN1  FN1   VCTRL  FTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XFN2  VFB   VFB    FTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XFL1  FN1   FN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XFL2  VFB   FN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XFTN  FTN   IREF   VSS  VSS  sg13_lv_nmos w=3u l=0.5u ng=2       $ 20 uA tail
XFP1  FP1   VCTRL  FTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XFP2  VFB   VFB    FTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XFM1  FP1   FP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XFM2  VFB   FP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XFTP  FTP   VPA    VDD  VDD  sg13_lv_pmos w=8u l=0.5u ng=2         $ 20 uA tail

XQN1  QN1   REP    QTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XQN2  RFB   RFB    QTN  VSS  sg13_lv_nmos w=2u l=0.5u ng=1
XQL1  QN1   QN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XQL2  RFB   QN1    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1
XQTN  QTN   IREF   VSS  VSS  sg13_lv_nmos w=3u l=0.5u ng=2       $ 20 uA tail
XQP1  QP1   REP    QTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XQP2  RFB   RFB    QTP  VDD  sg13_lv_pmos w=4u l=0.5u ng=1
XQM1  QP1   QP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XQM2  RFB   QP1    VSS  VSS  sg13_lv_nmos w=1u l=1u ng=1
XQTP  QTP   VPA    VDD  VDD  sg13_lv_pmos w=8u l=0.5u ng=2         $ 20 uA tail

* ----------------------------------------------------------------------------
* Loop resistor, ripple capacitor and force switches
* ----------------------------------------------------------------------------
* R is four rppd units of the bias's RREF kind, 8.1 kohm with contacts.
XR1   VCTRL RL1    VSS  rppd w=1u l=7.5u
XR2   RL1   RL2    VSS  rppd w=1u l=7.5u
XR3   RL2   RL3    VSS  rppd w=1u l=7.5u
XR4   RL3   RM     VSS  rppd w=1u l=7.5u
* The return switch passes VMID, about half the supply, where both channels
* have least drive. At one fifth of this width it read 400 ohm at typical,
* and at one third about 550 ohm at slow and -40 C.
XRWN  RM    F1B    VMID VSS  sg13_lv_nmos w=150u l=0.13u ng=30    $ about 2% of R at slow and -40 C
XRWP  RM    FORCE1 VMID VDD  sg13_lv_pmos w=300u l=0.13u ng=60
XCR   VCTRL VSS    cap_cmim w=18.3u l=18.3u                       $ 0.5 pF, ripple pole 40 MHz

* tap string: 3, 2 and 3 units, taps at 3/8 and 5/8 of VDD
XTH   TT    F1B    VDD  VDD  sg13_lv_pmos w=8u l=0.13u ng=2
XT1   TT    TH1    VSS  rppd w=1u l=7.5u
XT2   TH1   TH2    VSS  rppd w=1u l=7.5u
XT3   TH2   THI    VSS  rppd w=1u l=7.5u
XT4   THI   TM1    VSS  rppd w=1u l=7.5u
XT5   TM1   TLO    VSS  rppd w=1u l=7.5u
XT6   TLO   TL1    VSS  rppd w=1u l=7.5u
XT7   TL1   TL2    VSS  rppd w=1u l=7.5u
XT8   TL2   TB     VSS  rppd w=1u l=7.5u
XTF   TB    FORCE1 VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=1       $ same on-resistance as XTH
XTP   TT    F1B    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1     $ string held low when idle

XFHN  VCTRL FH     THI  VSS  sg13_lv_nmos w=2u l=0.13u ng=1
XFHP  VCTRL FHB    THI  VDD  sg13_lv_pmos w=2u l=0.13u ng=1
XFLN  VCTRL FL     TLO  VSS  sg13_lv_nmos w=2u l=0.13u ng=1
XFLP  VCTRL FLB    TLO  VDD  sg13_lv_pmos w=2u l=0.13u ng=1
.ends charge_pump
