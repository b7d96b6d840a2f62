* supply: AVDD to differential output at 1 MHz against the passband gain
* ==========================================================================
* supply.sp  supply rejection at 1 MHz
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

vavdd avddset 0 dc {vdd} ac 1
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} ac 0
vinn driven VCM dc {incm} ac 0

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

ac dec 20 100k 10meg
let leak = db(v(outp, outn) / v(avddset))
wrdata supply_rejection.txt leak

alter @vavdd[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 20 100 10k
let gain = db(v(outp, outn) / v(inp, inn))
wrdata supply_gain.txt gain
.endc
.end
