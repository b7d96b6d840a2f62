* startup: settling from the supply ramp, then a 10 kHz tone
* ==========================================================================
* startup.sp  settling from the supply ramp and wrong states
* ==========================================================================
.include $ROOT/benches/fixture.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 railquietfilter

* The two-integrator loop has a latched common-mode solution as well, so the
* operating point is steered to the working one. The startup bench shows that
* the circuit itself leaves both latched states.
.nodeset v(xdut.xcore.xp)={vdd - 1.9} v(xdut.xcore.xn)={vdd - 1.9}
.nodeset v(xdut.xcore.yp)={vdd - 1.9} v(xdut.xcore.yn)={vdd - 1.9}

* supply ramp 0 to vdd in 10 us
vavdd avddset 0 pwl(0 0 10u {vdd})
ravdd avddset AVDD 0.5

* tone from 200 us, 0.2 Vpp differential
vinp drivep VCM dc {incm} sin({incm} 0.05 10k 200u)
vinn driven VCM dc {incm} sin({incm} -0.05 10k 200u)

* wrong common-mode states forced until 30 us: X high with Y low, or the reverse
.param force_x = 0
.param force_y = 0
iforcexp 0 xdut.xcore.xp pwl(0 {force_x} 30u {force_x} 31u 0)
iforcexn 0 xdut.xcore.xn pwl(0 {force_x} 30u {force_x} 31u 0)
iforceyp 0 xdut.xcore.yp pwl(0 {force_y} 30u {force_y} 31u 0)
iforceyn 0 xdut.xcore.yn pwl(0 {force_y} 30u {force_y} 31u 0)

.control
set num_threads=1
tran 0.1u 500u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
let vout = v(outp) - v(outn)
let vin = v(drivep) - v(driven)
wrdata startup_cm.txt vcm_out
wrdata startup_out.txt vout
wrdata startup_in.txt vin

alterparam force_x = 20u
alterparam force_y = -20u
reset
tran 0.1u 200u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
wrdata startup_x_high.txt vcm_out

alterparam force_x = -20u
alterparam force_y = 20u
reset
tran 0.1u 200u 0 0.2u
let vcm_out = (v(outp) + v(outn)) / 2
wrdata startup_y_high.txt vcm_out
.endc
.end
