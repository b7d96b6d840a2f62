* tuned_lock: lock from power-up or from TUNE raised, READY
* ==========================================================================
* tuned_lock.sp  lock time of the tuning loop and READY
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter

* from_tune = 0: AVDD ramps in 10 us with TUNE high, the controller leaves
* reset at 12 us, and once READY has risen the clock stops for 60 us.
* from_tune = 1: the filter starts in the static mode and TUNE rises at 40 us.
.param from_tune = 0
.param tune_at   = {from_tune ? 40u : 0}

vavdd avddset 0 pwl(0 0 10u {vdd})
ravdd avddset AVDD 0.5
vrstn rstnset 0 pwl(0 0 12u 0 12.01u {dvdd})
rrstn rstnset RSTN 1k
vtune tuneset 0 pwl(0 0 {tune_at} 0 {tune_at + 10n} {dvdd})
rtune tuneset TUNE 1k
vgate tclk_gate 0 pwl(0 1 {from_tune ? 1 : 569.99u} 1 {from_tune ? 1.00001 : 570u} 0
+ {from_tune ? 1.1 : 629.99u} 0 {from_tune ? 1.10001 : 630u} 1)

* tone at the low range's cutoff, 0.2 Vpp differential
vinp drivep VCM dc {incm} sin({incm} 0.05 50k)
vinn driven VCM dc {incm} sin({incm} -0.05 50k)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready) v(xdut.xcore.xtune.hold)
tran 0.05u 640u 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata lock_io.txt vin vout
wrdata lock_logic.txt v(ready) v(xdut.xcore.xtune.hold)
.endc
.end
