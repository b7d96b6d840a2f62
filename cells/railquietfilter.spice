* ==========================================================================
* railquietfilter.spice  gm-C anti-alias filter, top level
* ==========================================================================

.subckt railquietfilter AVDD AVSS INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD DVSS TCLK RSTN TUNE READY

* filter and the tuned mode's analog part
xcore AVDD AVSS INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 CMX CMX CMY CMY
+ DVDD DVSS PH1D PH2D CHOPD BLANKD END CLKLOST
+ filter_core

* --------------------------------------------------------------------------
* controller
* --------------------------------------------------------------------------
* tune_ctrl runs as its RTL in Icarus. The bridges switch at half of DVDD
* with in_low equal to in_high, because an edge through the unknown state
* counts as two posedges in Verilog. Each output drives its load through
* 1 kOhm, the drive of a small standard cell. The bench defines tune_rtl,
* because only it knows where make put the compiled RTL.
* PD_N and PGOOD are tied inactive until the power-down block exists.
.model tune_adc adc_bridge (in_low = {dvdd / 2} in_high = {dvdd / 2})
.model tune_dac dac_bridge (out_low = 0 out_high = {dvdd} t_rise = 0.5n t_fall = 0.5n)

ain    [TCLK RSTN TUNE DVDD DVDD CLKLOST] [tclk_d rstn_d tune_d pd_n_d pgood_d lost_d] tune_adc
actrl  [tclk_d rstn_d tune_d pd_n_d pgood_d lost_d] [ph1_d ph2_d chop_d blank_d en_d ready_d] tune_rtl
aout   [ph1_d ph2_d chop_d blank_d en_d ready_d] [PH1O PH2O CHOPO BLANKO ENO READYO] tune_dac
rph1   PH1O   PH1D   1k
rph2   PH2O   PH2D   1k
rchop  CHOPO  CHOPD  1k
rblank BLANKO BLANKD 1k
ren    ENO    END    1k
rready READYO READY  1k

* wire load estimates
cw_tclk   TCLK    DVSS 20f
cw_ph1d   PH1D    DVSS 20f
cw_ph2d   PH2D    DVSS 20f
cw_chopd  CHOPD   DVSS 20f
cw_blankd BLANKD  DVSS 20f
cw_end    END     DVSS 20f
.ends railquietfilter
