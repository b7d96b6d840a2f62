* ==========================================================================
* bias.spice  IBIAS mirrors, VCM reference and PMOS bias lines
* ==========================================================================

.subckt bias AVDD AVSS IBIAS VCM IREP VBP VBSF

* --------------------------------------------------------------------------
* input mirror
* --------------------------------------------------------------------------
xm_in     IBIAS  IBIAS  AVDD   AVDD   sg13_hv_pmos w=20u  l=4u    ng=4   $ 10 uA from pin
xm_copy   NBIAS  IBIAS  AVDD   AVDD   sg13_hv_pmos w=20u  l=4u    ng=4
xm_ndiode NBIAS  NBIAS  AVSS   AVSS   sg13_hv_nmos w=8u   l=8u    ng=2   $ 5 uA per finger

* --------------------------------------------------------------------------
* replica reference current
* --------------------------------------------------------------------------
xm_irep   IREP   NBIAS  AVSS   AVSS   sg13_hv_nmos w=8u   l=8u    ng=2   $ 10 uA

* --------------------------------------------------------------------------
* PMOS lines
* --------------------------------------------------------------------------
xm_sinkbp VBP    NBIAS  AVSS   AVSS   sg13_hv_nmos w=4u   l=8u    ng=1   $ 5 uA
xm_vbp    VBP    VBP    AVDD   AVDD   sg13_hv_pmos w=10u  l=2u    ng=2   $ VBP unit
xm_sinksf VBSF   NBIAS  AVSS   AVSS   sg13_hv_nmos w=8u   l=8u    ng=2   $ 10 uA
xm_vbsf   VBSF   VBSF   AVDD   AVDD   sg13_hv_pmos w=10u  l=1u    ng=2   $ VBSF unit

* --------------------------------------------------------------------------
* common-mode reference
* --------------------------------------------------------------------------
* AVDD less VCM sets the CSC overdrive through the replica, and VCM less the
* Y swing sets the sink headroom at 2 Vpp. The diode runs closer to its
* temperature-independent density than a long one, so the drop rises by
* 0.09 V from -40 to 105 C at typical. At w 2u l 8u it rose by 0.19 V, and
* the sinks left saturation at slow, 105 C.
xm_cm     CMTOP  CMTOP  AVDD   AVDD   sg13_hv_pmos w=2u   l=4u    ng=1   $ 1.51 V at 5 uA
xr_cm     CMTOP  VCM    AVSS          rppd         w=1u   l=290u           $ 74 kOhm
xm_sinkcm VCM    NBIAS  AVSS   AVSS   sg13_hv_nmos w=4u   l=8u    ng=1   $ 5 uA

* --------------------------------------------------------------------------
* decoupling
* --------------------------------------------------------------------------
xc_vcm    VCM    AVDD   cap_cmim w=50u l=50u
xc_vbp    VBP    AVDD   cap_cmim w=20u l=20u
xc_vbsf   VBSF   AVDD   cap_cmim w=20u l=20u

* --------------------------------------------------------------------------
* wire loads
* --------------------------------------------------------------------------
cw_vcm    VCM    AVSS   100f                                             $ wire load estimate
cw_irep   IREP   AVSS   20f                                              $ wire load estimate
cw_vbp    VBP    AVSS   50f                                              $ wire load estimate
cw_vbsf   VBSF   AVSS   20f                                              $ wire load estimate

.ends bias
