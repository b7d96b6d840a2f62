* ==========================================================================
* cap_bank.spice  switched cap_cmim bank, four units or one
* ==========================================================================

.subckt cap_bank AVDD AVSS P N VCM RANGE params: wu=30u lu=30u wf=30u lf=30u

* --------------------------------------------------------------------------
* RANGE buffer
* --------------------------------------------------------------------------
* low_range is high for RANGE=0 and closes the series switches.
* high_range is high for RANGE=1 and parks the idle units on VCM.
xmip  low_range  RANGE     AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xmin  low_range  RANGE     AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbp  high_range low_range AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
xmbn  high_range low_range AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* --------------------------------------------------------------------------
* Units
* --------------------------------------------------------------------------
* Two units face P with their top plate and two face N, so the bottom-plate
* parasitic splits evenly between the sides.

* fixed unit
* Smaller than a switched unit by the node's own capacitance, so the ratio
* of the two ranges is exactly 4 with parasitics.
xc0   P       N        cap_cmim w={wf} l={lf}

* switched units
xc1   top1    bottom1  cap_cmim w={wu} l={lu}
xc2   top2    bottom2  cap_cmim w={wu} l={lu}
xc3   top3    bottom3  cap_cmim w={wu} l={lu}

* --------------------------------------------------------------------------
* Series switches
* --------------------------------------------------------------------------
* w 10u l 0.45u: 380 Ohm, zero above 35 MHz for a 5.5 pF unit
* The shared middle drain faces P or N to keep the off junction small.
xms1t N  low_range top1    AVSS sg13_hv_nmos w=10u l=0.45u ng=2
xms1b P  low_range bottom1 AVSS sg13_hv_nmos w=10u l=0.45u ng=2
xms2t P  low_range top2    AVSS sg13_hv_nmos w=10u l=0.45u ng=2
xms2b N  low_range bottom2 AVSS sg13_hv_nmos w=10u l=0.45u ng=2
xms3t N  low_range top3    AVSS sg13_hv_nmos w=10u l=0.45u ng=2
xms3b P  low_range bottom3 AVSS sg13_hv_nmos w=10u l=0.45u ng=2

* --------------------------------------------------------------------------
* Park switches
* --------------------------------------------------------------------------
* minimum size, they carry no signal
xmp1t top1    high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmp1b bottom1 high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmp2t top2    high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmp2b bottom2 high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmp3t top3    high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1
xmp3b bottom3 high_range VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwp     P     AVSS 20f
cwn     N     AVSS 20f
cwvcm   VCM   AVSS 10f
cwrange RANGE AVSS 10f

.ends cap_bank
