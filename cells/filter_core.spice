* ==========================================================================
* filter_core.spice  biquad core with open common-mode loop ports
* ==========================================================================
* CMX_DRIVE and CMY_DRIVE are the CMFB amplifier outputs, CMX_SINK and CMY_SINK
* the controlled sink gates. railquietfilter joins each pair; the cmfb bench
* breaks them to take the loop gain. The tuned mode's analog part hangs on
* the same lines and takes the controller's outputs at DVDD level.

.subckt filter_core AVDD AVSS INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ CMX_DRIVE CMX_SINK CMY_DRIVE CMY_SINK
+ DVDD DVSS PH1D PH2D CHOPD BLANKD END CLKLOST

* bias and Vds references
xbias     AVDD AVSS IBIAS VCM IREP VBP VBSF bias
xreplica  AVDD AVSS VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN VTUNE EN ENB
+ vds_replica

* two-integrator loop
xgin  AVDD AVSS INP INN XP XN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC CMX_SINK gm_cell
xgq   AVDD AVSS XN  XP  XP XN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC CMX_SINK gm_cell
xgi   AVDD AVSS XP  XN  YP YN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC CMY_SINK gm_cell
xgfb  AVDD AVSS YN  YP  XP XN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC CMX_SINK gm_cell

* common-mode feedback
xcmfbx AVDD AVSS XP XN VCM CMX_DRIVE VBP cmfb_dda
xcmfby AVDD AVSS YP YN VCM CMY_DRIVE VBP cmfb_dda

* integrating capacitors
* The fixed units are sized on the node fits of the model bench. X carries
* about 1.8 pF of cell and grounded capacitance that does not switch, and the
* cells' 41 ns lag raises Q as the cutoff rises, so the high range wants
* C1/C2 near 0.48 to stay flat, against 0.54 in the low range. Both banks
* follow G, which fell by 4.2% with the three-segment R_c, so trim code 3
* still lands on 50 kHz.
xc1 AVDD AVSS XP XN VCM RANGE cap_bank wu=57.46u lu=57.46u wf=35.07u lf=35.07u
xc2 AVDD AVSS YP YN VCM RANGE cap_bank wu=76.59u lu=76.59u wf=72.51u lf=72.51u

* common-mode poles
xcxp XP AVSS cap_cmim w=50u l=50u
xcxn XN AVSS cap_cmim w=50u l=50u
xcyp YP AVSS cap_cmim w=40u l=40u
xcyn YN AVSS cap_cmim w=40u l=40u

* output buffers
xbufp AVDD AVSS YP OUTP VBSF sf_buffer
xbufn AVDD AVSS YN OUTN VBSF sf_buffer

* --------------------------------------------------------------------------
* tuned mode
* --------------------------------------------------------------------------
xtune AVDD AVSS VCM VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VBP VTUNE EN ENB
+ DVDD DVSS PH1D PH2D CHOPD BLANKD END CLKLOST
+ tune_core

* wire load estimates
cw_xp     XP        AVSS 40f
cw_xn     XN        AVSS 40f
cw_yp     YP        AVSS 30f
cw_yn     YN        AVSS 30f
cw_vdref  VDREF     AVSS 30f
cw_vsbv   VSBV      AVSS 30f
cw_irefc  IREFC     AVSS 20f
cw_vbnc   VBNC      AVSS 20f
cw_vbtail VBTAIL    AVSS 30f
cw_vbld   VBLD      AVSS 30f
cw_vbn    VBN       AVSS 20f
cw_vbp    VBP       AVSS 15f
cw_vbsf   VBSF      AVSS 15f
cw_irep   IREP      AVSS 10f
cw_cmx    CMX_SINK  AVSS 20f
cw_cmy    CMY_SINK  AVSS 10f
cw_vcm    VCM       AVSS 30f
cw_vtune  VTUNE     AVSS 30f
cw_en     EN        AVSS 60f
cw_enb    ENB       AVSS 60f
.ends filter_core
