* tuned: cutoff in both ranges with the tuning loop running
* ==========================================================================
* tuned.sp  tuned cutoff in both ranges from the loop's start value
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5

* controller out of reset and tuned from the start, clock running
vrstn rstnset 0 {dvdd}
rrstn rstnset RSTN 1k
vtune tuneset 0 {dvdd}
rtune tuneset TUNE 1k
vgate tclk_gate 0 1

* RANGE high from 120 us, after the low range's window
.param range_sel = 0
.param range_switch = 120u
.param range_after = 1

* five tones of 0.2 Vpp differential each, whole periods in every 80 us
* window: 12.5, 50 and 62.5 kHz for the low range, 50, 200 and 250 kHz for
* the high range
vinp1 drivep t1p sin(0 0.05 12.5k)
vinp2 t1p t2p sin(0 0.05 50k)
vinp3 t2p t3p sin(0 0.05 62.5k)
vinp4 t3p t4p sin(0 0.05 200k)
vinp5 t4p VCM sin(0 0.05 250k)
vinn1 driven t1n sin(0 -0.05 12.5k)
vinn2 t1n t2n sin(0 -0.05 50k)
vinn3 t2n t3n sin(0 -0.05 62.5k)
vinn4 t3n t4n sin(0 -0.05 200k)
vinn5 t4n VCM sin(0 -0.05 250k)

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.vtune)
tran 0.05u 220u 0 0.05u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tuned_io.txt vin vout
wrdata tuned_vtune.txt v(xdut.xcore.vtune)
.endc
.end
