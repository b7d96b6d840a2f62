* ==========================================================================
* cell_fixture.spice  one gm_cell on the real bias, outputs held
* ==========================================================================
.include $ROOT/params/trim.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/vds_replica.spice
.options method=gear reltol=1e-4

vavdd AVDD 0 {vdd}

* bias and Vds references as in the filter
xbias    AVDD 0 IBIAS VCM IREP VBP VBSF bias
xreplica AVDD 0 VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN AVDD 0 AVDD vds_replica
ibias IBIAS 0 10u
rbias IBIAS 0 100meg
vtrim2 trim2set 0 {trim2 * vdd}
rtrim2 trim2set TRIM2 1k
vtrim1 trim1set 0 {trim1 * vdd}
rtrim1 trim1set TRIM1 1k
vtrim0 trim0set 0 {trim0 * vdd}
rtrim0 trim0set TRIM0 1k

* the other cells of the filter share these lines
xloadgq  AVDD 0 VCM VCM LQP LQN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgi  AVDD 0 VCM VCM LIP LIN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgfb AVDD 0 VCM VCM LFP LFN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
vloadq LQP LQN 0
eloadq LQN 0 VCM 0 1
vloadi LIP LIN 0
eloadi LIN 0 VCM 0 1
vloadf LFP LFN 0
eloadf LFN 0 VCM 0 1

* cell under test, differential input around VCM plus an input common-mode offset
.param incm = 0
xcell AVDD 0 INP INN OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
vicm ICM VCM {incm}
vdiff DIFF 0 0
einp INP ICM DIFF 0 0.5
einn INN ICM DIFF 0 -0.5

* ideal drains: outputs held at VCM
ehold HOLD 0 VCM 0 1
voutp OUTP HOLD 0
voutn OUTN HOLD 0

* controlled sinks at their balance current
icmfb AVDD VCMFB 2u
xcmfbdiode VCMFB VCMFB 0 0 sg13_hv_nmos w=8u l=16u ng=1
