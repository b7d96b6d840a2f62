* ==========================================================================
* tune_gate.spice  master gm_cell gate-line switches
* ==========================================================================

.subckt tune_gate AVDD AVSS EN ENB VBTAIL VBLD IREFC VBN VBNC VBP MVBTAIL MVBLD
+ MIREFC MVBN MVBNC MVBP MCMFB

* --------------------------------------------------------------------------
* line switches
* --------------------------------------------------------------------------
* The lines carry no DC current, so a switch adds no drop. The lines near
* AVDD get the wider PMOS. Every switch is below 3.5 kOhm, so the largest
* load, VBLD with about 0.4 pF of master gates, follows within about 1 ns,
* far inside the loop's 10 kHz.
xmtailn  MVBTAIL  EN   VBTAIL  AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmtailp  MVBTAIL  ENB  VBTAIL  AVDD sg13_hv_pmos w=4u   l=0.45u ng=1
xmbldn   MVBLD    EN   VBLD    AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmbldp   MVBLD    ENB  VBLD    AVDD sg13_hv_pmos w=4u   l=0.45u ng=1
xmrefcn  MIREFC   EN   IREFC   AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmrefcp  MIREFC   ENB  IREFC   AVDD sg13_hv_pmos w=4u   l=0.45u ng=1
xmvbnn   MVBN     EN   VBN     AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmvbnp   MVBN     ENB  VBN     AVDD sg13_hv_pmos w=2u   l=0.45u ng=1
xmvbncn  MVBNC    EN   VBNC    AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmvbncp  MVBNC    ENB  VBNC    AVDD sg13_hv_pmos w=2u   l=0.45u ng=1
xmvbpn   MVBP     EN   VBP     AVSS sg13_hv_nmos w=2u   l=0.45u ng=1
xmvbpp   MVBP     ENB  VBP     AVDD sg13_hv_pmos w=4u   l=0.45u ng=1

* --------------------------------------------------------------------------
* off pulls
* --------------------------------------------------------------------------
* PMOS lines to AVDD and NMOS lines to AVSS turn every master device off.
* MCMFB goes to AVSS with them, so the master's controlled sinks are off too.
xmtailu  MVBTAIL  EN   AVDD    AVDD sg13_hv_pmos w=1u   l=0.45u ng=1
xmbldu   MVBLD    EN   AVDD    AVDD sg13_hv_pmos w=1u   l=0.45u ng=1
xmrefcu  MIREFC   EN   AVDD    AVDD sg13_hv_pmos w=1u   l=0.45u ng=1
xmvbpu   MVBP     EN   AVDD    AVDD sg13_hv_pmos w=1u   l=0.45u ng=1
xmvbnd   MVBN     ENB  AVSS    AVSS sg13_hv_nmos w=1u   l=0.45u ng=1
xmvbncd  MVBNC    ENB  AVSS    AVSS sg13_hv_nmos w=1u   l=0.45u ng=1
xmcmfbd  MCMFB    ENB  AVSS    AVSS sg13_hv_nmos w=1u   l=0.45u ng=1

* --------------------------------------------------------------------------
* wire loads
* --------------------------------------------------------------------------
cw_mvbtail MVBTAIL AVSS 20f                                             $ wire load estimate
cw_mvbld   MVBLD   AVSS 20f                                             $ wire load estimate
cw_mirefc  MIREFC  AVSS 20f                                             $ wire load estimate
cw_mvbn    MVBN    AVSS 20f                                             $ wire load estimate
cw_mvbnc   MVBNC   AVSS 20f                                             $ wire load estimate
cw_mvbp    MVBP    AVSS 20f                                             $ wire load estimate
cw_mcmfb   MCMFB   AVSS 20f                                             $ wire load estimate

.ends tune_gate
