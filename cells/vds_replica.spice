* ==========================================================================
* vds_replica.spice  trimmed Vds reference, replica triode, booster line
* ==========================================================================

.subckt vds_replica AVDD AVSS VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC
+ VBNC VBTAIL VBLD VBN VTUNE EN ENB
xcore AVDD AVSS VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN
+ VTUNE EN ENB drain fvf drain fvf vds_replica_core
.ends vds_replica

* --------------------------------------------------------------------------
* Core with the loop inputs on ports
* --------------------------------------------------------------------------
* vds_replica closes the replica's booster loop (RSENSE on DRAIN) and the
* booster line follower (FVFG on FVF). The vds_loop bench opens them.

.subckt vds_replica_core AVDD AVSS VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC
+ VBNC VBTAIL VBLD VBN VTUNE EN ENB DRAIN FVF RSENSE FVFG

* --------------------------------------------------------------------------
* trim gates
* --------------------------------------------------------------------------
* NAND2 with ENB in place of the trim inverters, so every leg switch is
* off in the tuned mode
xm_inv0p  TRIM0B TRIM0  AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv0e  TRIM0B ENB    AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv0n  TRIM0B TRIM0  TRIM0M AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_inv0m  TRIM0M ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_inv1p  TRIM1B TRIM1  AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv1e  TRIM1B ENB    AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv1n  TRIM1B TRIM1  TRIM1M AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_inv1m  TRIM1M ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_inv2p  TRIM2B TRIM2  AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv2e  TRIM2B ENB    AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_inv2n  TRIM2B TRIM2  TRIM2M AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_inv2m  TRIM2M ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=1u    ng=1

* --------------------------------------------------------------------------
* trimmed current
* --------------------------------------------------------------------------
* Every finger is w 1u l 8u and carries 0.08 uA, so 125 fingers take the
* 10 uA from IREP and a code adds 0.16 uA per step to the 44-finger base.
xm_irep   IREP   IREP   AVDD   AVDD   sg13_hv_pmos w=125u l=8u    ng=125 $ 10 uA in
xm_base   TSUM   BASEG  AVDD   AVDD   sg13_hv_pmos w=44u  l=8u    ng=44  $ 3.52 uA
xm_leg0   LEG0   IREP   AVDD   AVDD   sg13_hv_pmos w=2u   l=8u    ng=2   $ 0.16 uA
xm_leg1   LEG1   IREP   AVDD   AVDD   sg13_hv_pmos w=4u   l=8u    ng=4   $ 0.32 uA
xm_leg2   LEG2   IREP   AVDD   AVDD   sg13_hv_pmos w=8u   l=8u    ng=8   $ 0.64 uA
xm_sw0    TSUM   TRIM0B LEG0   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_sw1    TSUM   TRIM1B LEG1   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_sw2    TSUM   TRIM2B LEG2   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1

* The base's gate leaves IREP for AVDD in the tuned mode. The switches sit
* in its gate line, which carries no current, so the static base current is
* unchanged.
xm_basen  BASEG  ENB    IREP   AVSS   sg13_hv_nmos w=2u   l=0.45u ng=1   $ gate line
xm_basep  BASEG  EN     IREP   AVDD   sg13_hv_pmos w=2u   l=0.45u ng=1   $ gate line
xm_baseu  BASEG  ENB    AVDD   AVDD   sg13_hv_pmos w=1u   l=0.45u ng=1

* The common cascode on VCM holds the leg drains about 0.75 V below AVDD,
* close to the input diode, to avoid a 2.5% length-modulation error.
xm_tcasc  VBNC   VCM    TSUM   TSUM   sg13_hv_pmos w=2u   l=2u    ng=1

* --------------------------------------------------------------------------
* tuned current
* --------------------------------------------------------------------------
* In the tuned mode VTUNE sets the whole current in place of the base and
* the legs, and VTUNE falling raises it. Its drain goes to VBNC below the
* common cascode, because TSUM sits only 0.75 V below AVDD: with its gate
* near AVDD - 1.9 V the device would be deep in triode there and could not
* reach 1.6 times the committed current. The gate is pulled to AVDD in the
* static mode.
xm_tunen  TUNEG  EN     VTUNE  AVSS   sg13_hv_nmos w=2u   l=0.45u ng=1   $ gate line
xm_tunep  TUNEG  ENB    VTUNE  AVDD   sg13_hv_pmos w=2u   l=0.45u ng=1   $ gate line
xm_tuneu  TUNEG  EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.45u ng=1
xr_tune1  AVDD   TDEG1  AVSS          rppd         w=1u   l=72.5u          $ 56 kOhm total
xr_tune2  TDEG1  TDEG2  AVSS          rppd         w=1u   l=72.5u
xr_tune3  TDEG2  TSRC   AVSS          rppd         w=1u   l=72.5u
xm_tune   VBNC   TUNEG  TSRC   AVDD   sg13_hv_pmos w=1u   l=3u    ng=1   $ 4.0 uA, 5 uA/V

* --------------------------------------------------------------------------
* VBNC and IREFC lines
* --------------------------------------------------------------------------
xm_vbnc   VBNC   VBNC   AVSS   AVSS   sg13_hv_nmos w=2u   l=4u    ng=1   $ VBNC unit
xm_sinkc  IREFC  VBNC   AVSS   AVSS   sg13_hv_nmos w=2u   l=4u    ng=1   $ VBNC unit
xm_irefc  IREFC  IREFC  AVDD   AVDD   sg13_hv_pmos w=20u  l=2u    ng=2   $ IREFC unit

* --------------------------------------------------------------------------
* Vds reference
* --------------------------------------------------------------------------
xr_v1     AVDD   RV1    AVSS          rppd         w=1u   l=72.5u          $ 75 kOhm total
xr_v2     RV1    RV2    AVSS          rppd         w=1u   l=72.5u
xr_v3     RV2    RV3    AVSS          rppd         w=1u   l=72.5u
xr_v4     RV3    VDREF  AVSS          rppd         w=1u   l=72.5u
xm_sinkv  VDREF  VBNC   AVSS   AVSS   sg13_hv_nmos w=2u   l=4u    ng=1   $ VBNC unit

* --------------------------------------------------------------------------
* booster source line
* --------------------------------------------------------------------------
* Folded flipped follower. The folding cascode moves the sink gate down to
* about 0.9 V, because VSBV itself sits above the sink's Vgs and a plain
* flipped follower would push the booster copy into triode.
xm_fvf    FOLD   VDREF  VSBV   AVSS   sg13_hv_nmos w=16u  l=16u   ng=2   $ booster copy
xm_fold1  FOLD   VBTAIL AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ VBTAIL unit
xm_fold2  FOLD   VBTAIL AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ VBTAIL unit
xm_fold3  FOLD   VBTAIL AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ copy at two units
xm_foldc  FVF    VSBV   FOLD   FOLD   sg13_hv_pmos w=10u  l=2u    ng=2
xm_fvfld  FVF    VBN    AVSS   AVSS   sg13_hv_nmos w=2u   l=8u    ng=1   $ VBN unit
xm_vsbv   VSBV   FVFG   AVSS   AVSS   sg13_hv_nmos w=10u  l=2u    ng=2   $ up to 28 uA
xc_comp   FVF    VSBV   cap_cmim w=50u l=50u                           $ pm 65 deg

* The fixed sink keeps VSBV from floating up while the lines are still off.
xm_vsbmin VSBV   VBN    AVSS   AVSS   sg13_hv_nmos w=2u   l=8u    ng=1   $ VBN unit

* --------------------------------------------------------------------------
* replica triode with regulated cascode
* --------------------------------------------------------------------------
xm_tri    DRAIN  VCM    AVDD   AVDD   sg13_hv_pmos w=2u   l=4u    ng=1   $ triode at Vds_v
xm_casc   RDIODE CASCG  DRAIN  DRAIN  sg13_hv_pmos w=80u  l=4u    ng=8   $ cell cascode
xm_boost  CASCG  RSENSE VSBV   AVSS   sg13_hv_nmos w=16u  l=16u   ng=2   $ booster copy
xm_bload  CASCG  VBLD   AVDD   AVDD   sg13_hv_pmos w=4u   l=8u    ng=1   $ two VBLD units
xc_casc   CASCG  AVDD   cap_cmim w=24u l=24u                           $ loop pm above 55 deg

* --------------------------------------------------------------------------
* tracking lines
* --------------------------------------------------------------------------
xm_rdiode RDIODE RDIODE AVSS   AVSS   sg13_hv_nmos w=16u  l=8u    ng=16
xm_rcopy  VBTAIL RDIODE AVSS   AVSS   sg13_hv_nmos w=5u   l=8u    ng=5   $ 5/16 of I_r
xm_vbtail VBTAIL VBTAIL AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ VBTAIL unit
xm_vbnsrc VBN    VBTAIL AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ VBTAIL unit
* VBLD feeds only the booster loads. Their long devices keep the load gm low,
* because a booster turns its load's noise current into drain motion.
xm_rcopyl VBLD   RDIODE AVSS   AVSS   sg13_hv_nmos w=5u   l=8u    ng=5   $ 5/16 of I_r
xm_vbld   VBLD   VBLD   AVDD   AVDD   sg13_hv_pmos w=2u   l=8u    ng=1   $ VBLD unit
xm_vbn    VBN    VBN    AVSS   AVSS   sg13_hv_nmos w=2u   l=8u    ng=1   $ VBN unit

* --------------------------------------------------------------------------
* start-up
* --------------------------------------------------------------------------
* VBLD feeds the replica's own booster load and VBTAIL its booster line.
* While no replica current flows, START is pulled up by one IREP finger and
* the kick devices pull both lines down. One RDIODE finger turns them off
* once I_r is running.
xm_supull START  IREP   AVDD   AVDD   sg13_hv_pmos w=1u   l=8u    ng=1   $ 0.08 uA
xm_sudet  START  RDIODE AVSS   AVSS   sg13_hv_nmos w=1u   l=8u    ng=1
xm_sukick VBTAIL START  AVSS   AVSS   sg13_hv_nmos w=1u   l=40u   ng=1   $ few uA kick
xm_sukikl VBLD   START  AVSS   AVSS   sg13_hv_nmos w=1u   l=40u   ng=1   $ few uA kick

* --------------------------------------------------------------------------
* decoupling
* --------------------------------------------------------------------------
xc_vdref  VDREF  AVDD   cap_cmim w=40u l=40u
xc_irefc  IREFC  AVDD   cap_cmim w=20u l=20u

* VBTAIL is paced to VBLD. A change of I_r moves VSBV through the fold
* sources and the booster Vgs through VBLD by the same amount in opposite
* directions. VBLD's 3.5 uS diode drives the booster loads of every cell and
* takes about 0.7 us, while VBTAIL on 20u alone took 0.1 us, and the replica
* drain then overshot a step by 19% at fast.
xc_vbtail VBTAIL AVDD   cap_cmim w=30u l=30u                           $ 5.4 pF in four
xc_vbtl2  VBTAIL AVDD   cap_cmim w=30u l=30u
xc_vbtl3  VBTAIL AVDD   cap_cmim w=30u l=30u
xc_vbtl4  VBTAIL AVDD   cap_cmim w=30u l=30u

xc_vbld   VBLD   AVDD   cap_cmim w=6u l=6u
xc_vbnc   VBNC   AVSS   cap_cmim w=20u l=20u
xc_vbn    VBN    AVSS   cap_cmim w=20u l=20u

* --------------------------------------------------------------------------
* wire loads
* --------------------------------------------------------------------------
cw_vdref  VDREF  AVSS   50f                                              $ wire load estimate
cw_vsbv   VSBV   AVSS   100f                                             $ wire load estimate
cw_irefc  IREFC  AVSS   50f                                              $ wire load estimate
cw_vbnc   VBNC   AVSS   50f                                              $ wire load estimate
cw_vbtail VBTAIL AVSS   50f                                              $ wire load estimate
cw_vbld   VBLD   AVSS   50f                                              $ wire load estimate
cw_vbn    VBN    AVSS   50f                                              $ wire load estimate
cw_tuneg  TUNEG  AVSS   20f                                              $ wire load estimate
cw_baseg  BASEG  AVSS   20f                                              $ wire load estimate

.ends vds_replica_core
