* ==========================================================================
* cmfb_dda.spice  common-mode feedback difference amplifier
* ==========================================================================

.subckt cmfb_dda AVDD AVSS OUTP OUTN VCM VCMFB VBP

* --------------------------------------------------------------------------
* Input pairs
* --------------------------------------------------------------------------
* One VBP unit per input device, with rppd between the two sources of a
* pair. The resistor carries no bias current, so it costs no headroom, and
* it keeps the sensed common-mode gain within about 5% over 1 Vpp
* differential.

* tails, one VBP unit each
xmtap srcap VBP AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmtar srcar VBP AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmtbn srcbn VBP AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2
xmtbr srcbr VBP AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2

* pair A, OUTP against VCM
* w 8u l 2u: near weak inversion at 5 uA, well on source
xmap  sense OUTP srcap srcap sg13_hv_pmos w=8u l=2u ng=2
xmar  VCMFB VCM  srcar srcar sg13_hv_pmos w=8u l=2u ng=2
* 51 kOhm degeneration
xrda  srcap srcar AVSS rppd w=1u l=200u

* pair B, OUTN against VCM
xmbn  sense OUTN srcbn srcbn sg13_hv_pmos w=8u l=2u ng=2
xmbr  VCMFB VCM  srcbr srcbr sg13_hv_pmos w=8u l=2u ng=2
xrdb  srcbn srcbr AVSS rppd w=1u l=200u

* --------------------------------------------------------------------------
* Load mirror
* --------------------------------------------------------------------------
* Diode and load are five units each at 10 uA, at the W/L of a gm_cell sink
* unit, so at balance VCMFB sits on the gate voltage of a sink unit carrying
* 2 uA. The wider units also lower the gain above the compensation zero,
* which the doubled sink gate load needs for its phase margin.

* diode on the sensed side
xmd1  sense sense AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xmd2  sense sense AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xmd3  sense sense AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xmd4  sense sense AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xmd5  sense sense AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1

* load on the reference side
xml1  VCMFB load_gate AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xml2  VCMFB load_gate AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xml3  VCMFB load_gate AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xml4  VCMFB load_gate AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1
xml5  VCMFB load_gate AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1

* --------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------
* The load gate reaches its diode through 580 kOhm and VCMFB through 5.4 pF.
* Above the zero near 50 kHz the load behaves as a diode, so the loop gain
* falls on the node capacitance alone with a DDA gain of about 0.4. Below
* the zero the mirror gives full gain and the sensed common mode settles
* exactly on VCM. Without the capacitor the loop has two integrators and
* no zero, and it oscillates.
xrc   sense     load_gate AVSS rppd     w=0.5u l=1150u
xcc   VCMFB     load_gate      cap_cmim w=60u  l=60u

* --------------------------------------------------------------------------
* Port wiring
* --------------------------------------------------------------------------
* wire load estimate
cwoutp  OUTP  AVSS 20f
cwoutn  OUTN  AVSS 20f
cwvcm   VCM   AVSS 10f
cwvbp   VBP   AVSS 10f
cwcmfb  VCMFB AVSS 30f

.ends cmfb_dda
