* tune_blocks_replica: replica's tuned current and Vds_v against VTUNE, master gate-line switches
* ==========================================================================
* tune_blocks_replica.sp  replica in the tuned mode, VTUNE sweep
* ==========================================================================
.include $ROOT/params/trim.spice
.options method=gear reltol=1e-4

* The bias block's operating point does not converge in Newton from the
* default start. A 1 TOhm shunt on every node lets it converge.
.options rshunt=1e12

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5

* --------------------------------------------------------------------------
* bias and replica, wired as in the filter core
* --------------------------------------------------------------------------
xbias    AVDD 0 IBIAS VCM IREP VBP VBSF bias
xreplica AVDD 0 VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN
+ VTUNE EN ENB vds_replica
ibias IBIAS 0 10u
rbias IBIAS 0 100meg
vtrim2 trim2set 0 {trim2 * vdd}
rtrim2 trim2set TRIM2 1k
vtrim1 trim1set 0 {trim1 * vdd}
rtrim1 trim1set TRIM1 1k
vtrim0 trim0set 0 {trim0 * vdd}
rtrim0 trim0set TRIM0 1k

* EN from level_up, 500 Ohm, low until the tuned sweep
ven  enset  0 dc 0
ren  enset  EN  500
venb enbset 0 dc {vdd}
renb enbset ENB 500

* VTUNE from tune_amp's ripple filter, AVDD - 1.9 V plus vsweep
vsweep   tuneoff 0       dc 0
btune    tuneset tuneoff v = v(AVDD) - 1.9
rtune    tuneset VTUNE   10k

* --------------------------------------------------------------------------
* the four filter cells on the same lines
* --------------------------------------------------------------------------
xloadgin AVDD 0 VCM VCM LNP LNN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgq  AVDD 0 VCM VCM LQP LQN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgi  AVDD 0 VCM VCM LIP LIN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgfb AVDD 0 VCM VCM LFP LFN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
rloadnp LNP VCM 1meg
rloadnn LNN VCM 1meg
rloadqp LQP VCM 1meg
rloadqn LQN VCM 1meg
rloadip LIP VCM 1meg
rloadin LIN VCM 1meg
rloadfp LFP VCM 1meg
rloadfn LFN VCM 1meg
icmfb AVDD VCMFB 2u
xcmfbdiode VCMFB VCMFB 0 0 sg13_hv_nmos w=8u l=16u ng=1

* --------------------------------------------------------------------------
* master cell behind its gate-line switches
* --------------------------------------------------------------------------
xgate AVDD 0 EN ENB VBTAIL VBLD IREFC VBN VBNC VBP MVBTAIL MVBLD MIREFC MVBN MVBNC MVBP
+ MCMFB tune_gate
xmaster AVDD 0 VCM VCM MOP MON VDREF VSBV MIREFC MVBTAIL MVBLD MVBN MVBNC MCMFB gm_cell
rmasterp MOP VCM 1meg
rmastern MON VCM 1meg
imcmfb AVDD MCMFB 2u
xmcmfbdiode MCMFB MCMFB 0 0 sg13_hv_nmos w=8u l=16u ng=1

* third CMFB's tail on MVBP
xmvbpload MVBPD MVBP AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
rmvbpload MVBPD 0 100k

* test currents into the master lines, AC only
itvbtail 0 MVBTAIL dc 0 ac 0
itvbld   0 MVBLD   dc 0 ac 0
itirefc  0 MIREFC  dc 0 ac 0
itvbn    0 MVBN    dc 0 ac 0
itvbnc   0 MVBNC   dc 0 ac 0
itvbp    0 MVBP    dc 0 ac 0

.control
set num_threads=1
save all @n.xreplica.xcore.xm_tune.nsg13_hv_pmos[ids] @n.xreplica.xcore.xm_base.nsg13_hv_pmos[ids]

* ---------------------------------------------------------------------------
* static mode at the committed code
* ---------------------------------------------------------------------------
op
let supply = v(avddset)
set vdd_v = $&supply
let static_vds_v_mv = 1000 * (v(avdd) - v(vdref))
let static_tuned_current_na = 1e9 * @n.xreplica.xcore.xm_tune.nsg13_hv_pmos[ids]
let static_base_current_ua = 1e6 * @n.xreplica.xcore.xm_base.nsg13_hv_pmos[ids]
let static_master_off_v = v(avdd) - v(mvbtail)
print static_vds_v_mv static_tuned_current_na static_base_current_ua static_master_off_v

* ---------------------------------------------------------------------------
* tuned mode, VTUNE from AVDD - 2.4 V to AVDD - 1.4 V
* ---------------------------------------------------------------------------
alter ven dc = $vdd_v
alter venb dc = 0
dc vsweep -0.5 0.5 0.1
let tuned_current_ua = 1e6 * @n.xreplica.xcore.xm_tune.nsg13_hv_pmos[ids]
let base_current_na = 1e9 * @n.xreplica.xcore.xm_base.nsg13_hv_pmos[ids]
let vds_v_mv = 1000 * (v(avdd) - v(vdref))
let vtune_below_avdd = v(avdd) - v(vtune)
print vtune_below_avdd tuned_current_ua vds_v_mv

* figures at the centre and at the ends of the sweep
let current_at_centre_ua = tuned_current_ua[5]
let vds_v_at_centre_mv = vds_v_mv[5]
let current_ratio_at_plus_half = tuned_current_ua[10] / 4.0
let current_ratio_at_minus_half = tuned_current_ua[0] / 4.0
let vds_v_at_plus_half_mv = vds_v_mv[10]
let vds_v_at_minus_half_mv = vds_v_mv[0]
let current_rise_ua_per_v = (tuned_current_ua[4] - tuned_current_ua[6]) / 0.2
let vds_v_rise_mv_per_v = (vds_v_mv[4] - vds_v_mv[6]) / 0.2
let base_current_tuned_na = vecmax(base_current_na)
print current_at_centre_ua vds_v_at_centre_mv current_ratio_at_plus_half current_ratio_at_minus_half
print vds_v_at_plus_half_mv vds_v_at_minus_half_mv current_rise_ua_per_v vds_v_rise_mv_per_v base_current_tuned_na

* ---------------------------------------------------------------------------
* gate-line switches at the tuned operating point
* ---------------------------------------------------------------------------
alter @itvbtail[acmag] = 1
alter @itvbld[acmag] = 1
alter @itirefc[acmag] = 1
alter @itvbn[acmag] = 1
alter @itvbnc[acmag] = 1
alter @itvbp[acmag] = 1
ac lin 1 1k 1k
let gate_r_vbtail_kohm = mag(v(mvbtail) - v(vbtail)) / 1k
let gate_r_vbld_kohm = mag(v(mvbld) - v(vbld)) / 1k
let gate_r_irefc_kohm = mag(v(mirefc) - v(irefc)) / 1k
let gate_r_vbn_kohm = mag(v(mvbn) - v(vbn)) / 1k
let gate_r_vbnc_kohm = mag(v(mvbnc) - v(vbnc)) / 1k
let gate_r_vbp_kohm = mag(v(mvbp) - v(vbp)) / 1k
print gate_r_vbtail_kohm gate_r_vbld_kohm gate_r_irefc_kohm gate_r_vbn_kohm gate_r_vbnc_kohm gate_r_vbp_kohm
.endc
.end
