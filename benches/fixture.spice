* ==========================================================================
* fixture.spice  filter with bias, controls and output loads
* ==========================================================================
* Every filter bench includes this file and adds the filter, its supply and its input.
.include $ROOT/cells/filter_core.spice
.include $ROOT/cells/railquietfilter.spice
.include $ROOT/params/trim.spice
.param range_sel = 0
.param incm      = 0
.options method=gear reltol=1e-4



* logic supply of the microcontroller's core
vdvdd dvddset 0 {dvdd}
rdvdd dvddset DVDD 0.5

* the controller's RTL, compiled by make
.model tune_rtl d_cosim (simulation = "ivlng" sim_args = ["$ROOT/build/tune_ctrl"])

* bias current pulled from the pin
ibias IBIAS 0 10u
rbias IBIAS 0 100meg

* static controls through 1 kOhm
* A bench that switches RANGE during a run sets range_switch and range_after.
.param range_switch = 1
.param range_after  = {range_sel}
vrange rangeset 0 pwl(0 {range_sel * vdd} {range_switch} {range_sel * vdd} {range_switch + 10n} {range_after * vdd})
rrange rangeset RANGE 1k
vtrim2 trim2set 0 {trim2 * vdd}
rtrim2 trim2set TRIM2 1k
vtrim1 trim1set 0 {trim1 * vdd}
rtrim1 trim1set TRIM1 1k
vtrim0 trim0set 0 {trim0 * vdd}
rtrim0 trim0set TRIM0 1k

* sampling capacitor of the ADC behind its switch
rloadp OUTP samplep 100
cloadp samplep 0 2p
rloadn OUTN samplen 100
cloadn samplen 0 2p

* source impedance of the driving stage
rinp drivep INP 1k
rinn driven INN 1k
