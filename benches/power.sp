* power: mean supply current after start-up times the supply
* ==========================================================================
* power.sp  supply power after start-up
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

vavdd avddset 0 pwl(0 0 10u {vdd})
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm}
vinn driven VCM dc {incm}

.control
set num_threads=1
tran 0.2u 300u
meas tran supply_current avg i(vavdd) from=200u to=300u
meas tran supply_voltage avg v(avddset) from=200u to=300u
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw
.endc
.end
