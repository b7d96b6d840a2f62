* cell: one gm_cell against its ideal-drain twin, DC transfer
* ==========================================================================
* cell.sp  one gm_cell against its ideal-drain twin, DC transfer
* ==========================================================================
.include $ROOT/benches/cell_fixture.spice

* --------------------------------------------------------------------------
* ideal-drain twin
* --------------------------------------------------------------------------
* The same triode pairs on the same input and bias lines, with every drain on
* an ideal source at the cell's own operating point: VSC drains a fixed Vds
* below AVDD, CSC drains a fixed Vds below the common source. The twin's tail
* is a current source set to the pair current of the cell, which a copy of
* the pair with its common source held at the cell's gives. The cell's tail
* also feeds the CSC booster line, which the copy's vhold shows.
xtvp1 dtvp INP AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xtvp2 dtvp INP AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xtvn1 dtvn INN AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xtvn2 dtvn INN AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xtcp1 dtcp INP st st sg13_hv_pmos w=1.65u l=16u ng=1
xtcp2 dtcp INP st st sg13_hv_pmos w=1.65u l=16u ng=1
xtcn1 dtcn INN st st sg13_hv_pmos w=1.65u l=16u ng=1
xtcn2 dtcn INN st st sg13_hv_pmos w=1.65u l=16u ng=1
itail AVDD st 2u
rtail AVDD st 1g
vtvp AVDD dtvp 0.3
vtvn AVDD dtvn 0.3
etcs stcopy 0 st 0 1
vtcp stcopy dtcp 0.3
vtcn stcopy dtcn 0.3

* copy with its common source held at the cell's
xacp1 dacp INP sa sa sg13_hv_pmos w=1.65u l=16u ng=1
xacp2 dacp INP sa sa sg13_hv_pmos w=1.65u l=16u ng=1
xacn1 dacn INN sa sa sg13_hv_pmos w=1.65u l=16u ng=1
xacn2 dacn INN sa sa sg13_hv_pmos w=1.65u l=16u ng=1
xat  sa VBTAIL AVDD AVDD sg13_hv_pmos w=16.5u l=2u ng=2
eacs sacopy 0 sa 0 1
vacp sacopy dacp 0.3
vacn sacopy dacn 0.3
ecell scell 0 xcell.xcore.s 0 1
vhold sa scell 0

* Newton alone does not find the operating point of the bias loops at every
* corner, so every node is started near its working level.
.include $ROOT/benches/nodesets_cell.spice

.control
set num_threads=1
* operating point: the middle point of a short sweep
dc vdiff -0.01 0.0101 0.01
set filetype=ascii
write op_point.raw
let vdsv = v(avdd)[1] - v(xcell.dvp)[1]
let vdsc = v(xcell.xcore.s)[1] - v(xcell.dcp)[1]
let s_headroom_v = v(avdd)[1] - v(xcell.xcore.s)[1]
let vds_v_mv = vdsv * 1e3
let vds_c_mv = vdsc * 1e3
print vds_v_mv vds_c_mv s_headroom_v
alter vtvp dc = $&vdsv
alter vtvn dc = $&vdsv
alter vtcp dc = $&vdsc
alter vtcn dc = $&vdsc
alter vacp dc = $&vdsc
alter vacn dc = $&vdsc
dc vdiff -0.01 0.0101 0.01
let pair = -(i(vacp)[1] + i(vacn)[1])
let booster_line_ua = i(vhold)[1] * 1e6
let pair_ua = pair * 1e6
print booster_line_ua pair_ua
alter itail dc = $&pair
* differential transfer: current into OUTP less current into OUTN
dc vdiff -0.6 0.6001 0.01
let twin_s_error_mv = (v(st)[60] - v(xcell.xcore.s)[60]) * 1e3
print twin_s_error_mv
let icell = i(voutp) - i(voutn)
let itwin = -i(vtvn) - i(vtcn) + i(vtvp) + i(vtcp)
let dvp = v(xcell.dvp)
let dcp = v(xcell.dcp)
wrdata cell_dc.txt icell itwin dvp dcp
* input common mode: the common source must follow it
dc vicm -0.1 0.1001 0.02
let cm_s = v(xcell.xcore.s)
let cm_pair = i(vacp) + i(vacn)
wrdata cell_cm.txt cm_s cm_pair
.endc
.end
