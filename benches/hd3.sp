* hd3: third harmonic at vpp differential output (1 Vpp by default), 10 kHz
* ==========================================================================
* hd3.sp  third harmonic of the filter at 10 kHz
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

.param vpp = 1
vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} sin({incm} {0.255 * vpp} 10k)
vinn driven VCM dc {incm} sin({incm} {-0.255 * vpp} 10k)

.control
set num_threads=1
* 100 us of settling, then the two periods that the spectrum takes
save v(outp) v(outn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.yp) v(xdut.xcore.yn)
tran 0.2u 300u 0 0.2u
let vout = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn)) / 2
let x_cm = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let y_cm = (v(xdut.xcore.yp) + v(xdut.xcore.yn)) / 2
wrdata hd3_out.txt vout
wrdata hd3_cm.txt out_cm x_cm y_cm
.endc
.end
