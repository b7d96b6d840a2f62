* ==========================================================================
* tuned_ic.spice  loop integrator and ripple filter at their start value
* ==========================================================================
* A tuned bench that begins at lock sets vint_start from vtune_start and
* holds these nodes there at time zero.
.ic v(xdut.xcore.xtune.xamp.vint) = {vint_start} v(xdut.xcore.xtune.xamp.rin) = {vint_start}
.ic v(xdut.xcore.xtune.xamp.filt) = {vint_start} v(xdut.xcore.xtune.xamp.f2a) = {vint_start}
.ic v(xdut.xcore.xtune.xamp.f2b) = {vint_start} v(xdut.xcore.vtune) = {vint_start}

* CSC sections of every cell at their working levels. With the controller in
* d_cosim the mixed operating point does not converge by Newton, and gmin
* stepping stops with every CSC pair off, a state that a supply ramp never
* reaches (design notes, section 10.2).
.ic v(xdut.xcore.xgfb.dcn) = {vdd - 0.5912}
.ic v(xdut.xcore.xgfb.dcp) = {vdd - 0.5912}
.ic v(xdut.xcore.xgfb.xcore_gcn) = {vdd - 1.3373}
.ic v(xdut.xcore.xgfb.xcore_gcp) = {vdd - 1.3373}
.ic v(xdut.xcore.xgfb.xcore_s) = {vdd - 0.3284}
.ic v(xdut.xcore.xgfb.xcore_t) = {vdd - 0.5849}
.ic v(xdut.xcore.xgfb.xcore_vsbc) = {vdd - 1.8448}
.ic v(xdut.xcore.xgi.dcn) = {vdd - 0.5912}
.ic v(xdut.xcore.xgi.dcp) = {vdd - 0.5912}
.ic v(xdut.xcore.xgi.xcore_gcn) = {vdd - 1.3373}
.ic v(xdut.xcore.xgi.xcore_gcp) = {vdd - 1.3373}
.ic v(xdut.xcore.xgi.xcore_s) = {vdd - 0.3284}
.ic v(xdut.xcore.xgi.xcore_t) = {vdd - 0.5849}
.ic v(xdut.xcore.xgi.xcore_vsbc) = {vdd - 1.8448}
.ic v(xdut.xcore.xgin.dcn) = {vdd - 0.5916}
.ic v(xdut.xcore.xgin.dcp) = {vdd - 0.5916}
.ic v(xdut.xcore.xgin.xcore_gcn) = {vdd - 1.3376}
.ic v(xdut.xcore.xgin.xcore_gcp) = {vdd - 1.3376}
.ic v(xdut.xcore.xgin.xcore_s) = {vdd - 0.3288}
.ic v(xdut.xcore.xgin.xcore_t) = {vdd - 0.5853}
.ic v(xdut.xcore.xgin.xcore_vsbc) = {vdd - 1.8451}
.ic v(xdut.xcore.xgq.dcn) = {vdd - 0.5912}
.ic v(xdut.xcore.xgq.dcp) = {vdd - 0.5912}
.ic v(xdut.xcore.xgq.xcore_gcn) = {vdd - 1.3373}
.ic v(xdut.xcore.xgq.xcore_gcp) = {vdd - 1.3373}
.ic v(xdut.xcore.xgq.xcore_s) = {vdd - 0.3284}
.ic v(xdut.xcore.xgq.xcore_t) = {vdd - 0.5849}
.ic v(xdut.xcore.xgq.xcore_vsbc) = {vdd - 1.8448}
