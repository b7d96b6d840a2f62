* tuned_settle: the loop's settled VTUNE, for the committed start values
* ==========================================================================
* tuned_settle.sp  settled VTUNE from TUNE raised, no input
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vrstn rstnset 0 pwl(0 0 0.5u 0 0.51u {dvdd})
rrstn rstnset RSTN 1k
vtune tuneset 0 {dvdd}
rtune tuneset TUNE 1k
vgate tclk_gate 0 1
vinp drivep VCM dc {incm}
vinn driven VCM dc {incm}

.control
set num_threads=1
save v(xdut.xcore.vtune)
tran 0.05u 600u 0 0.2u
meas tran vtune_v avg v(xdut.xcore.vtune) from=560u to=600u
meas tran vtune_early_v avg v(xdut.xcore.vtune) from=500u to=540u
let vtune_change_mv = 1000 * (vtune_v - vtune_early_v)
print vtune_v vtune_change_mv
wrdata tuned_settle_vtune.txt v(xdut.xcore.vtune)
.endc
.end
