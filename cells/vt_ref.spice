* ==========================================================================
* vt_ref.spice  buffered VT reference centred on VCM
* ==========================================================================

.subckt vt_ref AVDD AVSS VCM VTP VTN EN ENB VBP

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xm_enp    VBPL   ENB    VBP    AVDD   sg13_hv_pmos w=2u   l=0.5u  ng=1   $ passes VBP
xm_offp   VBPL   EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ mirrors off
xm_offn   NBIAS  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_offgp  GATEP  EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ output devices off
xm_offgn  GATEN  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_pullp  VTP    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ master gates to AVDD
xm_pulln  VTN    EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1

* --------------------------------------------------------------------------
* Reference currents
* --------------------------------------------------------------------------
* Both halves of VT come from 1 uA copies of VBP through equal rppd. The
* sink copy goes through an NMOS diode, so its error shows as a common-mode
* shift of VTP and VTN and not as a VT error.
xm_isrc   SUMN   VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA, 1/5 VBP unit
xm_idio   NBIAS  VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA
xm_ndio   NBIAS  NBIAS  AVSS   AVSS   sg13_hv_nmos w=2u   l=4u    ng=1   $ NMOS unit at 1 uA
xm_isnk   SUMP   NBIAS  AVSS   AVSS   sg13_hv_nmos w=2u   l=4u    ng=1   $ 1 uA

xr_p      VTP    SUMP   AVSS          rppd         w=1u   l=580u           $ 150 kOhm, VT/2
xr_n      SUMN   VTN    AVSS          rppd         w=1u   l=580u           $ 150 kOhm, VT/2

* The summing nodes follow their outputs above the loop's bandwidth.
xc_bpp    VTP    SUMP   cap_cmim w=14u  l=14u                            $ 0.3 pF
xc_bpn    SUMN   VTN    cap_cmim w=14u  l=14u

* --------------------------------------------------------------------------
* VTP amplifier
* --------------------------------------------------------------------------
* NMOS pair into a PMOS mirror, then a PMOS common-source output that
* sources the charge C_R takes in PH1.
xm_tailp  TAILP  NBIAS  AVSS   AVSS   sg13_hv_nmos w=4u   l=4u    ng=2   $ 2 uA
xm_inpa   MIRP   SUMP   TAILP  AVSS   sg13_hv_nmos w=10u  l=2u    ng=2   $ weak inversion
xm_inpb   GATEP  VCM    TAILP  AVSS   sg13_hv_nmos w=10u  l=2u    ng=2
xm_ldpa   MIRP   MIRP   AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1   $ 1 uA
xm_ldpb   GATEP  MIRP   AVDD   AVDD   sg13_hv_pmos w=1u   l=1u    ng=1
xm_outp   VTP    GATEP  AVDD   AVDD   sg13_hv_pmos w=5u   l=1u    ng=1   $ 5 x load, 5 uA
xm_snkp   VTP    NBIAS  AVSS   AVSS   sg13_hv_nmos w=8u   l=4u    ng=2   $ 4 uA
xc_mp     GATEP  MILP   cap_cmim w=12u  l=12u                            $ 0.2 pF
xr_mp     MILP   VTP    AVSS          rppd         w=1u   l=20u            $ 5 kOhm nulling

* --------------------------------------------------------------------------
* VTN amplifier
* --------------------------------------------------------------------------
* PMOS pair into an NMOS mirror, then an NMOS common-source output that
* sinks the charge C_R returns in PH1.
xm_tailn  TAILN  VBPL   AVDD   AVDD   sg13_hv_pmos w=4u   l=2u    ng=1   $ 2 uA
xm_inna   MIRN   SUMN   TAILN  TAILN  sg13_hv_pmos w=10u  l=2u    ng=2   $ well on source
xm_innb   GATEN  VCM    TAILN  TAILN  sg13_hv_pmos w=10u  l=2u    ng=2
xm_ldna   MIRN   MIRN   AVSS   AVSS   sg13_hv_nmos w=1u   l=1u    ng=1   $ 1 uA
xm_ldnb   GATEN  MIRN   AVSS   AVSS   sg13_hv_nmos w=1u   l=1u    ng=1
xm_outn   VTN    GATEN  AVSS   AVSS   sg13_hv_nmos w=5u   l=1u    ng=1   $ 5 x load, 5 uA
xm_srcn   VTN    VBPL   AVDD   AVDD   sg13_hv_pmos w=8u   l=2u    ng=2   $ 4 uA
xc_mn     GATEN  MILN   cap_cmim w=12u  l=12u                            $ 0.2 pF
xr_mn     MILN   VTN    AVSS          rppd         w=1u   l=20u            $ 5 kOhm nulling

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_vtp    VTP    AVSS   50f                                              $ wire load estimate
cw_vtn    VTN    AVSS   50f                                              $ wire load estimate
cw_vcm    VCM    AVSS   20f                                              $ wire load estimate
cw_vbpl   VBPL   AVSS   20f                                              $ wire load estimate

.ends vt_ref
