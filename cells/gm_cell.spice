* ==========================================================================
* gm_cell.spice  linearised triode transconductor cell
* ==========================================================================
* OUTP collects the INN-side drains and OUTN the INP-side drains. A PMOS
* conducts more as its gate falls, so the current into OUTP rises with
* INP-INN and G is positive.

.subckt gm_cell AVDD AVSS INP INN OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB
xcore AVDD AVSS INP INN OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB
+ dvp dvn dcp dcn dff dvp dvn dcp dcn dff gm_cell_core
.ends gm_cell

* --------------------------------------------------------------------------
* Core with the booster inputs on ports
* --------------------------------------------------------------------------
* gm_cell ties each booster gate to its triode drain. The vds_loop bench
* opens them one at a time to take the loop gain.

.subckt gm_cell_core AVDD AVSS INP INN OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB
+ dvp dvn dcp dcn dff svp svn scp scn sff

* --------------------------------------------------------------------------
* Voltage-biased pair (VSC)
* --------------------------------------------------------------------------
* two units of w 2.48u l 4u: gm 12.9 uS at Vds 0.3 V
* G and C were scaled up together by 1.5 to lower the flicker noise of the
* VSC devices, whose l cannot grow without moving the a3 sign change down.
* Each device is two units in common centroid with the CSC pair, and the
* schematic carries the units because narrow units conduct 2% more.
xmvp1 dvp  INP  AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xmvp2 dvp  INP  AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xmvn1 dvn  INN  AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xmvn2 dvn  INN  AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1

* VSC regulated cascodes
* w 80u: low Vsg keeps the wide booster out of triode
* Booster sources sit on VSBV, so each drain lands on VDREF.
xmkvp outn gvp  dvp  dvp  sg13_hv_pmos w=80u l=4u  ng=8
xmkvn outp gvn  dvn  dvn  sg13_hv_pmos w=80u l=4u  ng=8
* w 16u l 16u boosters: high gm/Id and area for low input noise
xmbvp gvp  svp  VSBV AVSS sg13_hv_nmos w=16u l=16u ng=2
xmbvn gvn  svn  VSBV AVSS sg13_hv_nmos w=16u l=16u ng=2
* w 4u l 8u, two VBLD units: strong inversion, so little gm for the
* boosters to turn into drain motion
xmlvp gvp  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
xmlvn gvn  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
* 22u square cap_cmim: booster dominant pole for the wide boosters
xccvp gvp  AVDD cap_cmim w=22u l=22u
xccvn gvn  AVDD cap_cmim w=22u l=22u

* --------------------------------------------------------------------------
* Current-biased pair (CSC)
* --------------------------------------------------------------------------
* two units of w 1.65u l 16u: well on the common source
* The CSC share is kept small because its a3 is about 12 times that of the
* VSC at Vds 0.3 V. This width balances the cell's a3 over the corners with
* the input common mode 0.1 V high, where the VSC's a3 is smallest.
xmcp1 dcp  INP  s    s    sg13_hv_pmos w=1.65u l=16u ng=1
xmcp2 dcp  INP  s    s    sg13_hv_pmos w=1.65u l=16u ng=1
xmcn1 dcn  INN  s    s    sg13_hv_pmos w=1.65u l=16u ng=1
xmcn2 dcn  INN  s    s    sg13_hv_pmos w=1.65u l=16u ng=1

* tail, 0.9 of a VBTAIL unit
* Scaled with the pair, so S keeps its headroom.
xmt1  s    VBTAIL AVDD AVDD sg13_hv_pmos w=16.5u  l=2u ng=2

* CSC booster source line
* I_c flows from S through R_c and the diode into VSBC, so the CSC drains
* sit I_c*R_c below S. The diode is one booster device at the booster
* current, so their Vgs cancel.
xmic  s    IREFC AVDD AVDD  sg13_hv_pmos w=20u l=2u  ng=2
* R_c, three segments of R_v's unit: Vds_c near 0.26 V
* At four segments (0.35 V) the CSC device on the rising gate left triode
* at the 2 Vpp peaks, and the cell's a3 grew steeply with Vds_c, so a few
* percent of mismatch in the VBN and VBTAIL references moved HD3 by 15 dB.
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
* w 80u: low Vsg keeps the wide booster out of triode
xmkcp outn gcp  dcp  dcp  sg13_hv_pmos w=80u l=4u  ng=8
xmkcn outp gcn  dcn  dcn  sg13_hv_pmos w=80u l=4u  ng=8
xmbcp gcp  scp  vsbc AVSS sg13_hv_nmos w=16u l=16u ng=2
xmbcn gcn  scn  vsbc AVSS sg13_hv_nmos w=16u l=16u ng=2
xmlcp gcp  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
xmlcn gcn  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
* 12u square cap_cmim: booster dominant pole, pm above 55 deg
xcccp gcp  AVDD cap_cmim w=12u l=12u
xcccn gcn  AVDD cap_cmim w=12u l=12u

* --------------------------------------------------------------------------
* Common-mode feedforward
* --------------------------------------------------------------------------
* l 12u: one third of a VSC device, drains held on VDREF like the VSC
xmfp  dff  INP  AVDD AVDD sg13_hv_pmos w=4.95u l=12u ng=1
xmfn  dff  INN  AVDD AVDD sg13_hv_pmos w=4.95u l=12u ng=1
xmkf  nff  gff  dff  dff  sg13_hv_pmos w=80u l=4u  ng=8
xmbf  gff  sff  VSBV AVSS sg13_hv_nmos w=16u l=16u ng=2
xmlf  gff  VBLD   AVDD AVDD sg13_hv_pmos w=4u  l=8u ng=1
* 24u square cap_cmim: the shared drain is slower, so a larger pole cap
xccf  gff  AVDD cap_cmim w=24u l=24u

* feedforward diode, three units
* w 8u l 16u sink units: l for the sinks' flicker noise, w for headroom.
* At w 4u the GI sinks left saturation at the 2 Vpp troughs of Y at slow,
* 105 C (Vdsat 0.48 V). Width leaves their flicker current unchanged.
xmdf1 nff  nff  AVSS AVSS sg13_hv_nmos w=8u  l=16u ng=1
xmdf2 nff  nff  AVSS AVSS sg13_hv_nmos w=8u  l=16u ng=1
xmdf3 nff  nff  AVSS AVSS sg13_hv_nmos w=8u  l=16u ng=1

* --------------------------------------------------------------------------
* Output sinks
* --------------------------------------------------------------------------
* feedforward copy, three units per side
* The CSC share is under 10% of each sink, so no tail copy is placed and the
* controlled part carries it.
xmfop1 outp nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmfop2 outp nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmfop3 outp nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmfon1 outn nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmfon2 outn nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmfon3 outn nff AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1

* controlled part, two VCMFB units per side
xmcop1 outp VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcop2 outp VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcon1 outn VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1
xmcon2 outn VCMFB AVSS AVSS sg13_hv_nmos w=8u l=16u ng=1

.ends gm_cell_core
