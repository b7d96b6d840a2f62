* startup: settling from the supply ramp, then a 10 kHz tone
* ==========================================================================
* startup.sp  settling from the supply ramp and wrong states
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_static

* The run starts at zero supply, where Newton converges without nodesets
* and no latched state exists yet.

* supply ramp 0 to vdd in 10 us
vavdd avddset 0 pwl(0 0 10u {vdd})
ravdd avddset AVDD 0.5

* tone from 130 us, 0.2 Vpp differential
vinp drivep VCM dc {incm} sin({incm} 0.05 10k 130u)
vinn driven VCM dc {incm} sin({incm} -0.05 10k 130u)

* wrong common-mode states forced until 30 us: X high with Y low, or the reverse
* The forcing currents rise over the first microsecond, because at zero
* supply they have nowhere to flow and the operating point at time zero
* would fall back to ngspice's transient stepping.
.param force_x = 0
.param force_y = 0
iforcexp 0 xdut.xcore.xp pwl(0 0 1u {force_x} 30u {force_x} 31u 0)
iforcexn 0 xdut.xcore.xn pwl(0 0 1u {force_x} 30u {force_x} 31u 0)
iforceyp 0 xdut.xcore.yp pwl(0 0 1u {force_y} 30u {force_y} 31u 0)
iforceyn 0 xdut.xcore.yn pwl(0 0 1u {force_y} 30u {force_y} 31u 0)

.control
set num_threads=1
tran 0.1u 280u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
let vout = v(outp) - v(outn)
let vin = v(drivep) - v(driven)
wrdata startup_cm.txt vcm_out
wrdata startup_out.txt vout
wrdata startup_in.txt vin

alterparam force_x = 20u
alterparam force_y = -20u
reset
tran 0.1u 130u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
wrdata startup_x_high.txt vcm_out

alterparam force_x = -20u
alterparam force_y = 20u
reset
tran 0.1u 130u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
wrdata startup_y_high.txt vcm_out
.endc
.end
