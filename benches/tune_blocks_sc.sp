* tune_blocks_sc: tune_sc alone, switch resistance, settling of C_R, charge per period, route gaps
* ==========================================================================
* tune_blocks_sc.sp  tune_sc switch, settling and charge figures
* ==========================================================================
.options method=gear reltol=1e-4

* The bias block's operating point does not converge in Newton from the
* default start. A 1 TOhm shunt on every node lets it converge, and it
* moves the charge per period by less than 1 ppm.
.options rshunt=1e12

.param vt = 0.3
.param edge = 2n
.param period = 1u
.param count = 125n
.param start = 100n

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5

* --------------------------------------------------------------------------
* VCM from the bias block, loaded by the replica's input diode
* --------------------------------------------------------------------------
xbias    AVDD 0 IBIAS VCM IREP VBP VBSF bias
ibias    IBIAS 0 10u
xmirep   IREP IREP AVDD AVDD sg13_hv_pmos w=125u l=8u ng=125

* --------------------------------------------------------------------------
* port levels
* --------------------------------------------------------------------------
* Every analog port sits at VCM plus its own offset. vlevel moves them all
* together for the switch resistance sweeps.
bvcm     cmcopy  0       v = v(VCM)
vlevel   level   cmcopy  dc 0
vtpoff   vtpset  level   dc {vt / 2}
vtnoff   vtnset  level   dc {-vt / 2}

* vt_ref's buffered outputs, 1 kOhm each
rvtp     vtpset  VTP     1k
rvtn     vtnset  VTN     1k

* M held at VCM, as tune_amp's input and the third CMFB hold its mean
rmp      level   MP      1k
rmn      level   MN      1k

* dummy pair tied to VCM at the top level
rdp      level   DP      1k
rdn      level   DN      1k

* master's gates and outputs (cell input and output capacitance, estimates)
cgp      GP      0       150f
cgn      GN      0       150f
cop      OP      0       100f
con      ON      0       100f

* test currents for the switch resistance, off in the transient
itgp     0  GP      dc 0
itgn     0  GN      dc 0
itop     0  OP      dc 0
iton     0  ON      dc 0
itca     0  xdut.CA dc 0
itcb     0  xdut.CB dc 0

* --------------------------------------------------------------------------
* phases at AVDD level
* --------------------------------------------------------------------------
* Each pulse source carries a DC source in series, which the switch
* resistance sweeps use to hold a phase. level_up's output, 500 Ohm.
vph1     ph1p    0       pulse(0 {vdd} {start} {edge} {edge} {3 * count - edge} {period})
vph1b    ph1bp   0       pulse({vdd} 0 {start} {edge} {edge} {3 * count - edge} {period})
vph2     ph2p    0       pulse(0 {vdd} {start + 4 * count} {edge} {edge} {3 * count - edge} {period})
vph2b    ph2bp   0       pulse({vdd} 0 {start + 4 * count} {edge} {edge} {3 * count - edge} {period})
vchop    chopp   0       pulse(0 {vdd} {start} {edge} {edge} {period - edge} {2 * period})
vchopb   chopbp  0       pulse({vdd} 0 {start} {edge} {edge} {period - edge} {2 * period})
vblank   blankp  0       pulse(0 {vdd} {start} {edge} {edge} {3 * count - edge} {period})
vblankb  blankbp 0       pulse({vdd} 0 {start} {edge} {edge} {3 * count - edge} {period})

* HOLD rises inside period 3's feed and falls inside period 4's feed
vhold    holdp   0       pwl(0 0 3.762u 0 {3.762u + edge} {vdd} 4.786u {vdd} {4.786u + edge} 0)
vholdb   holdbp  0       pwl(0 {vdd} 3.762u {vdd} {3.762u + edge} 0 4.786u 0 {4.786u + edge} {vdd})

vph1dc    ph1d    ph1p    dc 0
vph1bdc   ph1bd   ph1bp   dc 0
vph2dc    ph2d    ph2p    dc 0
vph2bdc   ph2bd   ph2bp   dc 0
vchopdc   chopd   chopp   dc 0
vchopbdc  chopbd  chopbp  dc 0
vblankdc  blankd  blankp  dc 0
vblankbdc blankbd blankbp dc 0

rph1     ph1d    PH1     500
rph1b    ph1bd   PH1B    500
rph2     ph2d    PH2     500
rph2b    ph2bd   PH2B    500
rchop    chopd   CHOP    500
rchopb   chopbd  CHOPB   500
rblank   blankd  BLANK   500
rblankb  blankbd BLANKB  500
rhold    holdp   HOLD    500
rholdb   holdbp  HOLDB   500

* --------------------------------------------------------------------------
* block under test
* --------------------------------------------------------------------------
xdut AVDD 0 VTP VTN GP GN OP ON MP MN DP DN PH1 PH1B PH2 PH2B CHOP CHOPB BLANK BLANKB
+ HOLD HOLDB tune_sc

* --------------------------------------------------------------------------
* C_R alone, for its value at the corner
* --------------------------------------------------------------------------
xcr      crtop 0 tune_sc_cr
vcr      crtop 0 dc 0 ac 1

* --------------------------------------------------------------------------
* switch thresholds at VCM
* --------------------------------------------------------------------------
* Constant-current thresholds of the output switches, 50 nA per square with
* the source at VCM, give the instants at which a route starts or stops
* conducting.
ithn     AVDD    thn     {50n * 4 / 0.45}
xmthn    thn thn cmcopy 0 sg13_hv_nmos w=4u l=0.45u ng=1
ithp     thp     0       {50n * 2 / 0.45}
xmthp    thp thp cmcopy AVDD sg13_hv_pmos w=2u l=0.45u ng=1

.control
set num_threads=1
op
let supply = v(avddset)
set vdd_v = $&supply

* ---------------------------------------------------------------------------
* C_R
* ---------------------------------------------------------------------------
ac lin 1 1meg 1meg
let cr = -imag(i(vcr)) / (2 * pi * 1meg)
let cr_pf = real(cr) * 1e12
print cr_pf
let cr_f = cr_pf * 1e-12
set cr_value = $&cr_f

* ---------------------------------------------------------------------------
* switch resistance at VCM - 0.3, VCM and VCM + 0.3 V
* ---------------------------------------------------------------------------
alter vtpoff dc = 0
alter vtnoff dc = 0
alter itgp dc = 10u
alter itgn dc = 10u
alter itop dc = 10u
alter iton dc = 10u
alter itca dc = 10u
alter itcb dc = 10u

* PH1, CHOP low, M fed straight
alter vph1dc dc = $vdd_v
alter vph1bdc dc = -$vdd_v
dc vlevel -0.3 0.3 0.3
let r_ph1_ca_kohm = vecmax((v(xdut.ca) - v(vtp)) / 10u) / 1k
let r_ph1_cb_kohm = vecmax((v(xdut.cb) - v(vtn)) / 10u) / 1k
let r_chop_gp_vtp_kohm = vecmax((v(gp) - v(vtp)) / 10u) / 1k
let r_chop_gn_vtn_kohm = vecmax((v(gn) - v(vtn)) / 10u) / 1k
let r_out_op_mp_kohm = vecmax((v(op) - v(mp)) / 10u) / 1k
let r_out_on_mn_kohm = vecmax((v(on) - v(mn)) / 10u) / 1k
print r_ph1_ca_kohm r_ph1_cb_kohm r_chop_gp_vtp_kohm r_chop_gn_vtn_kohm r_out_op_mp_kohm r_out_on_mn_kohm
alter vph1dc dc = 0
alter vph1bdc dc = 0

* PH2, CHOP high, M fed crossed
alter vph2dc dc = $vdd_v
alter vph2bdc dc = -$vdd_v
alter vchopdc dc = $vdd_v
alter vchopbdc dc = -$vdd_v
dc vlevel -0.3 0.3 0.3
let r_ph2_ca_kohm = vecmax((v(xdut.ca) - v(mn)) / 10u) / 1k
let r_ph2_cb_kohm = vecmax((v(xdut.cb) - v(mp)) / 10u) / 1k
let r_chop_gp_vtn_kohm = vecmax((v(gp) - v(vtn)) / 10u) / 1k
let r_chop_gn_vtp_kohm = vecmax((v(gn) - v(vtp)) / 10u) / 1k
let r_out_op_mn_kohm = vecmax((v(op) - v(mn)) / 10u) / 1k
let r_out_on_mp_kohm = vecmax((v(on) - v(mp)) / 10u) / 1k
print r_ph2_ca_kohm r_ph2_cb_kohm r_chop_gp_vtn_kohm r_chop_gn_vtp_kohm r_out_op_mn_kohm r_out_on_mp_kohm
alter vph2dc dc = 0
alter vph2bdc dc = 0
alter vchopdc dc = 0
alter vchopbdc dc = 0

* BLANK, dummy route
alter vblankdc dc = $vdd_v
alter vblankbdc dc = -$vdd_v
dc vlevel -0.3 0.3 0.3
let r_out_op_dp_kohm = vecmax((v(op) - v(dp)) / 10u) / 1k
let r_out_on_dn_kohm = vecmax((v(on) - v(dn)) / 10u) / 1k
print r_out_op_dp_kohm r_out_on_dn_kohm
alter vblankdc dc = 0
alter vblankbdc dc = 0

alter vtpoff dc = 0.15
alter vtnoff dc = -0.15
alter itgp dc = 0
alter itgn dc = 0
alter itop dc = 0
alter iton dc = 0
alter itca dc = 0
alter itcb dc = 0

* ---------------------------------------------------------------------------
* transient, six periods
* ---------------------------------------------------------------------------
tran 0.1n 5.6u 0 0.2n
let plates = v(xdut.ca) - v(xdut.cb)
let half = $vdd_v / 2

* settling of C_R in period 2
meas tran ph1_on  when v(ph1)=$&half rise=1 from=2.05u to=2.2u
meas tran ph1_off when v(ph1)=$&half fall=1 from=2.2u to=2.6u
meas tran ph2_on  when v(ph2)=$&half rise=1 from=2.5u to=2.7u
meas tran ph2_off when v(ph2)=$&half fall=1 from=2.7u to=3.1u
meas tran plates_ph1_start find plates at=2.099u
meas tran plates_ph1_end   find plates at=2.474u
meas tran plates_ph2_start find plates at=2.599u
meas tran plates_ph2_end   find plates at=2.974u
let ph1_target = plates_ph1_start + 0.632 * (plates_ph1_end - plates_ph1_start)
let ph2_target = plates_ph2_start + 0.632 * (plates_ph2_end - plates_ph2_start)
meas tran ph1_tau_at when plates=$&ph1_target rise=1 from=2.09u to=2.48u
meas tran ph2_tau_at when plates=$&ph2_target fall=1 from=2.59u to=2.98u
let tau_ph1_ns = (ph1_tau_at - ph1_on) * 1e9
let tau_ph2_ns = (ph2_tau_at - ph2_on) * 1e9
let time_constants_ph1 = (ph1_off - ph1_on) / (ph1_tau_at - ph1_on)
let time_constants_ph2 = (ph2_off - ph2_on) / (ph2_tau_at - ph2_on)
print tau_ph1_ns tau_ph2_ns time_constants_ph1 time_constants_ph2

* charge taken from MP and given to MN over period 2
let into_mp = (v(level) - v(mp)) / 1k
let into_mn = (v(level) - v(mn)) / 1k
meas tran q_mp integ into_mp from=2.1u to=3.1u
meas tran q_mn integ into_mn from=2.1u to=3.1u
let charge_pc = (q_mp - q_mn) / 2 * 1e12
let charge_error_pct = ((q_mp - q_mn) / 2 / ($cr_value * 0.3) - 1) * 100
print charge_pc charge_error_pct

* route gaps at OP and ON
* Ten route changes: BLANK edges of periods 1, 2, 3 and 5, and HOLD's two
* edges. A route stops conducting when both its devices are below their
* thresholds and starts when either is above. Near AVSS at slow the PMOS
* never reaches its threshold, and the NMOS alone decides. A gap is
* positive, an overlap negative.
let vtn = v(thn)[0] - v(cmcopy)[0]
let vtp = v(cmcopy)[0] - v(thp)[0]
set starts = ( 1.1u 1.475u 2.1u 2.475u 3.1u 3.475u 3.762u 4.786u 5.1u 5.475u )
set olds   = ( cross dummy straight dummy cross dummy straight dummy cross dummy )
set news   = ( dummy straight dummy cross dummy straight dummy cross dummy straight )
let gap_max_ns = -1e3
let overlap_max_ns = 0
let index = 1
repeat 10
  let window_from = $starts[$&index] - 10n
  let window_to = $starts[$&index] + 60n
  foreach node op on
    let old_n = v(xdut.$olds[$&index]_on) - v($node)
    let old_p = v($node) - v(xdut.$olds[$&index]_b)
    let new_n = v(xdut.$news[$&index]_on) - v($node)
    let new_p = v($node) - v(xdut.$news[$&index]_b)
    meas tran old_n_off when old_n=$&vtn fall=1 from=$&window_from to=$&window_to
    meas tran new_n_on when new_n=$&vtn rise=1 from=$&window_from to=$&window_to
    let off_at = old_n_off
    let on_at = new_n_on
    if vecmax(old_p) > vtp
      meas tran old_p_off when old_p=$&vtp fall=1 from=$&window_from to=$&window_to
      if old_p_off > off_at
        let off_at = old_p_off
      end
    end
    if vecmax(new_p) > vtp
      meas tran new_p_on when new_p=$&vtp rise=1 from=$&window_from to=$&window_to
      if new_p_on < on_at
        let on_at = new_p_on
      end
    end
    let gap = (on_at - off_at) * 1e9
    echo route change $&index $node gap $&gap ns
    if gap > gap_max_ns
      let gap_max_ns = gap
    end
    if -gap > overlap_max_ns
      let overlap_max_ns = -gap
    end
  end
  let index = index + 1
end
print gap_max_ns overlap_max_ns
.endc
.end
