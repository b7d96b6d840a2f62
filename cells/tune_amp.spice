* ==========================================================================
* tune_amp.spice  tuning integrator and ripple filter
* ==========================================================================

.subckt tune_amp AVDD AVSS MP MN VCM VTUNE EN ENB HOLD HOLDB VBP

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xm_enp    VBPL   ENB    VBP    AVDD   sg13_hv_pmos w=2u   l=0.5u  ng=1   $ passes VBP
xm_offp   VBPL   EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1   $ mirrors off
xm_offn   NBIAS  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_offcn  VCASN  ENB    AVSS   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_offcp  VCASP  EN     AVDD   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1

* --------------------------------------------------------------------------
* Bias lines
* --------------------------------------------------------------------------
xm_inb    NBIAS  VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA, 1/5 VBP unit
xm_ndio   NBIAS  NBIAS  AVSS   AVSS   sg13_hv_nmos w=20u  l=8u    ng=2   $ 1 uA, weak inversion

* Each cascode gate sits one diode and one rppd drop from its rail, which
* leaves about 0.25 V across the device below it.
xm_icn    VCASN  VBPL   AVDD   AVDD   sg13_hv_pmos w=2u   l=2u    ng=1   $ 1 uA
xr_cn     VCASN  CNDIO  AVSS          rppd         w=1u   l=970u           $ 250 kOhm
xm_cndio  CNDIO  CNDIO  AVSS   AVSS   sg13_hv_nmos w=24u  l=8u    ng=4   $ cascode's density
xm_icp    VCASP  NBIAS  AVSS   AVSS   sg13_hv_nmos w=20u  l=8u    ng=2   $ 1 uA
xr_cp     CPDIO  VCASP  AVSS          rppd         w=1u   l=970u           $ 250 kOhm
xm_cpdio  CPDIO  CPDIO  AVDD   AVDD   sg13_hv_pmos w=16u  l=8u    ng=2   $ cascode's density

* --------------------------------------------------------------------------
* Degenerated input pair
* --------------------------------------------------------------------------
* Two 2 uA tails with rppd between the sources give a transconductance of
* about 2.8 uS, linear over +-0.2 V because the tails carry well over the
* 0.56 uA signal current. No bias current flows in the resistor.
xm_taila  SRCA   VBPL   AVDD   AVDD   sg13_hv_pmos w=4u   l=2u    ng=1   $ 2 uA
xm_tailb  SRCB   VBPL   AVDD   AVDD   sg13_hv_pmos w=4u   l=2u    ng=1   $ 2 uA
xm_ina    FOLDA  MP     SRCA   SRCA   sg13_hv_pmos w=40u  l=4u    ng=4   $ large for offset
xm_inb2   FOLDB  MN     SRCB   SRCB   sg13_hv_pmos w=40u  l=4u    ng=4
xr_deg    SRCA   SRCB   AVSS          rppd         w=0.5u l=1190u          $ 600 kOhm

* --------------------------------------------------------------------------
* Folded cascode
* --------------------------------------------------------------------------
xm_sinka  FOLDA  NBIAS  AVSS   AVSS   sg13_hv_nmos w=60u  l=8u    ng=6   $ 3 uA
xm_sinkb  FOLDB  NBIAS  AVSS   AVSS   sg13_hv_nmos w=60u  l=8u    ng=6   $ 3 uA
xm_casna  LEVEL  VCASN  FOLDA  AVSS   sg13_hv_nmos w=24u  l=8u    ng=4   $ 1 uA, weak inversion
xm_casnb  OUT    VCASN  FOLDB  AVSS   sg13_hv_nmos w=24u  l=8u    ng=4
xm_casPa  MIRA   VCASP  MIRSA  AVDD   sg13_hv_pmos w=16u  l=8u    ng=2
xm_casPb  OUT    VCASP  MIRSB  AVDD   sg13_hv_pmos w=16u  l=8u    ng=2
xm_mira   MIRSA  MIRA   AVDD   AVDD   sg13_hv_pmos w=2u   l=8u    ng=1   $ 1 uA each side
xm_mirb   MIRSB  MIRA   AVDD   AVDD   sg13_hv_pmos w=2u   l=8u    ng=1

* The diode's drop puts the NMOS cascode of the mirror side near the middle
* of the output range, as on the output side, which halves the offset that
* the unequal drain voltages leave.
xm_level  LEVEL  LEVEL  MIRA   MIRA   sg13_hv_pmos w=2u   l=2u    ng=1

* --------------------------------------------------------------------------
* Integrator and hold
* --------------------------------------------------------------------------
* HOLD opens the output from C_INT and C_INT from the ripple filter, so
* VTUNE keeps its value on the filter capacitors.
xm_hon    OUT    HOLDB  VINT   AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_hop    OUT    HOLD   VINT   AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1
xc_int    VINT   AVDD   cap_cmim w=115u l=115u                           $ 20 pF

xm_hfn    VINT   HOLDB  RIN    AVSS   sg13_hv_nmos w=1u   l=0.5u  ng=1
xm_hfp    VINT   HOLD   RIN    AVDD   sg13_hv_pmos w=1u   l=0.5u  ng=1

* --------------------------------------------------------------------------
* Ripple filter
* --------------------------------------------------------------------------
* Both sections at 6.5 us. The second section is four times lighter, so it
* loads the first little and VTUNE sees only the replica's gate.
xr_f1     RIN    FILT   AVSS          rppd         w=0.5u l=1070u          $ 540 kOhm
xc_f1     FILT   AVDD   cap_cmim w=90u  l=90u                            $ 12 pF
xr_f2a    FILT   F2A    AVSS          rppd         w=0.5u l=1075u          $ 1.63 MOhm
xr_f2b    F2A    F2B    AVSS          rppd         w=0.5u l=1075u
xr_f2c    F2B    VTUNE  AVSS          rppd         w=0.5u l=1075u
xc_f2     VTUNE  AVDD   cap_cmim w=52u  l=52u                            $ 4 pF

* --------------------------------------------------------------------------
* No preset
* --------------------------------------------------------------------------
* VINT and the ripple filter are not preset to VCM. Their 36 pF sits on
* AVDD and follows it up at power-up, and a preset switch then drew about
* 2 uA out of VCM for some 100 us, which stretched the filter's start-up to
* 92 us. With EN low they rest on their capacitors, and the loop starts from
* there.

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_mp     MP     AVSS   20f                                              $ wire load estimate
cw_mn     MN     AVSS   20f                                              $ wire load estimate
cw_out    OUT    AVSS   20f                                              $ wire load estimate
cw_vint   VINT   AVSS   30f                                              $ wire load estimate
cw_vtune  VTUNE  AVSS   50f                                              $ wire load estimate

.ends tune_amp
