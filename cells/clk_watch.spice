* ==========================================================================
* clk_watch.spice  lost-clock detector, ramp reset by PH1
* ==========================================================================

.subckt clk_watch AVDD AVSS PH1 EN ENB HOLD HOLDB VBP

* --------------------------------------------------------------------------
* Ramp
* --------------------------------------------------------------------------
* A tenth of a VBP unit, 0.5 uA, charges the ramp between PH1 pulses. It
* reaches about 0.35 V in the 625 ns between pulses, and the threshold of
* the first inverter, near AVDD / 2, 2.4 to 2.8 us after the last pulse.
xmsrc  SRC   VBP   AVDD  AVDD  sg13_hv_pmos w=1u   l=2u    ng=1
xmen   RAMP  ENB   SRC   AVDD  sg13_hv_pmos w=1u   l=0.45u ng=1
xmrst  RAMP  PH1   AVSS  AVSS  sg13_hv_nmos w=1u   l=0.45u ng=1
xmoff  RAMP  ENB   AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
xcr    RAMP  AVSS        cap_cmim w=26u l=26u

* --------------------------------------------------------------------------
* Threshold inverter
* --------------------------------------------------------------------------
* Long devices limit the current while the slow ramp crosses the threshold.
xm1p   TRIPB RAMP  AVDD  AVDD  sg13_hv_pmos w=0.5u l=10u   ng=1
xm1n   TRIPB RAMP  AVSS  AVSS  sg13_hv_nmos w=0.5u l=10u   ng=1

* --------------------------------------------------------------------------
* Output drivers
* --------------------------------------------------------------------------
xm2p   HOLD  TRIPB AVDD  AVDD  sg13_hv_pmos w=2u   l=0.45u ng=1
xm2n   HOLD  TRIPB AVSS  AVSS  sg13_hv_nmos w=1u   l=0.45u ng=1
xm3p   HOLDB HOLD  AVDD  AVDD  sg13_hv_pmos w=2u   l=0.45u ng=1
xm3n   HOLDB HOLD  AVSS  AVSS  sg13_hv_nmos w=1u   l=0.45u ng=1

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwph1  PH1   AVSS  10f
cwramp RAMP  AVSS  5f
cwtrip TRIPB AVSS  3f
cwhold HOLD  AVSS  20f
cwholb HOLDB AVSS  20f
cwvbp  VBP   AVSS  10f

.ends clk_watch
