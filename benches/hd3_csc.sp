* hd3_csc: the filter against its CSC-only twin at equal gm, 1 Vpp, 10 kHz
* ==========================================================================
* hd3_csc.sp  filter against its CSC-only twin at equal gm
* ==========================================================================
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_mode.spice
.include $ROOT/cells/filter_core_csc.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_static

* twin: the same biquad with gm_cell_csc cells, its own bias pin and loads,
* on the same supply and control pins
xtwin AVDD 0 TINP TINN TOUTP TOUTN TVCM TIBIAS RANGE TRIM2 TRIM1 TRIM0
+ TCMX TCMX TCMY TCMY DVDD 0 0 0 0 DVDD 0 tclklost filter_core_csc
itbias TIBIAS 0 10u
rtbias TIBIAS 0 100meg
rtloadp TOUTP tsamplep 100
ctloadp tsamplep 0 2p
rtloadn TOUTN tsamplen 100
ctloadn tsamplen 0 2p
rtinp tdrivep TINP 1k
rtinn tdriven TINN 1k

* Both two-integrator loops are steered to their working operating point, as
* in the hd3 bench.
.include $ROOT/benches/nodesets.spice
.include $ROOT/benches/nodesets_twin.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} ac 0.5 sin({incm} 0.255 10k)
vinn driven VCM dc {incm} ac 0.5 180 sin({incm} -0.255 10k)
vtinp tdrivep TVCM dc {incm} ac 0.5 sin({incm} 0.255 10k)
vtinn tdriven TVCM dc {incm} ac 0.5 180 sin({incm} -0.255 10k)

.control
set num_threads=1
* operating point for make nodesets
op
set filetype=ascii
write op_point.raw

* cutoffs, the check of equal G
ac dec 50 100 10meg
let gain = db(v(outp, outn) / v(inp, inn))
let twin_gain = db(v(toutp, toutn) / v(tinp, tinn))
wrdata hd3_csc_ac.txt gain twin_gain

* spectra
* 100 us to settle and the four periods that the post takes. The twin, the
* slower of the two, holds its HD3 within 0.01 dB from 60 us on at typical.
save v(outp) v(outn) v(toutp) v(toutn)
tran 0.1u 500u 0 0.1u
let vout = v(outp) - v(outn)
let tout = v(toutp) - v(toutn)
wrdata hd3_out.txt vout
wrdata hd3_csc_out.txt tout
.endc
.end
