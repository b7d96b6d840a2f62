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
* The diode runs well above its temperature-independent density, so AVDD
* less VCM rises by 0.19 V from -40 to 105 C (1.81 to 2.00 V at typical).
* That keeps the VSC overdrive up at fast, 105 C, where the VSC's a3 sign
* change falls to its Vds_v with 0.1 V less drop. The short rppd lifts the
* typical drop to 1.90 V.
xm_cm     CMTOP  CMTOP  AVDD   AVDD   sg13_hv_pmos w=2u   l=8u    ng=1   $ 1.88 V at 5 uA
xr_cm     CMTOP  VCM    AVSS          rppd         w=1u   l=15u            $ 4 kOhm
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
