* noise: differential output noise from 1 kHz to the cutoff
* ==========================================================================
* noise.sp  differential output noise from 1 kHz to the cutoff
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_mode.spice
.include $ROOT/benches/filter_schematic.spice

* The specification takes noise on the schematic, and only schematic device
* names show which group makes the noise, so the filter runs on schematic
* cells here even where gm_cell is extracted.
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_sch

* The two-integrator loop has a latched common-mode solution as well, so every
* node is started near the working operating point, from which Newton
* converges. The startup bench shows that the circuit itself leaves both
* latched states.
.include $ROOT/benches/nodesets_schematic.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} ac 0.5
vinn driven VCM dc {incm}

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

ac dec 50 100 10meg
let gain = db(v(outp, outn) / v(inp, inn))
wrdata noise_gain.txt gain
noise v(outp, outn) vinp dec 50 100 1meg
setplot noise1
wrdata noise_density.txt onoise_spectrum

* contributors from 1 kHz to 50 kHz
* A points-per-summary count above the sweep keeps every generator's total
* without printing a summary at each point.
noise v(outp, outn) vinp dec 50 1k 50k 100000
setplot noise4
print all > noise_devices.txt
.endc
.end
