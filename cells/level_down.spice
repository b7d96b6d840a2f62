* ==========================================================================
* level_down.spice  AVDD to DVDD level shifter
* ==========================================================================

.subckt level_down AVDD AVSS DVDD DVSS IN OUT

* --------------------------------------------------------------------------
* AVDD input inverter
* --------------------------------------------------------------------------
xmip  INB   IN    AVDD  AVDD  sg13_hv_pmos w=1u   l=0.45u ng=1
xmin  INB   IN    AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* --------------------------------------------------------------------------
* DVDD latch
* --------------------------------------------------------------------------
* AVDD-level signals reach only hv NMOS gates, whose drains stay at or
* below DVDD, so no device on DVDD has a gate above DVDD.
xmna  NA    IN    DVSS  DVSS  sg13_hv_nmos w=1u   l=0.45u ng=1
xmnb  NB    INB   DVSS  DVSS  sg13_hv_nmos w=1u   l=0.45u ng=1
xmpa  NA    NB    DVDD  DVDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpb  NB    NA    DVDD  DVDD  sg13_lv_pmos w=0.3u l=0.13u ng=1

* --------------------------------------------------------------------------
* Output driver
* --------------------------------------------------------------------------
xmop  OUT   NA    DVDD  DVDD  sg13_lv_pmos w=1u   l=0.13u ng=1
xmon  OUT   NA    DVSS  DVSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwin   IN    AVSS  5f
cwinb  INB   AVSS  2f
cwna   NA    DVSS  2f
cwnb   NB    DVSS  2f
cwout  OUT   DVSS  5f

.ends level_down
