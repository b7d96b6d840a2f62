* ==========================================================================
* static_mode.spice  logic pins of the static mode
* ==========================================================================
* The controller is held in reset with TUNE low and no clock, so the tuned
* mode's blocks stay off and the trim code sets the cutoff.
.include $ROOT/benches/static_top.spice
vtclk tclkset 0 0
rtclk tclkset TCLK 100
vrstn rstnset 0 0
rrstn rstnset RSTN 1k
vtune tuneset 0 0
rtune tuneset TUNE 1k

* READY into a standard-cell input
cready READY 0 5f
