* hd3: third harmonic at vpp differential output (1 Vpp by default), 10 kHz
* ==========================================================================
* hd3.sp  third harmonic of the filter at 10 kHz
* ==========================================================================
.include $ROOT/benches/fixture.spice
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 railquietfilter

* The two-integrator loop has a latched common-mode solution as well, so every
* node is started near the working operating point, from which Newton
* converges. The startup bench shows that the circuit itself leaves both
* latched states.
.include $ROOT/benches/nodesets.spice

.param vpp = 1
vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5
vinp drivep VCM dc {incm} sin({incm} {0.255 * vpp} 10k)
vinn driven VCM dc {incm} sin({incm} {-0.255 * vpp} 10k)

.control
set num_threads=1
tran 0.1u 800u 0 0.1u
let vout = v(outp) - v(outn)
wrdata hd3_out.txt vout
.endc
.end
