* ==========================================================================
* tune_sc.spice  switched C_R with choppers and blanking
* ==========================================================================

.subckt tune_sc AVDD AVSS VTP VTN GP GN OP ON MP MN DP DN PH1 PH1B PH2 PH2B
+ CHOP CHOPB BLANK BLANKB HOLD HOLDB

* --------------------------------------------------------------------------
* input chopper
* --------------------------------------------------------------------------
* The gates carry no current, so 4u / 2u gates meet 2 kOhm with margin.
xmcpn    GP          CHOPB       VTP         AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmcpp    GP          CHOP        VTP         AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmcnn    GN          CHOPB       VTN         AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmcnp    GN          CHOP        VTN         AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmxpn    GP          CHOP        VTN         AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmxpp    GP          CHOPB       VTN         AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmxnn    GN          CHOP        VTP         AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmxnp    GN          CHOPB       VTP         AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1

* --------------------------------------------------------------------------
* routing logic
* --------------------------------------------------------------------------
* parked is BLANK or HOLD. parked_late follows it through two inverters, so
* the dummy route closes on the first edge of the pair and opens on the
* second, and the M routes do the reverse: each edge overlaps by one delay.
xmhna    parked      BLANKB      AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmhnb    parked      HOLDB       AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmhnc    parked      BLANKB      parked_mid  AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmhnd    parked_mid  HOLDB       AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1

xmd1p    late_mid    parked      AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmd1n    late_mid    parked      AVSS        AVSS sg13_hv_nmos w=1u     l=0.45u  ng=1
xmd2p    parked_late late_mid    AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmd2n    parked_late late_mid    AVSS        AVSS sg13_hv_nmos w=1u     l=0.45u  ng=1

* dummy route on the first rising, off on the second falling
xmdoa    dummy_b     parked      dummy_mid   AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmdob    dummy_mid   parked_late AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmdoc    dummy_b     parked      AVSS        AVSS sg13_hv_nmos w=1u     l=0.45u  ng=1
xmdod    dummy_b     parked_late AVSS        AVSS sg13_hv_nmos w=1u     l=0.45u  ng=1
xmdip    dummy_on    dummy_b     AVDD        AVDD sg13_hv_pmos w=4u     l=0.45u  ng=1
xmdin    dummy_on    dummy_b     AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1

* M routes on the first falling, off on the second rising
xmmna    feed_on     parked      AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmmnb    feed_on     parked_late AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmmnc    feed_on     parked      feed_mid    AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmmnd    feed_mid    parked_late AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1

* The output chopper takes CHOP four long inverters late, so it swaps only
* after the M routes have opened on the BLANK edge that comes with it.
xmc1p    chop_1      CHOP        AVDD        AVDD sg13_hv_pmos w=1u     l=3u     ng=1
xmc1n    chop_1      CHOP        AVSS        AVSS sg13_hv_nmos w=1u     l=3u     ng=1
xmc2p    chop_2      chop_1      AVDD        AVDD sg13_hv_pmos w=1u     l=3u     ng=1
xmc2n    chop_2      chop_1      AVSS        AVSS sg13_hv_nmos w=1u     l=3u     ng=1
xmc3p    chop_3      chop_2      AVDD        AVDD sg13_hv_pmos w=1u     l=3u     ng=1
xmc3n    chop_3      chop_2      AVSS        AVSS sg13_hv_nmos w=1u     l=3u     ng=1
xmc4p    chop_late   chop_3      AVDD        AVDD sg13_hv_pmos w=1u     l=3u     ng=1
xmc4n    chop_late   chop_3      AVSS        AVSS sg13_hv_nmos w=1u     l=3u     ng=1
xmc5p    chop_lateb  chop_late   AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmc5n    chop_lateb  chop_late   AVSS        AVSS sg13_hv_nmos w=1u     l=0.45u  ng=1

* straight route (OP to MP, ON to MN)
xmsna    straight_b  feed_on     AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmsnb    straight_b  chop_lateb  AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmsnc    straight_b  feed_on     straight_m  AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmsnd    straight_m  chop_lateb  AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmsip    straight_on straight_b  AVDD        AVDD sg13_hv_pmos w=4u     l=0.45u  ng=1
xmsin    straight_on straight_b  AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1

* crossed route (OP to MN, ON to MP)
xmxna    cross_b     feed_on     AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmxnb    cross_b     chop_late   AVDD        AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmxnc    cross_b     feed_on     cross_m     AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmxnd    cross_m     chop_late   AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1
xmxip    cross_on    cross_b     AVDD        AVDD sg13_hv_pmos w=4u     l=0.45u  ng=1
xmxin    cross_on    cross_b     AVSS        AVSS sg13_hv_nmos w=2u     l=0.45u  ng=1

* --------------------------------------------------------------------------
* output chopper and dummy route
* --------------------------------------------------------------------------
* 4u / 2u gates as the input chopper, 2 uA through 1 kOhm is 2 mV
xmopsn   OP          straight_on MP          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmopsp   OP          straight_b  MP          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmonsn   ON          straight_on MN          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmonsp   ON          straight_b  MN          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmopxn   OP          cross_on    MN          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmopxp   OP          cross_b     MN          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmonxn   ON          cross_on    MP          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmonxp   ON          cross_b     MP          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmopdn   OP          dummy_on    DP          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmopdp   OP          dummy_b     DP          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1
xmondn   ON          dummy_on    DN          AVSS sg13_hv_nmos w=4u     l=0.45u  ng=1
xmondp   ON          dummy_b     DN          AVDD sg13_hv_pmos w=2u     l=0.45u  ng=1

* --------------------------------------------------------------------------
* C_R switches
* --------------------------------------------------------------------------
* 3u / 1.5u, below 1.5 kOhm, so the loop of two switches, C_R and vt_ref's
* output settles to 9 time constants with margin. Wider switches add
* junction and channel capacitance on the plates, which moves 0.1% of the
* charge per 10 fF.
xmaph1n  CA          PH1         VTP         AVSS sg13_hv_nmos w=3u     l=0.45u  ng=1
xmaph1p  CA          PH1B        VTP         AVDD sg13_hv_pmos w=1.5u   l=0.45u  ng=1
xmbph1n  CB          PH1         VTN         AVSS sg13_hv_nmos w=3u     l=0.45u  ng=1
xmbph1p  CB          PH1B        VTN         AVDD sg13_hv_pmos w=1.5u   l=0.45u  ng=1
xmaph2n  CA          PH2         MN          AVSS sg13_hv_nmos w=3u     l=0.45u  ng=1
xmaph2p  CA          PH2B        MN          AVDD sg13_hv_pmos w=1.5u   l=0.45u  ng=1
xmbph2n  CB          PH2         MP          AVSS sg13_hv_nmos w=3u     l=0.45u  ng=1
xmbph2p  CB          PH2B        MP          AVDD sg13_hv_pmos w=1.5u   l=0.45u  ng=1

* Half-size dummies shorted on each plate take back the channel charge
* that the opening switch leaves on C_R.
xmaph1dn CA          PH1B        CA          AVSS sg13_hv_nmos w=1.5u   l=0.45u  ng=1
xmaph1dp CA          PH1         CA          AVDD sg13_hv_pmos w=0.75u  l=0.45u  ng=1
xmbph1dn CB          PH1B        CB          AVSS sg13_hv_nmos w=1.5u   l=0.45u  ng=1
xmbph1dp CB          PH1         CB          AVDD sg13_hv_pmos w=0.75u  l=0.45u  ng=1
xmaph2dn CA          PH2B        CA          AVSS sg13_hv_nmos w=1.5u   l=0.45u  ng=1
xmaph2dp CA          PH2         CA          AVDD sg13_hv_pmos w=0.75u  l=0.45u  ng=1
xmbph2dn CB          PH2B        CB          AVSS sg13_hv_nmos w=1.5u   l=0.45u  ng=1
xmbph2dp CB          PH2         CB          AVDD sg13_hv_pmos w=0.75u  l=0.45u  ng=1

* --------------------------------------------------------------------------
* C_R
* --------------------------------------------------------------------------
xcr CA CB tune_sc_cr

* --------------------------------------------------------------------------
* M integrating capacitance
* --------------------------------------------------------------------------
* 8 units of 1.27 pF per side, 10.1 pF
xcmp1 MP AVSS cap_cmim w=29u l=29u
xcmp2 MP AVSS cap_cmim w=29u l=29u
xcmp3 MP AVSS cap_cmim w=29u l=29u
xcmp4 MP AVSS cap_cmim w=29u l=29u
xcmp5 MP AVSS cap_cmim w=29u l=29u
xcmp6 MP AVSS cap_cmim w=29u l=29u
xcmp7 MP AVSS cap_cmim w=29u l=29u
xcmp8 MP AVSS cap_cmim w=29u l=29u
xcmn1 MN AVSS cap_cmim w=29u l=29u
xcmn2 MN AVSS cap_cmim w=29u l=29u
xcmn3 MN AVSS cap_cmim w=29u l=29u
xcmn4 MN AVSS cap_cmim w=29u l=29u
xcmn5 MN AVSS cap_cmim w=29u l=29u
xcmn6 MN AVSS cap_cmim w=29u l=29u
xcmn7 MN AVSS cap_cmim w=29u l=29u
xcmn8 MN AVSS cap_cmim w=29u l=29u

* --------------------------------------------------------------------------
* wire loads
* --------------------------------------------------------------------------
* CA and CB each carry half of C_R's bottom-plate area
cw_ca  CA  AVSS 15f                                                     $ wire load estimate
cw_cb  CB  AVSS 15f                                                     $ wire load estimate
cw_op  OP  AVSS 10f                                                     $ wire load estimate
cw_on  ON  AVSS 10f                                                     $ wire load estimate
cw_gp  GP  AVSS 10f                                                     $ wire load estimate
cw_gn  GN  AVSS 10f                                                     $ wire load estimate
cw_vtp VTP AVSS 15f                                                     $ wire load estimate
cw_vtn VTN AVSS 15f                                                     $ wire load estimate
cw_dp  DP  AVSS 5f                                                      $ wire load estimate
cw_dn  DN  AVSS 5f                                                      $ wire load estimate

.ends tune_sc

* --------------------------------------------------------------------------
* C_R units
* --------------------------------------------------------------------------
* Four 1.27 pF units and three 51 fF units, 5.22 pF at typical. Adding or
* removing a small unit moves C_R, and the tuned cutoff, by 1%. The units
* alternate their top plate between CA and CB, so the bottom-plate
* parasitic splits evenly between the plates.

.subckt tune_sc_cr CA CB
xcr1  CA CB cap_cmim w=29u  l=29u
xcr2  CB CA cap_cmim w=29u  l=29u
xcr3  CA CB cap_cmim w=29u  l=29u
xcr4  CB CA cap_cmim w=29u  l=29u
xcrt1 CA CB cap_cmim w=5.8u l=5.8u
xcrt2 CB CA cap_cmim w=5.8u l=5.8u
xcrt3 CA CB cap_cmim w=5.8u l=5.8u
.ends tune_sc_cr


