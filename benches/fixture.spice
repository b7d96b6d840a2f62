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



* bias current pulled from the pin
ibias IBIAS 0 10u
rbias IBIAS 0 100meg

* static controls through 1 kOhm
vrange rangeset 0 {range_sel * vdd}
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
