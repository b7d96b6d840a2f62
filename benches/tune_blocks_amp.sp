* tune_blocks_amp: tune_amp transconductor, integrator, ripple filter and hold
* ==========================================================================
* tune_blocks_amp.sp  ac, DC sweeps and hold transient of tune_amp
* ==========================================================================
.param en_start = 1
.param rforce   = 100meg
.param vint_set = 1.85
.param vd_tran  = 2m
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply, bias and controls
* --------------------------------------------------------------------------
vavdd  avddset 0       {vdd}
ravdd  avddset AVDD    0.5
vdut   AVDD    AVDDREF 0

ibias  IBIAS   0       10u
rbias  IBIAS   0       100meg
xbias  AVDD 0 IBIAS VCM IREP VBP VBSF bias

* EN rises at 5 us and HOLD at 105 us, 5 ns edges
ven    enset   0       pwl(0 {en_start * vdd} 5u {en_start * vdd} 5.005u {vdd})
ren    enset   EN      1k
venb   enbset  0       pwl(0 {(1 - en_start) * vdd} 5u {(1 - en_start) * vdd} 5.005u 0)
renb   enbset  ENB     1k
vhold  holdset 0       pwl(0 0 105u 0 105.005u {vdd})
rhold  holdset HOLD    1k
vholdb holdbset 0      pwl(0 {vdd} 105u {vdd} 105.005u 0)
rholdb holdbset HOLDB  1k

* --------------------------------------------------------------------------
* Input around VCM
* --------------------------------------------------------------------------
* The master's output pair through 10 kOhm a side. bmn mirrors vmp, so one
* swept source sets the differential input with the common mode on VCM.
vmp    drivep  VCM     dc {vd_tran / 2} ac 0.5
bmn    driven  VCM     v = -v(drivep, VCM)
rmp    drivep  MP      10k
rmn    driven  MN      10k

xdut   AVDDREF 0 MP MN VCM VTUNE EN ENB HOLD HOLDB VBP tune_amp

* replica gate that VTUNE drives
xgate  AVDDREF VTUNE AVDDREF AVDDREF sg13_hv_pmos w=10u l=2u ng=2

* VINT held at AVDD less vint_set for the DC sweeps, loosely for the ac
vforce AVDD    forceset dc {vint_set}
rforce forceset xdut.vint {rforce}

.control
set num_threads=1

* --------------------------------------------------------------------------
* Integrator and ripple filter, ac
* --------------------------------------------------------------------------
alter vmp dc = 0
op
let current_ua = 1e6 * i(vdut)
let vcm_v = v(vcm)
print current_ua vcm_v
let vsg_in = v(xdut.srca) - v(mp)
let vds_sink = v(xdut.foldb)
print vsg_in vds_sink
ac dec 20 1k 10meg
let integ = v(xdut.vint) / (v(mp) - v(mn))
let ripple = v(vtune) / v(xdut.vint)
* gm/C_INT above the ripple filter's corner, where its capacitors no longer
* add to C_INT, and the whole integrating capacitance at 1 kHz
meas ac integ_200k find vm(integ) at=200k
let gm_over_cint_per_s = 2 * pi * 200e3 * integ_200k
meas ac integ_1k find vm(integ) at=1k
let gm_over_ctotal_per_s = 2 * pi * 1e3 * integ_1k
meas ac ripple_500k find vdb(ripple) at=500k
meas ac ripple_1meg find vdb(ripple) at=1meg
let ripple_att_500k_db = -ripple_500k
let ripple_att_1meg_db = -ripple_1meg
print gm_over_cint_per_s gm_over_ctotal_per_s ripple_att_500k_db ripple_att_1meg_db

* --------------------------------------------------------------------------
* DC sweeps with VINT forced
* --------------------------------------------------------------------------
alterparam rforce = 1
reset
dc vmp -0.125 0.125 0.0025
let vd = 2 * v(drivep, vcm)
let iout = -i(vforce)
let gm = deriv(iout) / deriv(vd)
meas dc offset_v when iout=0
let offset_mv = 1000 * offset_v * 2
meas dc gm_mid find gm when vd=0
meas dc gm_neg find gm at=-0.1
meas dc gm_pos find gm at=0.1
let gm_us = 1e6 * gm_mid
let gm_droop_pct = 100 * (1 - min(gm_neg, gm_pos) / gm_mid)
print offset_mv gm_us gm_droop_pct

alter vmp dc = 0
dc vforce 1.0 2.7 0.01
let iout = -i(vforce)
let gout = deriv(iout)
let gain_db = 20 * log10(dc1.gm_mid / abs(gout))
meas dc gain_mid_db find gain_db at=1.85
meas dc gain_low_end_db find gain_db at=2.5
meas dc gain_high_end_db find gain_db at=1.2
print gain_mid_db gain_low_end_db gain_high_end_db

* --------------------------------------------------------------------------
* Hold
* --------------------------------------------------------------------------
* EN rises from the preset at 5 us, HOLD at 105 us with VINT ramping.
alterparam rforce = 1e15
alterparam en_start = 0
reset
alter vmp dc = 1m
tran 50n 1.13m 0 1u
meas tran vint_ramp_start find v(xdut.vint) at=25u
meas tran vint_ramp_end find v(xdut.vint) at=100u
let ramp_v_per_ms = (vint_ramp_end - vint_ramp_start) / 0.075
meas tran vtune_held find v(vtune) at=125u
meas tran vtune_late find v(vtune) at=1.125m
let vtune_hold_drift_mv = 1000 * (vtune_late - vtune_held)
meas tran vtune_preset find v(vtune) at=4u
meas tran vcm_tran find v(vcm) at=4u
let preset_error_mv = 1000 * (vtune_preset - vcm_tran)
print ramp_v_per_ms vtune_hold_drift_mv preset_error_mv

* power-down current from the transient, before EN rises
meas tran off_current find i(vdut) at=4u
let off_current_na = 1e9 * off_current
print off_current_na

.endc
.end
