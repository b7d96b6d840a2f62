* ==========================================================================
* tuned_ic.spice  loop integrator and ripple filter at their start value
* ==========================================================================
* A tuned bench that begins at lock sets vint_start from vtune_start and
* holds these nodes there at time zero.
.ic v(xdut.xcore.xtune.xamp.vint) = {vint_start} v(xdut.xcore.xtune.xamp.rin) = {vint_start}
.ic v(xdut.xcore.xtune.xamp.filt) = {vint_start} v(xdut.xcore.xtune.xamp.f2a) = {vint_start}
.ic v(xdut.xcore.xtune.xamp.f2b) = {vint_start} v(xdut.xcore.vtune) = {vint_start}
