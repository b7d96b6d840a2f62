* ==========================================================================
* tuned_mode.spice  logic pins and clock of the tuned mode
* ==========================================================================
.include $ROOT/cells/tune_core.spice

* TCLK is the microcontroller's 8 MHz clock with 2 ns edges, stopped and
* started by the bench's tclk_gate. At tclk_step_at, a whole number of
* periods, a second clock of period tclk_period_after takes over while the
* first is low. Every input is a real source, so their corners set the time
* steps, and the product only shapes the running clock.
.param tclk_period       = 125n
.param tclk_step_at      = 1
.param tclk_period_after = {tclk_period}
vclock  clockraw  0 pulse(0 {dvdd} 0 2n 2n {tclk_period / 2 - 2n} {tclk_period})
vclock2 clockraw2 0 pulse(0 {dvdd} {tclk_step_at} 2n 2n {tclk_period_after / 2 - 2n} {tclk_period_after})
vclocksel clockafter 0 pwl(0 0 {tclk_step_at - 10n} 0 {tclk_step_at - 9n} 1)
bclock tclkset 0 v = v(tclk_gate) * (v(clockraw) * (1 - v(clockafter)) + v(clockraw2) * v(clockafter))
rtclk  tclkset TCLK 100

* tune_core's blocks are off until EN rises, and nodes between off devices
* (the master's drains, the switched capacitor's plates) have no DC path
* but junction leakage, which leaves Newton a singular matrix. At 1 TOhm
* Newton still failed at 105 C; 100 GOhm draws 33 pA at 3.3 V, which moves
* a held VTUNE by about 3.5 mV in 1 ms.
.options rshunt=1e11

* ngspice lowers trtol to 1 when XSPICE devices are present, which doubles
* the time points of every clock edge; 7 is its usual value.
.options xtrtol=7

* READY into a standard-cell input
cready READY 0 5f

* start value of the loop for benches that begin at lock, by corner and by
* start_temp, which a row sets to the temperature that it runs at
.param start_temp = 27
.include $ROOT/benches/tuned_start.spice
.param vint_start = {start_temp > 60 ? start_hot : start_temp < -10 ? start_cold : start_room}
