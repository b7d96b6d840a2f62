* tuned_hd3: third harmonic in the tuned mode, 1 Vpp, 10 kHz, low range
* ==========================================================================
* tuned_hd3.sp  third harmonic of the filter, tuned mode
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tuned_mode.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_tuned.spice

.param vpp = 1
vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vrstn rstnset 0 {dvdd}
rrstn rstnset RSTN 1k
vtune tuneset 0 {dvdd}
rtune tuneset TUNE 1k
vgate tclk_gate 0 1

vinp drivep VCM dc {incm} sin({incm} {0.255 * vpp} 10k)
vinn driven VCM dc {incm} sin({incm} {-0.255 * vpp} 10k)

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
* 100 us of settling, then the two periods that the spectrum takes, as in
* the static hd3 bench
save v(outp) v(outn)
tran 0.05u 300u 0 0.05u
let vout = v(outp) - v(outn)
wrdata hd3_out.txt vout
.endc
.end
