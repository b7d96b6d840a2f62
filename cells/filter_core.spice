* ==========================================================================
* filter_core.spice  biquad core with open common-mode loop ports
* ==========================================================================
* CMX_DRIVE and CMY_DRIVE are the CMFB amplifier outputs, CMX_SINK and CMY_SINK
* the controlled sink gates. railquietfilter joins each pair; the cmfb bench
* breaks them to take the loop gain. The tuned mode's analog part sits here
* too, on the same lines, and takes the controller's outputs at DVDD level.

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
* tuned mode: master cell on node pair M
* --------------------------------------------------------------------------
* The master shares the filter's Vds lines. Its current-carrying lines VDREF
* and VSBV connect directly, because a switch there would add its drop to
* Vds, and tune_gate cuts only its gate lines.
xgate   AVDD AVSS EN ENB VBTAIL VBLD IREFC VBN VBNC VBP
+ MVBTAIL MVBLD MIREFC MVBN MVBNC MVBP MCMFB
+ tune_gate
xmaster AVDD AVSS GP GN OP ON VDREF VSBV MIREFC MVBTAIL MVBLD MVBN MVBNC MCMFB gm_cell
xcmfbm  AVDD AVSS MP MN VCM MCMFB MVBP cmfb_dda

* --------------------------------------------------------------------------
* tuned mode: loop
* --------------------------------------------------------------------------
* The dummy pair sits on VCM, the level of M, so the master's outputs do not
* move when BLANK or HOLD parks them.
xvt     AVDD AVSS VCM VTP VTN EN ENB VBP vt_ref
xsc     AVDD AVSS VTP VTN GP GN OP ON MP MN VCM VCM
+ PH1 PH1B PH2 PH2B CHOP CHOPB BLANK BLANKB HOLD HOLDB
+ tune_sc
xamp    AVDD AVSS MP MN VCM VTUNE EN ENB HOLD HOLDB VBP tune_amp
xwatch  AVDD AVSS PH1 EN ENB HOLD HOLDB VBP clk_watch

* --------------------------------------------------------------------------
* tuned mode: level shifters
* --------------------------------------------------------------------------
xupph1  AVDD AVSS DVDD DVSS PH1D   PH1   PH1B   level_up
xupph2  AVDD AVSS DVDD DVSS PH2D   PH2   PH2B   level_up
xupchop AVDD AVSS DVDD DVSS CHOPD  CHOP  CHOPB  level_up
xupblnk AVDD AVSS DVDD DVSS BLANKD BLANK BLANKB level_up
xupen   AVDD AVSS DVDD DVSS END    EN    ENB    level_up
xdnlost AVDD AVSS DVDD DVSS HOLD   CLKLOST      level_down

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
cw_mp     MP        AVSS 30f
cw_mn     MN        AVSS 30f
cw_gp     GP        AVSS 20f
cw_gn     GN        AVSS 20f
cw_op     OP        AVSS 20f
cw_on     ON        AVSS 20f
cw_vtp    VTP       AVSS 20f
cw_vtn    VTN       AVSS 20f
cw_vtune  VTUNE     AVSS 30f
cw_ph1    PH1       AVSS 40f
cw_ph1b   PH1B      AVSS 40f
cw_ph2    PH2       AVSS 40f
cw_ph2b   PH2B      AVSS 40f
cw_chop   CHOP      AVSS 40f
cw_chopb  CHOPB     AVSS 40f
cw_blank  BLANK     AVSS 40f
cw_blankb BLANKB    AVSS 40f
cw_en     EN        AVSS 60f
cw_enb    ENB       AVSS 60f
cw_hold   HOLD      AVSS 40f
cw_holdb  HOLDB     AVSS 40f
.ends filter_core
