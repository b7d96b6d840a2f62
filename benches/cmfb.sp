* cmfb: loop gain of each common-mode loop with the other closed
* ==========================================================================
* cmfb.sp  loop gain of both common-mode loops, common-mode step
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_top.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm}
vinn driven VCM dc {incm}

* The tuned mode's inputs rest as the controller leaves them in reset.
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 cmxd cmxs cmyd cmys
+ DVDD 0 0 0 0 DVDD 0 clklost filter_core

* every node started near the working operating point, as in the ac bench
.include $ROOT/benches/nodesets_core.spice

* Middlebrook's double injection at the sink gates, so the DC loop stays closed
* and the amplifier keeps its real load: a series voltage, then a shunt current
vbreakx cmxs cmxd dc 0 ac 0
iinjx   0    cmxs dc 0 ac 0
vbreaky cmys cmyd dc 0 ac 0
iinjy   0    cmys dc 0 ac 0

* common-mode step: 1 uA into each X node from 5 us
.param step_x = 0
istepxp 0 xdut.xp pwl(0 0 5u 0 5.1u {step_x})
istepxn 0 xdut.xn pwl(0 0 5u 0 5.1u {step_x})

.control
set num_threads=1

* operating point
op
let x_cm_offset_mv = 1000 * ((v(xdut.xp) + v(xdut.xn)) / 2 - v(vcm))
let y_cm_offset_mv = 1000 * ((v(xdut.yp) + v(xdut.yn)) / 2 - v(vcm))
let out_offset_mv = 1000 * (v(outp) - v(outn))
let out_cm_shift_v = (v(outp) + v(outn)) / 2 - v(vcm)
let cmfb_x_v = v(cmxs)
let cmfb_y_v = v(cmys)
print x_cm_offset_mv y_cm_offset_mv out_offset_mv out_cm_shift_v cmfb_x_v cmfb_y_v


* X loop
alter @vbreakx[acmag] = 1
ac dec 40 10 100meg
let voltage_ratio = -v(cmxd) / v(cmxs)
alter @vbreakx[acmag] = 0
alter @iinjx[acmag] = 1
ac dec 40 10 100meg
let returned = i(vbreakx)
let loop = (ac1.voltage_ratio * returned + returned - 1) / (ac1.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_x.txt loop_db loop_phase
alter @iinjx[acmag] = 0

* Y loop
alter @vbreaky[acmag] = 1
ac dec 40 10 100meg
let voltage_ratio = -v(cmyd) / v(cmys)
alter @vbreaky[acmag] = 0
alter @iinjy[acmag] = 1
ac dec 40 10 100meg
let returned = i(vbreaky)
let loop = (ac3.voltage_ratio * returned + returned - 1) / (ac3.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_y.txt loop_db loop_phase

* common-mode step response of the closed loops
alterparam step_x = 1u
reset
tran 20n 25u 0 20n
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let ycm = (v(xdut.yp) + v(xdut.yn)) / 2
wrdata cm_step.txt xcm ycm
.endc
.end
