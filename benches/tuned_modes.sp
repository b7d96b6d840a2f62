* tuned_modes: mode changes with a tone running, one case a run
* ==========================================================================
* tuned_modes.sp  TUNE, RSTN and TCLK changes with a tone running
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice

* mode_case 1: static, TUNE raised at 100 us and lowered at 500 us
* mode_case 2: tuned from the start value, RSTN low at 100 us
* mode_case 3: tuned from the start value, TCLK stopped from 100 to 300 us
.param mode_case = 1
.param tune_up   = {mode_case == 1 ? 100u : 0}
.param tune_down = {mode_case == 1 ? 500u : 1}
.param reset_at  = {mode_case == 2 ? 100u : 1}
.param stop_from = {mode_case == 3 ? 100u : 1}
.param stop_to   = {mode_case == 3 ? 300u : 1.1}

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vrstn rstnset 0 pwl(0 0 0.5u 0 0.51u {dvdd} {reset_at} {dvdd} {reset_at + 10n} 0)
rrstn rstnset RSTN 1k
vtune tuneset 0 pwl(0 0 {tune_up} 0 {tune_up + 10n} {dvdd} {tune_down} {dvdd} {tune_down + 10n} 0)
rtune tuneset TUNE 1k
vgate tclk_gate 0 pwl(0 1 {stop_from - 10n} 1 {stop_from} 0 {stop_to - 10n} 0 {stop_to} 1)

* 1 Vpp at 10 kHz with a 0.2 Vpp tone at the low range's cutoff
vinp1 drivep t1p sin(0 0.255 10k)
vinp2 t1p VCM sin(0 0.05 50k)
vinn1 driven t1n sin(0 -0.255 10k)
vinn2 t1n VCM sin(0 -0.05 50k)

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ready) v(xdut.xcore.vtune) v(xdut.xcore.en)
tran 0.05u 700u 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata modes_io.txt vin vout
wrdata modes_logic.txt v(ready) v(xdut.xcore.vtune) v(xdut.xcore.en)
.endc
.end
