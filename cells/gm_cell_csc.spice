* ==========================================================================
* gm_cell_csc.spice  current-biased triode transconductor, comparison twin
* ==========================================================================
* OUTP collects the INN-side drain, so the current into OUTP rises with
* INP-INN and G is positive.

.subckt gm_cell_csc AVDD AVSS INP INN OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB

* --------------------------------------------------------------------------
* Current-biased pair (CSC)
* --------------------------------------------------------------------------
* w 25.6u l 16u, two fingers, on nine VBTAIL units
* The width gives the twin filter the filter's cutoff at typical, so both
* run at one G. The hd3_csc bench prints the two cutoffs side by side.
xmcp  dcp  INP  s    s    sg13_hv_pmos w=25.6u l=16u ng=2
xmcn  dcn  INN  s    s    sg13_hv_pmos w=25.6u l=16u ng=2

* tail, nine VBTAIL units
xmt1  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt2  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt3  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt4  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt5  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt6  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt7  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt8  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmt9  s    VBTAIL AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2

* CSC booster source line
* I_c flows from S through R_c and the diode into VSBC, so the CSC drains
* sit I_c*R_c below S. The diode is one booster device at the booster
* current, so their Vgs cancel.
xmic  s    IREFC AVDD AVDD  sg13_hv_pmos w=20u l=2u  ng=2
* R_c, three segments as in gm_cell
* make netlists stops when this source line differs from the cell's, because
* Vds_c sets both G and a3 of the CSC pair.
xrc1  s    rc1   AVSS       rppd         w=1u  l=72.5u
xrc2  rc1  rc2   AVSS       rppd         w=1u  l=72.5u
xrc3  rc2  t     AVSS       rppd         w=1u  l=72.5u
xmdc  t    t     vsbc AVSS  sg13_hv_nmos w=16u l=16u ng=2
xmsc  vsbc VBNC  AVSS AVSS  sg13_hv_nmos w=2u  l=4u  ng=1
xmsb1 vsbc VBN   AVSS AVSS  sg13_hv_nmos w=2u  l=8u  ng=1
xmsb2 vsbc VBN   AVSS AVSS  sg13_hv_nmos w=2u  l=8u  ng=1
xmsb3 vsbc VBN   AVSS AVSS  sg13_hv_nmos w=2u  l=8u  ng=1
xmsb4 vsbc VBN   AVSS AVSS  sg13_hv_nmos w=2u  l=8u  ng=1

* CSC regulated cascodes
* w 80u: low Vsg keeps the booster out of triode
xmkcp outn gcp  dcp  dcp  sg13_hv_pmos w=80u l=4u  ng=8
xmkcn outp gcn  dcn  dcn  sg13_hv_pmos w=80u l=4u  ng=8
xmbcp gcp  dcp  vsbc AVSS sg13_hv_nmos w=16u l=16u ng=2
xmbcn gcn  dcn  vsbc AVSS sg13_hv_nmos w=16u l=16u ng=2
xmlcp gcp  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
xmlcn gcn  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1

* --------------------------------------------------------------------------
* Output sinks
* --------------------------------------------------------------------------
* tail copy, three VBN units per side
xmtop1 outp VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1
xmtop2 outp VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1
xmtop3 outp VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1
xmton1 outn VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1
xmton2 outn VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1
xmton3 outn VBN  AVSS AVSS sg13_hv_nmos w=2u  l=8u  ng=1

* controlled part, two VCMFB units per side, the cell's sink unit
xmcop1 outp VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcop2 outp VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcon1 outn VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcon2 outn VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwinp  INP    AVSS 10f
cwinn  INN    AVSS 10f
cwoutp OUTP   AVSS 20f
cwoutn OUTN   AVSS 20f
cwdref VDREF  AVSS 10f
cwsbv  VSBV   AVSS 10f
cwirc  IREFC  AVSS 10f
cwtail VBTAIL AVSS 10f
cwbld  VBLD   AVSS 10f
cwbn   VBN    AVSS 10f
cwbnc  VBNC   AVSS 10f
cwcmfb VCMFB  AVSS 10f

.ends gm_cell_csc
