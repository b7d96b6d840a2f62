* vds_loop: loop gain of the replica's loops and of one cell's boosters, replica step
* ==========================================================================
* vds_loop.sp  loop gains of the replica and boosters, replica step
* ==========================================================================
.include $ROOT/cells/vds_replica.spice
.include $ROOT/benches/gm_cell_loops.spice
.include $ROOT/params/trim.spice
.options method=gear reltol=1e-4

* From the default start Newton fails here, and at typical and slow gmin and
* source stepping fail too. The transient operating point that ngspice falls
* back to costs about 20 s per analysis and leaves VCM and the cell outputs
* short of their DC levels. Every node is therefore started from the bench's
* own operating point at its corner, and the printed Vds_v figures have rows,
* so a latched state fails.
.include $ROOT/benches/vds_loop_nodesets.spice

vavdd avddset 0 {vdd}
ravdd avddset AVDD 0.5

* bias, and the replica in the static mode with its loops opened at ports
xbias    AVDD 0 IBIAS VCM IREP VBP VBSF bias
xreplica AVDD 0 VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN
+ AVDD 0 AVDD rdrain rfvf rrsense rfvfg vds_replica_core
ibias IBIAS 0 10u
rbias IBIAS 0 100meg
vtrim2 trim2set 0 {trim2 * vdd}
rtrim2 trim2set TRIM2 1k
vtrim1 trim1set 0 {trim1 * vdd}
rtrim1 trim1set TRIM1 1k
vtrim0 trim0set 0 {trim0 * vdd}
rtrim0 trim0set TRIM0 1k

* the three other cells of the filter on the same lines
xloadgq  AVDD 0 VCM VCM LQP LQN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgi  AVDD 0 VCM VCM LIP LIN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
xloadgfb AVDD 0 VCM VCM LFP LFN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB gm_cell
rloadqp LQP VCM 1meg
rloadqn LQN VCM 1meg
rloadip LIP VCM 1meg
rloadin LIN VCM 1meg
rloadfp LFP VCM 1meg
rloadfn LFN VCM 1meg

* cell under test with its booster loops opened at ports, inputs at VCM
* The drawn cell closes its loops inside, so the schematic core stands in,
* with the drawn cell's wiring on each triode drain (114 to 123 fF, extracted)
* as lumped capacitance.
xcell AVDD 0 VCM VCM OUTP OUTN VDREF VSBV IREFC VBTAIL VBLD VBN VBNC VCMFB
+ cdvp cdvn cdcp cdcn cdff csvp cdvn cscp cdcn csff gm_cell_loops
cwdvp cdvp 0 120f
cwdvn cdvn 0 120f
cwdcp cdcp 0 120f
cwdcn cdcn 0 120f
cwdff cdff 0 120f

* outputs on the integrating capacitance, held at VCM through 1 MOhm
coutp OUTP 0 12p
coutn OUTN 0 12p
routp OUTP VCM 1meg
routn OUTN VCM 1meg

* controlled sinks at their balance current
icmfb AVDD VCMFB 2u
xcmfbdiode VCMFB VCMFB 0 0 sg13_hv_nmos w=8u l=16u ng=1

* Middlebrook's double injection at each opened loop: a series voltage from the
* sensed node to the amplifier input, then a shunt current into that input.
* In the transient the replica's series source steps by 1 mV at 1 us, which
* moves the booster's reference with every loop closed.
vbrk_replica rrsense rdrain dc 0 ac 0 pwl(0 0 1u 0 1.01u 1m)
iinj_replica 0 rrsense dc 0 ac 0
vbrk_follower rfvfg rfvf dc 0 ac 0
iinj_follower 0 rfvfg dc 0 ac 0
vbrk_vsc csvp cdvp dc 0 ac 0
iinj_vsc 0 csvp dc 0 ac 0
vbrk_csc cscp cdcp dc 0 ac 0
iinj_csc 0 cscp dc 0 ac 0
vbrk_feedforward csff cdff dc 0 ac 0
iinj_feedforward 0 csff dc 0 ac 0

.control
set num_threads=1

* operating point
op
set filetype=ascii
write op_point.raw
let vds_v_mv = 1000 * (v(avdd) - v(vdref))
let cell_vds_v_mv = 1000 * (v(avdd) - v(cdvp))
let vsbv_v = v(vsbv)
print vds_v_mv cell_vds_v_mv vsbv_v

* replica
alter @vbrk_replica[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(rdrain) / v(rrsense)
alter @vbrk_replica[acmag] = 0
alter @iinj_replica[acmag] = 1
ac dec 40 100 1g
let returned = i(vbrk_replica)
let loop = (ac1.voltage_ratio * returned + returned - 1) / (ac1.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_replica.txt loop_db loop_phase
alter @iinj_replica[acmag] = 0

* follower
alter @vbrk_follower[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(rfvf) / v(rfvfg)
alter @vbrk_follower[acmag] = 0
alter @iinj_follower[acmag] = 1
ac dec 40 100 1g
let returned = i(vbrk_follower)
let loop = (ac3.voltage_ratio * returned + returned - 1) / (ac3.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_follower.txt loop_db loop_phase
alter @iinj_follower[acmag] = 0

* vsc
alter @vbrk_vsc[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(cdvp) / v(csvp)
alter @vbrk_vsc[acmag] = 0
alter @iinj_vsc[acmag] = 1
ac dec 40 100 1g
let returned = i(vbrk_vsc)
let loop = (ac5.voltage_ratio * returned + returned - 1) / (ac5.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_vsc.txt loop_db loop_phase
alter @iinj_vsc[acmag] = 0

* csc
alter @vbrk_csc[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(cdcp) / v(cscp)
alter @vbrk_csc[acmag] = 0
alter @iinj_csc[acmag] = 1
ac dec 40 100 1g
let returned = i(vbrk_csc)
let loop = (ac7.voltage_ratio * returned + returned - 1) / (ac7.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_csc.txt loop_db loop_phase
alter @iinj_csc[acmag] = 0

* feedforward
alter @vbrk_feedforward[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(cdff) / v(csff)
alter @vbrk_feedforward[acmag] = 0
alter @iinj_feedforward[acmag] = 1
ac dec 40 100 1g
let returned = i(vbrk_feedforward)
let loop = (ac9.voltage_ratio * returned + returned - 1) / (ac9.voltage_ratio * (1 - returned) + 2 - returned)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_feedforward.txt loop_db loop_phase
alter @iinj_feedforward[acmag] = 0

* closed replica loop, 1 mV reference step
tran 10n 11u
wrdata replica_step.txt v(rdrain)
.endc
.end
