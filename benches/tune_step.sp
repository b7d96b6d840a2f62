* tune_step: the loop's answer to a 2% longer TCLK period after lock
* ==========================================================================
* tune_step.sp  loop step response to a TCLK period step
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
vgate tclk_gate 0 1
vinp drivep VCM dc {incm}
vinn driven VCM dc {incm}

* period 125 ns, then 127.5 ns from 30 us
.param tclk_step_at = 30u
.param tclk_period_after = 127.5n

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
save v(xdut.xcore.vtune)
tran 0.05u 330u 0 0.05u
wrdata tune_step_vtune.txt v(xdut.xcore.vtune)
.endc
.end
