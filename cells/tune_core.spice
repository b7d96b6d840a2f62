* ==========================================================================
* tune_core.spice  tuned mode's analog part, master to level shifters
* ==========================================================================

.subckt tune_core AVDD AVSS VCM VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VBP VTUNE EN ENB
+ DVDD DVSS PH1D PH2D CHOPD BLANKD END CLKLOST

* --------------------------------------------------------------------------
* master cell on node pair M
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
* loop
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
* level shifters
* --------------------------------------------------------------------------
xupph1  AVDD AVSS DVDD DVSS PH1D   PH1   PH1B   level_up
xupph2  AVDD AVSS DVDD DVSS PH2D   PH2   PH2B   level_up
xupchop AVDD AVSS DVDD DVSS CHOPD  CHOP  CHOPB  level_up
xupblnk AVDD AVSS DVDD DVSS BLANKD BLANK BLANKB level_up
xupen   AVDD AVSS DVDD DVSS END    EN    ENB    level_up
xdnlost AVDD AVSS DVDD DVSS HOLD   CLKLOST      level_down

* wire load estimates
cw_mp     MP        AVSS 30f
cw_mn     MN        AVSS 30f
cw_gp     GP        AVSS 20f
cw_gn     GN        AVSS 20f
cw_op     OP        AVSS 20f
cw_on     ON        AVSS 20f
cw_vtp    VTP       AVSS 20f
cw_vtn    VTN       AVSS 20f
cw_ph1    PH1       AVSS 40f
cw_ph1b   PH1B      AVSS 40f
cw_ph2    PH2       AVSS 40f
cw_ph2b   PH2B      AVSS 40f
cw_chop   CHOP      AVSS 40f
cw_chopb  CHOPB     AVSS 40f
cw_blank  BLANK     AVSS 40f
cw_blankb BLANKB    AVSS 40f
cw_hold   HOLD      AVSS 40f
cw_holdb  HOLDB     AVSS 40f
.ends tune_core
