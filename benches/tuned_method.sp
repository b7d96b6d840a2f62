* tuned_method: the tuned bench's cutoff from tones against ac, static mode
* ==========================================================================
* tuned_method.sp  transient cutoff from tones against the ac cutoff
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_static
.include $ROOT/benches/nodesets.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5

* the tuned bench's five tones, with the ac source on the first
vinp1 drivep t1p dc 0 ac 0.5 sin(0 0.05 12.5k)
vinp2 t1p t2p sin(0 0.05 50k)
vinp3 t2p t3p sin(0 0.05 62.5k)
vinp4 t3p t4p sin(0 0.05 200k)
vinp5 t4p VCM sin(0 0.05 250k)
vinn1 driven t1n dc 0 ac 0.5 180 sin(0 -0.05 12.5k)
vinn2 t1n t2n sin(0 -0.05 50k)
vinn3 t2n t3n sin(0 -0.05 62.5k)
vinn4 t3n t4n sin(0 -0.05 200k)
vinn5 t4n VCM sin(0 -0.05 250k)

.control
set num_threads=1

* the ac bench's sweep in each range
ac dec 50 100 10meg
let gain = db(v(outp, outn) / v(inp, inn))
wrdata method_ac_low.txt gain
alterparam range_sel = 1
reset
ac dec 50 100 10meg
let gain = db(v(outp, outn) / v(inp, inn))
wrdata method_ac_high.txt gain

* the tuned bench's run: low range to 120 us, then high
alterparam range_sel = 0
alterparam range_switch = 120u
alterparam range_after = 1
reset
save v(inp) v(inn) v(outp) v(outn)
tran 0.05u 220u 0 0.05u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata method_io.txt vin vout
.endc
.end
