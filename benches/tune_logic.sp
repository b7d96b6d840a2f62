* tune_logic: tuned-mode controller with its level shifters and lost-clock detector
* ==========================================================================
* tune_logic.sp  controller in co-simulation, phases at AVDD, clock loss
* ==========================================================================
* ready_count = 8 runs a build of the controller whose READY count is 8
* periods in place of 512, so that READY rises and falls within the run.
* The count itself is checked in Icarus by make logic.
.param ready_count = 512
.csparam ready_count = {ready_count}
.csparam half_avdd = {vdd / 2}
.csparam half_dvdd = {dvdd / 2}

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vavdd  avddset 0       {vdd}
ravdd  avddset AVDD    0.5
vdvdd  dvddset 0       {dvdd}
rdvdd  dvddset DVDD    0.5

* tuned-mode blocks, and clk_watch alone, behind their own ammeters
vblocks AVDD   AVDDT   0
vwatch  AVDDT  AVDDW   0

ibias  IBIAS   0       10u
rbias  IBIAS   0       100meg
xbias  AVDD 0 IBIAS VCM AVDD VBP VBSF bias

* --------------------------------------------------------------------------
* Clock and control pins
* --------------------------------------------------------------------------
* TCLK runs from 0.1 to 22 us, stops for 10 us and runs again from 32 us.
vclka  tclka   0       pulse(0 {dvdd} 100n 2n 2n 60.5n 125n 175)
vclkb  tclkset tclka   pulse(0 {dvdd} 32u  2n 2n 60.5n 125n 80)
rclk   tclkset TCLK    100

vrstn  rstnset 0       pwl(0 0 0.5u 0 0.502u {dvdd})
rrstn  rstnset RSTN    1k
vtune  tuneset 0       pwl(0 0 2u 0 2.002u {dvdd})
rtune  tuneset TUNE    1k
vpdn   pdnset  0       {dvdd}
rpdn   pdnset  PD_N    1k
vpgood pgoodset 0      {dvdd}
rpgood pgoodset PGOOD  1k

* standard-cell input load estimate
cin1   TCLK    0       2f
cin2   RSTN    0       2f
cin3   TUNE    0       2f
cin4   PD_N    0       2f
cin5   PGOOD   0       2f
cin6   CLKLOST 0       2f

* --------------------------------------------------------------------------
* Controller
* --------------------------------------------------------------------------
abridge_in [TCLK RSTN TUNE PD_N PGOOD CLKLOST] [tclk_d rstn_d tune_d pd_n_d pgood_d clklost_d] bridge_in
.model bridge_in adc_bridge in_low = {dvdd / 2} in_high = {dvdd / 2}

actrl [tclk_d rstn_d tune_d pd_n_d pgood_d clklost_d] [ph1_d ph2_d chop_d blank_d en_d ready_d] tune_ctrl
.if (ready_count == 8)
.model tune_ctrl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/tune_ctrl_ready8"]
.else
.model tune_ctrl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/tune_ctrl"]
.endif

abridge_out [ph1_d ph2_d chop_d blank_d en_d ready_d] [ph1_cell ph2_cell chop_cell blank_cell en_cell ready_cell] bridge_out
.model bridge_out dac_bridge out_low = 0 out_high = {dvdd} t_rise = 0.5n t_fall = 0.5n

* standard-cell drive
rph1   ph1_cell   PH1_D   1k
rph2   ph2_cell   PH2_D   1k
rchop  chop_cell  CHOP_D  1k
rblank blank_cell BLANK_D 1k
ren    en_cell    EN_D    1k
rready ready_cell READY   1k
cready READY      0       100f

* --------------------------------------------------------------------------
* Level shifters
* --------------------------------------------------------------------------
xlu_ph1   AVDDT 0 DVDD 0 PH1_D   PH1   PH1B   level_up
xlu_ph2   AVDDT 0 DVDD 0 PH2_D   PH2   PH2B   level_up
xlu_chop  AVDDT 0 DVDD 0 CHOP_D  CHOP  CHOPB  level_up
xlu_blank AVDDT 0 DVDD 0 BLANK_D BLANK BLANKB level_up
xlu_en    AVDDT 0 DVDD 0 EN_D    EN    ENB    level_up

* switch gates of tune_sc, tune_amp and vt_ref
cph1   PH1    0 300f
cph1b  PH1B   0 300f
cph2   PH2    0 300f
cph2b  PH2B   0 300f
cchop  CHOP   0 300f
cchopb CHOPB  0 300f
cblank BLANK  0 300f
cblnkb BLANKB 0 300f
cen    EN     0 300f
cenb   ENB    0 300f

* --------------------------------------------------------------------------
* Lost-clock detector
* --------------------------------------------------------------------------
xwatch AVDDW 0 PH1 EN ENB HOLD HOLDB VBP clk_watch
chold  HOLD   0 200f
choldb HOLDB  0 200f
xld    AVDDT 0 DVDD 0 HOLD CLKLOST level_down

.control
set num_threads=1
save PH1 PH1B PH2 CHOP BLANK PH1_D HOLD CLKLOST READY i(vblocks) i(vwatch)
tran 1n 42u

* controller phases at AVDD, counted from 5 us
meas tran ph2_fall    when v(PH2)=$&half_avdd fall=1 td=5u
meas tran ph1_rise    when v(PH1)=$&half_avdd rise=1 td=5u
meas tran ph1_fall    when v(PH1)=$&half_avdd fall=1 td=5u
meas tran ph2_rise    when v(PH2)=$&half_avdd rise=1 td=5u
meas tran ph1_next    when v(PH1)=$&half_avdd rise=2 td=5u
meas tran chop_fall   when v(CHOP)=$&half_avdd fall=1 td=5u
meas tran chop_rise   when v(CHOP)=$&half_avdd rise=1 td=5u
meas tran chop_next   when v(CHOP)=$&half_avdd rise=2 td=5u
meas tran blank_end_f when v(BLANK)=$&half_avdd fall=1 td=5u
meas tran blank_end_r when v(BLANK)=$&half_avdd fall=2 td=5u
let gap_ph2_ph1_ns      = (ph1_rise - ph2_fall) * 1e9
let gap_ph1_ph2_ns      = (ph2_rise - ph1_fall) * 1e9
let ph1_period_ns       = (ph1_next - ph1_rise) * 1e9
let chop_period_ns      = (chop_next - chop_rise) * 1e9
let blank_after_fall_ns = (blank_end_f - chop_fall) * 1e9
let blank_after_rise_ns = (blank_end_r - chop_rise) * 1e9
print gap_ph1_ph2_ns gap_ph2_ph1_ns ph1_period_ns chop_period_ns blank_after_rise_ns blank_after_fall_ns

* level_up on PH1, input pin to each output
meas tran in_rise    when v(PH1_D)=$&half_dvdd rise=1 td=5u
meas tran in_fall    when v(PH1_D)=$&half_dvdd fall=1 td=5u
meas tran out_rise   when v(PH1)=$&half_avdd rise=1 td=5u
meas tran out_fall   when v(PH1)=$&half_avdd fall=1 td=5u
meas tran outb_fall  when v(PH1B)=$&half_avdd fall=1 td=5u
meas tran outb_rise  when v(PH1B)=$&half_avdd rise=1 td=5u
let delay_1 = out_rise - in_rise
let delay_2 = out_fall - in_fall
let delay_3 = outb_fall - in_rise
let delay_4 = outb_rise - in_fall
let delay_a = delay_1 * (delay_1 gt delay_2) + delay_2 * (delay_1 le delay_2)
let delay_b = delay_3 * (delay_3 gt delay_4) + delay_4 * (delay_3 le delay_4)
let level_up_delay_ns = (delay_a * (delay_a gt delay_b) + delay_b * (delay_a le delay_b)) * 1e9
let low_1 = out_rise - outb_fall
let low_2 = outb_rise - out_fall
let level_up_both_low_ns = (low_1 * (low_1 gt low_2) + low_2 * (low_1 le low_2)) * 1e9
print level_up_delay_ns level_up_both_low_ns

* clk_watch: trip after the last PH1, release at the first PH1 of the restart
meas tran last_ph1    when v(PH1)=$&half_avdd fall=LAST from=2u to=30u
meas tran hold_rise   when v(HOLD)=$&half_avdd rise=1 td=3u
meas tran restart_ph1 when v(PH1)=$&half_avdd rise=1 td=30u
meas tran hold_fall   when v(HOLD)=$&half_avdd fall=1 td=30u
meas tran hold_running max v(HOLD) from=2u to=22u
meas tran hold_after   max v(HOLD) from=33u to=42u
let watch_trip_us    = (hold_rise - last_ph1) * 1e6
let watch_release_ns = (hold_fall - restart_ph1) * 1e9
print watch_trip_us watch_release_ns hold_running hold_after

* READY, with the short count only
if ready_count lt 100
  meas tran clklost_rise when v(CLKLOST)=$&half_dvdd rise=1
  meas tran ready_fall   when v(READY)=$&half_dvdd fall=1
  meas tran ready_high   max v(READY) from=12u to=22u
  meas tran ready_lost   max v(READY) from=26u to=32u
  meas tran ready_again  max v(READY) from=41u to=42u
  let ready_fall_after_clklost_ns = (ready_fall - clklost_rise) * 1e9
  print ready_fall_after_clklost_ns ready_high ready_lost ready_again
else
  meas tran ready_max max v(READY) from=1u to=42u
  print ready_max
end

* AVDD current of the tuned-mode blocks
meas tran i_static  avg i(vblocks) from=1u to=2u
meas tran i_running avg i(vblocks) from=10u to=20u
meas tran i_watch   avg i(vwatch) from=10u to=20u
meas tran i_stopped avg i(vwatch) from=22.5u to=31.5u
let static_current_na   = i_static * 1e9
let running_current_ua  = i_running * 1e6
let watch_running_ua    = i_watch * 1e6
let watch_stopped_ua    = i_stopped * 1e6
print static_current_na running_current_ua watch_running_ua watch_stopped_ua
.endc
.end
