* tuned_power: AVDD power in the tuned mode
* ==========================================================================
* tuned_power.sp  AVDD power with the tuning loop running
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice
.include $ROOT/benches/tuned_ic.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vrstn rstnset 0 pwl(0 0 0.3u 0 0.31u {dvdd})
rrstn rstnset RSTN 1k
vtune tuneset 0 {dvdd}
rtune tuneset TUNE 1k
vgate tclk_gate 0 1
vinp drivep VCM dc {incm}
vinn driven VCM dc {incm}

.control
set num_threads=1
* EN rises near 0.6 us; the mean is taken over four whole f_SC periods
* after the blocks have come up
tran 0.05u 8u 0 0.2u
meas tran supply_current avg i(vavdd) from=4u to=8u
meas tran supply_voltage avg v(avddset) from=4u to=8u
meas tran en_level avg v(xdut.xcore.en) from=4u to=8u
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw en_level
.endc
.end
