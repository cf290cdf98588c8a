* Baseline holder, hand-written and hand-sized, IHP SG13G2 thick-oxide devices

* Error amplifier
* SENSE drives the output side of the pair, so a rise of SENSE lowers V_AMP.
.subckt erramp VDD VSS SENSE REF V_AMP PB
XMT tail PB VDD VDD sg13_hv_pmos w=4u l=4u ng=2
XMP1 V_AMP SENSE tail VDD sg13_hv_pmos w=12u l=1u ng=4
XMP2 V_DIODE REF tail VDD sg13_hv_pmos w=12u l=1u ng=4
XMN1 V_DIODE V_DIODE V_X VSS sg13_hv_nmos w=32u l=1u ng=8
XMN2 V_AMP V_DIODE V_X VSS sg13_hv_nmos w=32u l=1u ng=8
XMX V_X V_X VSS VSS sg13_hv_nmos w=40u l=1u ng=8
.ends erramp

* Non-linear stage
.subckt nlstage VDD VSS V_AMP V_NL NB
XMF VDD V_AMP V_NL VSS sg13_hv_nmos w=1u l=4u ng=1
XMI V_NL NB VSS VSS sg13_hv_nmos w=2u l=4u ng=2
XC1 VSS V_NL cap_cmim w=16.3u l=16.3u
.ends nlstage

* Low-pass stage with current limiter and source shift
.subckt lpstage VDD VSS V_NL V_LP E V_S PB_LP N_R
XM1 E V_NL V_LP V_LP sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2A V_LP PB_LP m2 VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM2B m2 PB_LP VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM2CA N_R PB_LP m2c VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM2CB m2c PB_LP VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM2DA N_R PB_LP m2d VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM2DB m2d PB_LP VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2
XM0A E N_R m0a VSS sg13_hv_nmos w=0.6u l=10u ng=2
XM0B m0a N_R m0b VSS sg13_hv_nmos w=0.6u l=10u ng=2
XM0C m0b N_R V_S VSS sg13_hv_nmos w=0.6u l=10u ng=2
XMRA N_R N_R mra VSS sg13_hv_nmos w=0.6u l=10u ng=2
XMRB mra N_R mrb VSS sg13_hv_nmos w=0.6u l=10u ng=2
XMRC mrb N_R V_S VSS sg13_hv_nmos w=0.6u l=10u ng=2
XMS V_S V_S VSS VSS sg13_hv_nmos w=24u l=1u ng=8
XC2A VSS V_LP cap_cmim w=35.5u l=35.5u
XC2B VSS V_LP cap_cmim w=35.5u l=35.5u
XC2C VSS V_LP cap_cmim w=35.5u l=35.5u
XC2D VSS V_LP cap_cmim w=35.5u l=35.5u
.ends lpstage

* Output transconductor
.subckt outstage VDD VSS V_LP FB PB
XMO FB V_LP VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMOP FB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
.ends outstage

* Start-up pre-charge and boost
* The timer node V_TMR rises from VSS at power-on. While it is low, PC
* ties V_LP to the output replica V_REP, and until it nears VDD the boost
* sources raise I_LP and M0's limit more than tenfold, so the loop removes
* the replica's error quickly. Both paths are off in normal operation.
.subckt startup VDD VSS V_LP N_R PB PB_LP
XMRS V_REP PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMR V_REP V_REP VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XSW V_LP PC V_REP VSS sg13_hv_nmos w=0.3u l=1u ng=1
XSWR N_R PC V_REP VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMTI V_TMR PB_LP VDD VDD sg13_hv_pmos w=3u l=1u ng=1
XCT VSS V_TMR cap_cmim w=13u l=13u
XINP PC V_TMR VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1
XINN PC V_TMR VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XBL boost_lp PB_LP VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XSBL V_LP V_TMR boost_lp VDD sg13_hv_pmos w=0.3u l=10u ng=1
XBRA boost_nr PB_LP VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XBRB boost_nr PB_LP VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XBRC boost_nr PB_LP VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XBRD boost_nr PB_LP VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XSBR N_R V_TMR boost_nr VDD sg13_hv_pmos w=0.6u l=10u ng=1
.ends startup

* Bias
.subckt bias VDD VSS IBIAS PB PB_LP V_S
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=4
XMB1 PB IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=4
XMP0 PB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMB2 PB_LP IBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMPL PB_LP PB_LP VDD VDD sg13_hv_pmos w=6u l=1u ng=2
XMB3 V_S_FEED IBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMPS V_S_FEED V_S_FEED VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMPS2 V_S V_S_FEED VDD VDD sg13_hv_pmos w=1u l=4u ng=1
.ends bias

* Baseline holder
.subckt blh VDD VSS SENSE REF FB IBIAS
Xbias VDD VSS IBIAS PB PB_LP V_S bias
Xamp VDD VSS SENSE REF V_AMP PB erramp
Xnl VDD VSS V_AMP V_NL IBIAS nlstage
Xlp VDD VSS V_NL V_LP E V_S PB_LP N_R lpstage
Xout VDD VSS V_LP FB PB outstage
Xstart VDD VSS V_LP N_R PB PB_LP startup
.ends blh
