* tuned_spur: clock spurs and tone sidebands with the loop locked, 1 Vpp, 10 kHz
* ==========================================================================
* tuned_spur.sp  clock spurs and sidebands of a tone, tuned mode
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

vinp drivep VCM dc {incm} sin({incm} 0.255 10k)
vinn driven VCM dc {incm} sin({incm} -0.255 10k)

.include $ROOT/benches/tuned_ic.spice

.control
set num_threads=1
* 50 us for the tone's onset, then one period of 10 kHz, which holds whole
* periods of f_SC / 2
save v(outp) v(outn)
tran 0.02u 150u 0 0.02u
let vout = v(outp) - v(outn)
wrdata tuned_spur_out.txt vout
.endc
.end
