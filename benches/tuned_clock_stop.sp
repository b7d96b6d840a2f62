* tuned_clock_stop: cutoff held for 1 ms with TCLK stopped after lock
* ==========================================================================
* tuned_clock_stop.sp  cutoff drift and READY with TCLK stopped
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vrstn rstnset 0 {dvdd}
rrstn rstnset RSTN 1k
vtune tuneset 0 {dvdd}
rtune tuneset TUNE 1k

* clock stops at 60 us, while it is low, for the rest of the run
vgate tclk_gate 0 pwl(0 1 59.99u 1 60u 0)

* tone at the low range's cutoff, 0.2 Vpp differential
vinp drivep VCM dc {incm} sin({incm} 0.05 50k)
vinn driven VCM dc {incm} sin({incm} -0.05 50k)

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.vtune) v(xdut.xcore.xtune.hold) v(ready)
tran 0.05u 1060u 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata clock_stop_io.txt vin vout
wrdata clock_stop_logic.txt v(xdut.xcore.xtune.hold) v(ready) v(xdut.xcore.vtune)
.endc
.end
