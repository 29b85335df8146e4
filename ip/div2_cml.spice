* ----------------------------------------------------------------------------
* div2_cml.spice    CML master-slave divide by 2
* ----------------------------------------------------------------------------
* The clock devices are the latch tails. Their gates are AC-coupled from the
* tank and biased through rppd at the voltage of the IBIAS diode, so that no
* separate current source is stacked below them: a three-high stack has no
* headroom at 1.14 V with this kit's lv threshold.

.subckt div2_cml VDD VSS CKP CKN QP QN IBIAS EN

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

* enable inverter, minimum size
XMENP  ENB   EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMENN  ENB   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* IBIAS diode, 100 uA from the bias block
XMREF  IBIAS IBIAS VSS   VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1

* pass and clamp on the bias line, wide to keep the pass drop small. The
* NMOS alone sits near its threshold at the diode's level and charged the
* line for tens of ns after enable, so a PMOS is added beside it.
XMPASS IBIAS EN    VBC   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMPASP IBIAS ENB   VBC   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XMOFF  VBC   ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* bias line filter, 37.5 fF
XCBC   VBC   VSS   cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* Clock coupling
* ----------------------------------------------------------------------------

* 37.5 fF series, about half the tank swing reaches the gates
XCCP   CKP   GP    cap_cmim w=5u l=5u
XCCN   CKN   GN    cap_cmim w=5u l=5u

* 20 kohm gate bias, corner near 100 MHz with the gate load
XRBP   VBC   GP    VSS   rppd w=0.5u l=37u
XRBN   VBC   GN    VSS   rppd w=0.5u l=37u

* ----------------------------------------------------------------------------
* Master latch, tracks while CKP is high
* ----------------------------------------------------------------------------

* loads, about 1.25 kohm. 1 kohm left 0.28 V of swing a side at slow
* with low sheet resistance, too little for the converter.
XRMP   VDD   MP    VSS   rppd w=1u   l=4.4u
XRMN   VDD   MN    VSS   rppd w=1u   l=4.4u

* track pair, input from the slave crossed
XMTM1  MN    QN    SMT   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMTM2  MP    QP    SMT   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

* hold pair
XMHM1  MN    MP    SMH   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMHM2  MP    MN    SMH   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

* clock tails
XMCM1  SMT   GP    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=4
XMCM2  SMH   GN    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=4

* ----------------------------------------------------------------------------
* Slave latch, tracks while CKN is high
* ----------------------------------------------------------------------------

XRSP   VDD   QP    VSS   rppd w=1u   l=4.4u
XRSN   VDD   QN    VSS   rppd w=1u   l=4.4u

XMTS1  QN    MP    SST   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMTS2  QP    MN    SST   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

XMHS1  QN    QP    SSH   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMHS2  QP    QN    SSH   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2

XMCS1  SST   GN    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=4
XMCS2  SSH   GP    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=4

.ends div2_cml
