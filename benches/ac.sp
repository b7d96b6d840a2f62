* ac: passband gain at 1 kHz and -3 dB cutoff
* ==========================================================================
* ac.sp  passband gain at 1 kHz and -3 dB cutoff
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_static

* The two-integrator loop has a latched common-mode solution as well, so every
* node is started near the working operating point, from which Newton
* converges. The startup bench shows that the circuit itself leaves both
* latched states.
.include $ROOT/benches/nodesets.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} ac 0.5
vinn driven VCM dc {incm} ac 0.5 180

.control
set num_threads=1

* operating point
op
let x_cm_offset_mv = 1000 * ((v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2 - v(vcm))
let y_cm_offset_mv = 1000 * ((v(xdut.xcore.yp) + v(xdut.xcore.yn)) / 2 - v(vcm))
let out_offset_mv = 1000 * (v(outp) - v(outn))
let out_cm_shift_v = (v(outp) + v(outn)) / 2 - v(vcm)
let cmfb_x_v = v(xdut.cmx)
let cmfb_y_v = v(xdut.cmy)
print x_cm_offset_mv y_cm_offset_mv out_offset_mv out_cm_shift_v cmfb_x_v cmfb_y_v
set filetype=ascii
write op_point.raw

ac dec 50 100 10meg
let gain = db(v(outp, outn) / v(inp, inn))
meas ac gain_db find gain at=1k
print gain_db
wrdata ac_gain.txt gain
let phase = 180 / pi * cph(v(outp, outn) / v(inp, inn))
wrdata ac_phase.txt phase
.endc
.end
