* tune_blocks_vt: vt_ref with its switched C_R and chopped gate load
* ==========================================================================
* tune_blocks_vt.sp  VT settling, centring, current and power-down
* ==========================================================================
.param en_on = 1
.options method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply, bias and enable
* --------------------------------------------------------------------------
vavdd  avddset 0       {vdd}
ravdd  avddset AVDD    0.5
vdut   AVDD    AVDDREF 0

ibias  IBIAS   0       10u
rbias  IBIAS   0       100meg
xbias  AVDD 0 IBIAS VCM IREP VBP VBSF bias

ven    enset   0       {en_on * vdd}
ren    enset   EN      1k
venb   enbset  0       {(1 - en_on) * vdd}
renb   enbset  ENB     1k

xdut   AVDDREF 0 VCM VTP VTN EN ENB VBP vt_ref

* --------------------------------------------------------------------------
* Phases at AVDD level, 2 ns edges
* --------------------------------------------------------------------------
* PH1 in counts 0 to 2 and PH2 in counts 4 to 6 of every 1 us period from
* 2 us on. CHOP toggles with each period, as tune_ctrl gives it. PH2 is
* held high until the first period, so that C_R's plates have a DC path at
* the operating point and Newton converges.
vph1   ph1set  0       pulse(0 {vdd} 2u 2n 2n 373n 1u)
rph1   ph1set  PH1     1k
vph1b  ph1bset 0       pulse({vdd} 0 2u 2n 2n 373n 1u)
rph1b  ph1bset PH1B    1k
vph2   ph2set  0       pulse({vdd} 0 1.875u 2n 2n 623n 1u)
rph2   ph2set  PH2     1k
vph2b  ph2bset 0       pulse(0 {vdd} 1.875u 2n 2n 623n 1u)
rph2b  ph2bset PH2B    1k
vchop  chopset 0       pulse(0 {vdd} 2u 2n 2n 998n 2u)
rchop  chopset CHOP    1k
vchopb chopbset 0      pulse({vdd} 0 2u 2n 2n 998n 2u)
rchopb chopbset CHOPB  1k

* --------------------------------------------------------------------------
* Switched C_R
* --------------------------------------------------------------------------
* hv transmission gates of w 10u, about 1.5 kOhm each near VCM
.subckt tgate A B G GB AVDD AVSS
xn  A G  B AVSS sg13_hv_nmos w=10u l=0.5u ng=2
xp  A GB B AVDD sg13_hv_pmos w=10u l=0.5u ng=2
.ends tgate

xsw1a  VTP  CA  PH1 PH1B AVDDREF 0 tgate
xsw1b  VTN  CB  PH1 PH1B AVDDREF 0 tgate
xsw2a  CA   MID PH2 PH2B AVDDREF 0 tgate
xsw2b  CB   MID PH2 PH2B AVDDREF 0 tgate
xcr    CA   CB  cap_cmim w=59u l=59u

* M side of the loop: held near VCM, so both plates return there in PH2
xcmid  MID  0   cap_cmim w=80u l=80u
xrmid  VCM  MID 0 rppd w=1u l=390u

* master gates behind the chopper, 1 pF each
xchpa  VTP  GP  CHOP  CHOPB  AVDDREF 0 tgate
xchpb  VTN  GN  CHOP  CHOPB  AVDDREF 0 tgate
xchxa  VTP  GN  CHOPB CHOP   AVDDREF 0 tgate
xchxb  VTN  GP  CHOPB CHOP   AVDDREF 0 tgate
xcgp   GP   0   cap_cmim w=26u l=26u
xcgn   GN   0   cap_cmim w=26u l=26u

.control
set num_threads=1

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
op
let vt_dc_v = v(vtp) - v(vtn)
let cm_error_mv = 1000 * (v(vtp) + v(vtn) - 2 * v(vcm))
let current_ua = 1e6 * i(vdut)
let vcm_v = v(vcm)
print vt_dc_v cm_error_mv current_ua vcm_v

* --------------------------------------------------------------------------
* Settling at the end of PH1
* --------------------------------------------------------------------------
* C_R holds VT as it was at the end of PH1, and the master sees it over
* counts 3 to 7, so the error is the difference of those two in each period.
tran 1n 12.5u 0 1n
let vt = v(vtp) - v(vtn)
let worst = 0
let period = 5
while period < 10
  let t_start = 2e-6 + period * 1e-6
  let t_end = t_start + 374e-9
  let t_hold = t_start + 375e-9
  let t_next = t_start + 1e-6
  meas tran vt_end find vt at=$&t_end
  meas tran vt_mean avg vt from=$&t_hold to=$&t_next
  let error = abs(vt_end - vt_mean)
  if error > worst
    let worst = error
  end
  let period = period + 1
end
let settle_error_mv = 1000 * worst
let vt_ph1_end_v = vt_end
print settle_error_mv vt_ph1_end_v
meas tran vt_dip_min min vt from=9u to=10u
let vt_dip_mv = 1000 * (op1.vt_dc_v - vt_dip_min)
print vt_dip_mv

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
alterparam en_on = 0
reset
op
let off_current_na = 1e9 * i(vdut)
let vtp_off_v = v(vtp) - v(avddref)
let vtn_off_v = v(vtn) - v(avddref)
print off_current_na vtp_off_v vtn_off_v
.endc
.end
