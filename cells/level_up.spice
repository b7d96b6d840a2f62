* ==========================================================================
* level_up.spice  DVDD to AVDD level shifter with complementary outputs
* ==========================================================================

.subckt level_up AVDD AVSS DVDD DVSS IN OUT OUTB

* --------------------------------------------------------------------------
* DVDD input inverter
* --------------------------------------------------------------------------
xmip  INB   IN    DVDD  DVDD  sg13_lv_pmos w=1u   l=0.13u ng=1
xmin  INB   IN    DVSS  DVSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* --------------------------------------------------------------------------
* Latch
* --------------------------------------------------------------------------
* The input pair sees only DVDD on its gates, 1.08 V at slow, -40 C, where
* an hv NMOS gives about 32 uA per um. The long pull-ups keep it at least
* four times stronger than the cross-coupled PMOS at every corner.
xmna  NA    IN    AVSS  AVSS  sg13_hv_nmos w=4u   l=0.45u ng=2
xmnb  NB    INB   AVSS  AVSS  sg13_hv_nmos w=4u   l=0.45u ng=2
xmpa  NA    NB    AVDD  AVDD  sg13_hv_pmos w=0.5u l=1u    ng=1
xmpb  NB    NA    AVDD  AVDD  sg13_hv_pmos w=0.5u l=1u    ng=1

* --------------------------------------------------------------------------
* Output drivers
* --------------------------------------------------------------------------
* Each output is one inversion of the node that the input pair pulls down
* first, so OUT and OUTB overlap high at every edge and are never both low.
xmop  OUT   NA    AVDD  AVDD  sg13_hv_pmos w=4u   l=0.45u ng=2
xmon  OUT   NA    AVSS  AVSS  sg13_hv_nmos w=2u   l=0.45u ng=1
xmobp OUTB  NB    AVDD  AVDD  sg13_hv_pmos w=4u   l=0.45u ng=2
xmobn OUTB  NB    AVSS  AVSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwin   IN    DVSS  5f
cwinb  INB   DVSS  2f
cwna   NA    AVSS  3f
cwnb   NB    AVSS  3f
cwout  OUT   AVSS  10f
cwoutb OUTB  AVSS  10f

.ends level_up
