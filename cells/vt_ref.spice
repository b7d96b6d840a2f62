* ==========================================================================
* vt_ref.spice  VT reference around VCM, class-AB follower outputs
* ==========================================================================

.subckt vt_ref AVDD AVSS VCM VTP VTN EN ENB VBP

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xm_enp    VBPL   ENB    VBP    AVDD   sg13_hv_pmos w=2u   l=0.5u  ng=1   $ passes VBP
xm_offp   VBPL   EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ mirrors off
xm_offn   NBIAS  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_offrn  REFN   EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ string to AVDD
xm_offrl  REFPL  EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1
xm_offmd  MID    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1
xm_offcm  CMS    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1
xm_offrp  REFP   ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1   $ NMOS gates low
xm_offrh  REFNH  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_pullp  VTP    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ master gates to AVDD
xm_pulln  VTN    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1

* The PMOS wells sit on CMS, TOPP and BOTN. The string and the centring
* pair are therefore pulled up whole when off, which keeps every well
* junction reversed.

* --------------------------------------------------------------------------
* NMOS bias
* --------------------------------------------------------------------------
* The cascode on VCM gives this copy about the Vsd of the other PMOS
* sources, which brings the NMOS sinks within a few percent of them.
xm_idio   NBC    VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA, 1/5 VBP unit
xm_idc    NBIAS  VCM    NBC    NBC    sg13_hv_pmos w=4u   l=1u    ng=1
xm_ndio   NBIAS  NBIAS  AVSS   AVSS   sg13_hv_nmos w=20u  l=4u    ng=2   $ weak inversion, 1 uA

* --------------------------------------------------------------------------
* Centring
* --------------------------------------------------------------------------
* The string runs between current sources and its level floats. A PMOS
* pair compares MID with VCM and returns its difference current in equal
* halves into TOPP and BOTN. The mismatch of the string's sources and sinks
* then flows in the pair and not in one rppd, and a correction moves both
* ends together without reaching VT.
xm_icm    CMS    VBPL   AVDD   AVDD   sg13_hv_pmos w=4u   l=2u    ng=1   $ 2 uA
xm_cma    CMD    VCM    CMS    CMS    sg13_hv_pmos w=20u  l=4u    ng=2   $ 1 uA
xm_cmbp   TOPP   MID    CMS    CMS    sg13_hv_pmos w=10u  l=4u    ng=1   $ 0.5 uA
xm_cmbn   BOTN   MID    CMS    CMS    sg13_hv_pmos w=10u  l=4u    ng=1   $ 0.5 uA
xm_cmen   CMD    EN     CMN    AVSS   sg13_hv_nmos w=2u   l=0.5u  ng=1
xm_cmdio  CMN    CMN    AVSS   AVSS   sg13_hv_nmos w=4u   l=8u    ng=2
xm_cmsp   TOPP   CMN    AVSS   AVSS   sg13_hv_nmos w=2u   l=8u    ng=1   $ half of xm_cma
xm_cmsn   BOTN   CMN    AVSS   AVSS   sg13_hv_nmos w=2u   l=8u    ng=1   $ half of xm_cma

* --------------------------------------------------------------------------
* Reference string
* --------------------------------------------------------------------------
* About 1 uA through two 155 kOhm rppd around MID sets VT. Each end also
* carries an NMOS and a PMOS diode of its output pair's devices, which put
* the pair's gates one Vgs above and one Vsg below the resistor end.
xm_istp   REFP   VBPL   AVDD   AVDD   sg13_hv_pmos w=4u   l=2u    ng=1   $ 2 uA
xm_dnp    REFP   REFP   TOPP   AVSS   sg13_hv_nmos w=20u  l=1u    ng=2   $ 2 uA
xm_dpp    REFPL  REFPL  TOPP   TOPP   sg13_hv_pmos w=20u  l=1u    ng=2   $ 1 uA
xm_snkp   REFPL  NBIAS  AVSS   AVSS   sg13_hv_nmos w=20u  l=4u    ng=2   $ 1 uA
xr_p      TOPP   MID    AVSS          rppd         w=1u   l=600u           $ 155 kOhm, VT/2

xr_n      MID    BOTN   AVSS          rppd         w=1u   l=600u           $ 155 kOhm, VT/2
xm_istn   REFNH  VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA
xm_dnn    REFNH  REFNH  BOTN   AVSS   sg13_hv_nmos w=20u  l=1u    ng=2   $ 1 uA
xm_dpn    REFN   REFN   BOTN   BOTN   sg13_hv_pmos w=80u  l=1u    ng=8   $ 2 uA
xm_snkn   REFN   NBIAS  AVSS   AVSS   sg13_hv_nmos w=40u  l=4u    ng=4   $ 2 uA

xc_refp   REFP   AVDD   cap_cmim w=45u  l=45u                            $ 3 pF
xc_refpl  REFPL  AVDD   cap_cmim w=45u  l=45u                            $ 3 pF
xc_refnh  REFNH  AVDD   cap_cmim w=45u  l=45u                            $ 3 pF
xc_refn   REFN   AVDD   cap_cmim w=45u  l=45u                            $ 3 pF

* --------------------------------------------------------------------------
* Output pairs
* --------------------------------------------------------------------------
* Class-AB followers at 5.5 uA idle. They have no loop to ring, and the
* device that C_R turns on conducts far above idle until it has settled.
* The PMOS wells sit on the resistor ends, at the outputs' DC level, to keep
* the step at the start of PH1 from coupling through the wells into the
* gates. Tied to the outputs they left a slow error of 0.25 mV in VT.
xm_onp    AVDD   REFP   VTP    AVSS   sg13_hv_nmos w=50u  l=1u    ng=5   $ 2.5 x xm_dnp
xm_opp    AVSS   REFPL  VTP    TOPP   sg13_hv_pmos w=120u l=1u    ng=12  $ 6 x xm_dpp
xm_onn    AVDD   REFNH  VTN    AVSS   sg13_hv_nmos w=120u l=1u    ng=12  $ 6 x xm_dnn
xm_opn    AVSS   REFN   VTN    BOTN   sg13_hv_pmos w=200u l=1u    ng=20  $ 2.5 x xm_dpn

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_vtp    VTP    AVSS   50f                                              $ wire load estimate
cw_vtn    VTN    AVSS   50f                                              $ wire load estimate
cw_vcm    VCM    AVSS   20f                                              $ wire load estimate
cw_vbpl   VBPL   AVSS   20f                                              $ wire load estimate
cw_nbias  NBIAS  AVSS   20f                                              $ wire load estimate
cw_topp   TOPP   AVSS   30f                                              $ wire load estimate
cw_mid    MID    AVSS   30f                                              $ wire load estimate
cw_botn   BOTN   AVSS   30f                                              $ wire load estimate

.ends vt_ref
