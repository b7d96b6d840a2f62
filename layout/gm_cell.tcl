# ==========================================================================
# gm_cell.tcl  Magic layout script of the gm_cell
# ==========================================================================

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------
# Widths are totals as in cells/gm_cell.spice. The kit's generator centres
# every finger, so a finger width lands on the 10 nm grid (4.95u in two units
# is drawn as 2 x 2.48u).
#   device        w        l       nf/units
set vsc_w         4.95;  set vsc_l    4;     set vsc_units   2
set csc_w         3.3;   set csc_l    16;    set csc_units   2
set ff_w          4.95;  set ff_l     12
set cascode_w     80;    set cascode_l 4;    set cascode_nf  8
set booster_w     16;    set booster_l 16;   set booster_nf  2
set load_w        4;     set load_l   8
set tail_w        16.5;  set tail_l   2;     set tail_nf     2
set irefc_w       20;    set irefc_l  2;     set irefc_nf    2
set sink_w        8;     set sink_l   16
set vbnc_w        2;     set vbnc_l   4
set vbn_w         2;     set vbn_l    8
set rc_w          1;     set rc_l     72.5
set cap_vsc       22;    set cap_csc  12;    set cap_ff      24

# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------
# Run from the repository root. Every cell is written into build/, and the
# cells of an earlier run are removed first, because Magic would load them
# and draw over them.
random seed 1
file mkdir build
cd build
foreach name {
    vsc_unit csc_unit ff_device cascode load tail irefc_source booster sink
    vbnc_sink vbn_sink rc_segment cap_vsc cap_csc cap_ff gm_cell
} {
    file delete -force $name.mag
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# Via stack from metal "from" up to metal "to" (1 to 5). Metals that only
# pass the stack on get a longer pad for the minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.15
        if {$level > $from} {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
        }
    }
}

# --------------------------------------------------------------------------
# Device masters
# --------------------------------------------------------------------------
# Each master is drawn once by the kit's generator, centred on its origin.
# Gates are contacted on M1 at both ends and joined across the fingers.
array set master {}

proc mos {name kind w l nf {guard 0}} {
    global master
    set finger [expr {$w / double($nf)}]
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $finger l $l nf $nf guard $guard doports 0 \
             conn_gates 1 viagate 0 topc 1 botc 1]]
    sg13g2::${kind}_draw $params
    select top cell
    set bbox [box values]
    save $name
    set master($name) [dict create w [snap $finger] l $l nf $nf \
        pitch [expr {$l + 0.38}] bbox $bbox]
}

proc master_halfwidth {name} {
    set bbox [dict get $::master($name) bbox]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
}

# --------------------------------------------------------------------------
# Placement and terminals
# --------------------------------------------------------------------------
array set inst {}

proc place {name cellname x y {orientation 0}} {
    global inst
    load gm_cell
    box values 0 0 0 0
    getcell $cellname $orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    set inst($name) [list $cellname [snap $x] [snap $y]]
}

# Row of instances, left to right, centred on x = 0 with edge gaps
proc place_row {y gap items} {
    set total [expr {$gap * ([llength $items] / 2 - 1)}]
    foreach {name cellname} $items {
        set total [expr {$total + 2 * [master_halfwidth $cellname]}]
    }
    set x [expr {-$total / 2.0}]
    foreach {name cellname} $items {
        set half [master_halfwidth $cellname]
        place $name $cellname [expr {$x + $half}] $y
        set x [expr {$x + 2 * $half + $gap}]
    }
}

proc geometry {name} {
    global inst master
    lassign $inst($name) cellname x y
    return [concat [list $x $y] [dict get $master($cellname) w] \
                [dict get $master($cellname) nf] [dict get $master($cellname) pitch]]
}

# Source/drain stripe k (even: drain, odd: source)
proc stripe_x {name k} {
    lassign [geometry $name] x y w nf pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# --------------------------------------------------------------------------
# Tracks and spines
# --------------------------------------------------------------------------
# Every row owns a band of M4 tracks, one per net. Terminals reach their
# track on M3, and nets that leave the row run on an M5 spine.
array set track {}
array set reach {}
array set spine {}
array set spine_y {}

proc tracks {row base pairs} {
    global track
    foreach {net offset} $pairs {
        set track($row,$net) [snap [expr {$base + $offset}]]
    }
}

proc reached {row net x} {
    global reach
    lappend reach($row,$net) $x
}

# Stripe of a device to its track
proc hook_stripe {row name k net} {
    global track
    lassign [geometry $name] x y w nf pitch
    set xs [stripe_x $name $k]
    set ytrack $track($row,$net)
    set low  [expr {$y - $w / 2.0 + 0.2}]
    set high [expr {$y + $w / 2.0 - 0.2}]
    set yend [expr {min(max($ytrack, $low), $high)}]
    square via2 $xs $yend 0.15
    if {abs($yend - $ytrack) > 0.001} {
        vwire metal3 $xs $yend $ytrack 0.3
    } else {
        rect metal3 [expr {$xs - 0.15}] [expr {$ytrack - 0.26}] [expr {$xs + 0.15}] [expr {$ytrack + 0.26}]
    }
    square via3 $xs $ytrack 0.15
    reached $row $net $xs
}

proc hook_drains {row name net} {
    lassign [geometry $name] x y w nf pitch
    for {set k 0} {$k <= $nf} {incr k 2} {hook_stripe $row $name $k $net}
}

proc hook_sources {row name net} {
    lassign [geometry $name] x y w nf pitch
    for {set k 1} {$k <= $nf} {incr k 2} {hook_stripe $row $name $k $net}
}

# Gate contact row above the channel, at the middle of the first finger.
# The Via1 pad is kept flat, clear of a guard ring above.
proc hook_gate {row name net} {
    global track
    lassign [geometry $name] x y w nf pitch
    set xg [expr {[stripe_x $name 0] + $pitch / 2.0}]
    set yg [expr {$y + $w / 2.0 + 0.22}]
    rect via1 [expr {$xg - 0.18}] [expr {$yg - 0.105}] [expr {$xg + 0.18}] [expr {$yg + 0.105}]
    rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.26}] [expr {$xg + 0.15}] [expr {$yg + 0.26}]
    square via2 $xg $yg 0.15
    vwire metal3 $xg $yg $track($row,$net) 0.3
    square via3 $xg $track($row,$net) 0.15
    reached $row $net $xg
}

proc hook_device {row name drain gate source} {
    hook_drains $row $name $drain
    hook_gate $row $name $gate
    hook_sources $row $name $source
}

# M1 point (tie or guard ring) to a track at the same height
proc hook_point {row x net} {
    global track
    stack $x $track($row,$net) 1 4
    reached $row $net $x
}

proc finish_row {row} {
    global track reach spine spine_y
    foreach key [array names track $row,*] {
        set net [lindex [split $key ,] 1]
        set y $track($key)
        set xs {}
        if {[info exists reach($key)]} {set xs $reach($key)}
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            square via4 $spine($net) $y 0.15
            lappend spine_y($net) $y
        }
        if {[llength $xs] == 0} {continue}
        set xs [lsort -real $xs]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 - $x1 < 1.0} {
            set x1 [expr {($x1 + $x2) / 2.0 - 0.5}]
            set x2 [expr {$x1 + 1.0}]
        }
        hwire metal4 $x1 $x2 $y 0.3
    }
}

proc draw_spines {} {
    global spine spine_y
    foreach net [array names spine_y] {
        set ys [lsort -real $spine_y($net)]
        vwire metal5 $spine($net) [lindex $ys 0] [lindex $ys end] 0.3
    }
}

# --------------------------------------------------------------------------
# Ties
# --------------------------------------------------------------------------
# Tie rows are Activ strips with one contact row under M1, hooked to a
# track of their own every few microns.
proc tie_row {row net kind x1 x2 y {step 6}} {
    if {$kind eq "ntap"} {
        set diffusion hvnsd
        set contact   hvnsc
    } else {
        set diffusion hvpsd
        set contact   hvpsc
    }
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
    set taken {}
    foreach key [array names ::reach $row,*] {
        set taken [concat $taken $::reach($key)]
    }
    set count [expr {max(1, int(($x2 - $x1 - 1.0) / $step))}]
    set pitch [expr {($x2 - $x1 - 1.0) / double($count)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x1 + 0.5 + $i * $pitch}]
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.8} {set clear 0}
        }
        if {$clear} {hook_point $row $x $net}
    }
}

proc row_extent {names} {
    set x1 1e9
    set x2 -1e9
    foreach name $names {
        lassign $::inst($name) cellname x y
        set half [master_halfwidth $cellname]
        set x1 [expr {min($x1, $x - $half)}]
        set x2 [expr {max($x2, $x + $half)}]
    }
    return [list $x1 $x2]
}

# ==========================================================================
# Masters
# ==========================================================================
mos vsc_unit     sg13_hv_pmos [expr {$vsc_w / $vsc_units}] $vsc_l 1
mos csc_unit     sg13_hv_pmos [expr {$csc_w / $csc_units}] $csc_l 1
mos ff_device    sg13_hv_pmos $ff_w      $ff_l      1
mos cascode      sg13_hv_pmos $cascode_w $cascode_l $cascode_nf 1
mos load         sg13_hv_pmos $load_w    $load_l    1
mos tail         sg13_hv_pmos $tail_w    $tail_l    $tail_nf
mos irefc_source sg13_hv_pmos $irefc_w   $irefc_l   $irefc_nf
mos booster      sg13_hv_nmos $booster_w $booster_l $booster_nf
mos sink         sg13_hv_nmos $sink_w    $sink_l    1
mos vbnc_sink    sg13_hv_nmos $vbnc_w    $vbnc_l    1
mos vbn_sink     sg13_hv_nmos $vbn_w     $vbn_l     1

load rc_segment -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    [dict create w $rc_w l $rc_l guard 0 bar 0 doports 0]]
save rc_segment

foreach {name size} [list cap_vsc $cap_vsc cap_csc $cap_csc cap_ff $cap_ff] {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $size l $size doports 0]]
    save $name
}

load gm_cell -silent

# ==========================================================================
# Spines
# ==========================================================================
# M5 spines, 0.8 um apart, a little left of the middle to make room for
# the larger caps on the right
set spine_nets {
    AVDD gvp gvn gff gcp gcn s INP INN dvp dvn dff dcp dcn
    OUTP OUTN nff AVSS vsbc t
}
set spine_centre -2.5
set spine_half   [expr {([llength $spine_nets] - 1) * 0.4}]
set index 0
foreach net $spine_nets {
    set spine($net) [snap [expr {$spine_centre + ($index - [llength $spine_nets] / 2.0 + 0.5) * 0.8}]]
    incr index
}

# ==========================================================================
# Booster pole capacitors
# ==========================================================================
# Bottom plates on AVDD through an M4 track under the caps. Each top plate
# comes down through TopVia1 onto an M5 post below its cap, and the post
# meets the net's track. Caps stand 1.8 um wider apart than their plates,
# which keeps TopMetal1 1.64 um and the plates 0.6 um apart.
set caps_left  [list xccvn cap_vsc $cap_vsc gvn  xccvp cap_vsc $cap_vsc gvp]
set caps_right [list xccf cap_ff $cap_ff gff  xcccp cap_csc $cap_csc gcp  xcccn cap_csc $cap_csc gcn]
set largest [expr {max($cap_vsc, $cap_csc, $cap_ff)}]
set cap_y   [expr {-$largest / 2.0 - 0.6}]
set post_y  [expr {$cap_y - $largest / 2.0 - 1.8}]
tracks caps $cap_y {AVDD 0}
tracks caps $post_y {gvp -1.2 gvn -2.0 gff -2.8 gcp -3.6 gcn -4.4}

proc cap {name cellname size x net} {
    global cap_y post_y track
    place $name $cellname $x $cap_y
    set plate [expr {$size / 2.0 + 0.6}]
    foreach dx [list [expr {-$plate + 1.0}] 0 [expr {$plate - 1.0}]] {
        square via4 [expr {$x + $dx}] $cap_y 0.15
        reached caps AVDD [expr {$x + $dx}]
    }
    set top [expr {$cap_y - $size / 2.0 + 0.7}]
    rect metal6 [expr {$x - 0.82}] [expr {$post_y - 0.82}] [expr {$x + 0.82}] $top
    square via5 $x $post_y 0.31
    vwire metal5 $x $post_y $track(caps,$net) 0.62
    square via4 $x $track(caps,$net) 0.15
    reached caps $net $x
}

set edge [expr {$spine_centre - $spine_half - 0.9}]
foreach {name cellname size net} $caps_left {
    cap $name $cellname $size [expr {$edge - $size / 2.0 - 0.6}] $net
    set edge [expr {$edge - $size - 1.8}]
}
set edge [expr {$spine_centre + $spine_half + 0.9}]
foreach {name cellname size net} $caps_right {
    cap $name $cellname $size [expr {$edge + $size / 2.0 + 0.6}] $net
    set edge [expr {$edge + $size + 1.8}]
}
finish_row caps

# ==========================================================================
# PMOS on AVDD: loads, tail, IREFC source, VSC pair and feedforward pair
# ==========================================================================
# Rows follow the finger widths, so a retuned width moves the rows below.
set tallest [expr {max([dict get $master(tail) w], [dict get $master(irefc_source) w],
                       [dict get $master(load) w]) / 2.0}]
set load_tie_y [expr {$track(caps,gcn) - 1.4}]
set load_y     [expr {$load_tie_y - 1.1 - $tallest}]
set load_low   [expr {min($load_y - 4.75, $load_y - $tallest - 0.37)}]
set ff_half    [expr {[dict get $master(ff_device) w] / 2.0 + 0.37}]
set vsc_y      [expr {$load_low - 1.0 - $ff_half}]
set vsc_tie_y  [expr {min($vsc_y - 3.35, $vsc_y - $ff_half) - 0.83}]

tracks load_tie $load_tie_y {AVDD 0}
tracks loads $load_y {
    VBTAIL  1.6   VBLD  1.6   IREFC  1.6
    AVDD    0.8   s     0.0
    gvp    -0.8   gvn  -1.6   gff   -3.0   gcp  -3.8   gcn  -4.6
}
place_row $load_y 0.4 {
    xmt1 tail  xmlvp load  xmlvn load  xmlf load  xmlcp load  xmlcn load
    xmic irefc_source
}
hook_device loads xmt1 s VBTAIL AVDD
hook_device loads xmic s IREFC AVDD
foreach {name net} {xmlvp gvp xmlvn gvn xmlf gff xmlcp gcp xmlcn gcn} {
    hook_device loads $name $net VBLD AVDD
}

# Common centroid of the VSC pair, dummies at both ends
tracks vsc $vsc_y {
    dff     1.6   AVDD  0.8   dvp  0.0   dvn -0.8
    INP    -2.4   INN  -3.2
}
place_row $vsc_y 0.4 {
    xmfp  ff_device
    xdv1  vsc_unit  xmvp1 vsc_unit  xmvn1 vsc_unit
    xmvn2 vsc_unit  xmvp2 vsc_unit  xdv2  vsc_unit
    xmfn  ff_device
}
hook_device vsc xmfp dff INP AVDD
hook_device vsc xmfn dff INN AVDD
foreach name {xmvp1 xmvp2} {hook_device vsc $name dvp INP AVDD}
foreach name {xmvn1 xmvn2} {hook_device vsc $name dvn INN AVDD}
foreach name {xdv1 xdv2} {hook_device vsc $name AVDD AVDD AVDD}

tracks vsc_tie $vsc_tie_y {AVDD 0}
lassign [row_extent {xmt1 xmic xmfp xmfn}] avdd_x1 avdd_x2
tie_row load_tie AVDD ntap $avdd_x1 $avdd_x2 $load_tie_y
tie_row vsc_tie  AVDD ntap $avdd_x1 $avdd_x2 $vsc_tie_y
rect nwell [expr {$avdd_x1 - 0.62}] [expr {$vsc_tie_y - 0.92}] \
    [expr {$avdd_x2 + 0.62}] [expr {$load_tie_y + 0.92}]

finish_row load_tie
finish_row loads
finish_row vsc
finish_row vsc_tie

# ==========================================================================
# CSC pair in its own well on the common source
# ==========================================================================
set csc_tie_y [expr {$vsc_tie_y - 3.7}]
set csc_y     [expr {$csc_tie_y - 1.1 - [dict get $master(csc_unit) w] / 2.0}]

tracks csc $csc_y [list s [expr {$csc_tie_y - $csc_y}] dcp 0.0 dcn -2.0 INP -2.8 INN -3.6]
place_row $csc_y 0.4 {
    xdc1  csc_unit  xmcp1 csc_unit  xmcn1 csc_unit
    xmcn2 csc_unit  xmcp2 csc_unit  xdc2  csc_unit
}
foreach name {xmcp1 xmcp2} {hook_device csc $name dcp INP s}
foreach name {xmcn1 xmcn2} {hook_device csc $name dcn INN s}
foreach name {xdc1 xdc2} {hook_device csc $name s s s}

lassign [row_extent {xdc1 xdc2}] csc_x1 csc_x2
tie_row csc s ntap $csc_x1 $csc_x2 $csc_tie_y
rect nwell [expr {$csc_x1 - 0.62}] [expr {$csc_y - [dict get $master(csc_unit) w] / 2.0 - 0.62}] \
    [expr {$csc_x2 + 0.62}] [expr {$csc_tie_y + 0.92}]
finish_row csc

# ==========================================================================
# Output sinks
# ==========================================================================
# Feedforward copies and controlled units alternate between the P and N
# sides. The three tie rows are the only substrate ties within 20 um of the
# sinks (LU.b).
# Rows and ties keep their gaps to the channel edge as the sink width grows.
set sink_grow [expr {($sink_w - 4) / 2.0}]
set sink1_y   [expr {$csc_y - 7.57 - $sink_grow}]
set sink2_y   [expr {$sink1_y - 6.2 - 2 * $sink_grow}]
set sink3_y   [expr {$sink2_y - 6.2 - 2 * $sink_grow}]
set sink_ties [list [expr {$sink1_y - 3.1 - $sink_grow}] [expr {$sink2_y - 3.1 - $sink_grow}] \
                   [expr {$sink3_y - 3.8 - $sink_grow}]]

tracks sink1 $sink1_y {nff 1.6 OUTP 0.8 OUTN 0.0 AVSS -0.8}
place_row $sink1_y 1.6 {
    xmfop1 sink  xmfon1 sink  xmfon2 sink
    xmfop2 sink  xmfop3 sink  xmfon3 sink
}
foreach name {xmfop1 xmfop2 xmfop3} {hook_device sink1 $name OUTP nff AVSS}
foreach name {xmfon1 xmfon2 xmfon3} {hook_device sink1 $name OUTN nff AVSS}

tracks sink2 $sink2_y {VCMFB 1.6 OUTP 0.8 OUTN 0.0 AVSS -0.8}
place_row $sink2_y 1.6 {xmcon1 sink  xmcop1 sink  xmcop2 sink  xmcon2 sink}
foreach name {xmcop1 xmcop2} {hook_device sink2 $name OUTP VCMFB AVSS}
foreach name {xmcon1 xmcon2} {hook_device sink2 $name OUTN VCMFB AVSS}

tracks sink3 $sink3_y {AVSS 0.8 nff 0.0 vsbc -0.8 VBNC -2.2 VBN -3.0}
place_row $sink3_y 1.6 {
    xmdf1 sink  xmdf2 sink  xmdf3 sink
    xmsc vbnc_sink  xmsb1 vbn_sink  xmsb2 vbn_sink  xmsb3 vbn_sink  xmsb4 vbn_sink
}
foreach name {xmdf1 xmdf2 xmdf3} {hook_device sink3 $name nff nff AVSS}
hook_device sink3 xmsc vsbc VBNC AVSS
foreach name {xmsb1 xmsb2 xmsb3 xmsb4} {hook_device sink3 $name vsbc VBN AVSS}

lassign [row_extent {xmfop1 xmfon3}] sink_x1 sink_x2
foreach y $sink_ties {
    set row sink_tie$y
    tracks $row $y {AVSS 0}
    tie_row $row AVSS ptap $sink_x1 $sink_x2 $y
    finish_row $row
}
finish_row sink1
finish_row sink2
finish_row sink3

# ==========================================================================
# Cascodes, each in the well of its own source
# ==========================================================================
set cascode1_y [expr {$sink3_y - 11.3 - $sink_grow}]
set cascode2_y [expr {$cascode1_y - 14.72}]

# Guard ring side, tied to the source at the height of the source track
proc hook_ring {row name net} {
    global track
    lassign [geometry $name] x y w nf pitch
    set ring [expr {$nf * $pitch / 2.0 + 0.51}]
    hook_point $row [expr {$x - $ring}] $net
}

tracks cascode1 $cascode1_y {
    OUTN  4.0   OUTP  3.2   nff  2.4
    gvp   1.2   gvn   0.4   gff -0.4
    dvp  -2.4   dvn  -3.2   dff -4.0
}
place_row $cascode1_y 2.0 {xmkvp cascode xmkvn cascode xmkf cascode}
foreach {name drain gate source} {
    xmkvp OUTN gvp dvp
    xmkvn OUTP gvn dvn
    xmkf  nff  gff dff
} {
    hook_device cascode1 $name $drain $gate $source
    hook_ring cascode1 $name $source
}
finish_row cascode1

tracks cascode2 $cascode2_y {
    OUTN  4.0   OUTP  3.2
    gcp   1.2   gcn   0.4
    dcp  -2.4   dcn  -3.2
}
place_row $cascode2_y 2.0 {xmkcp cascode xmkcn cascode}
foreach {name drain gate source} {
    xmkcp OUTN gcp dcp
    xmkcn OUTP gcn dcn
} {
    hook_device cascode2 $name $drain $gate $source
    hook_ring cascode2 $name $source
}
finish_row cascode2

# ==========================================================================
# Boosters and the CSC booster source line
# ==========================================================================
set booster_tie1_y [expr {$cascode2_y - 7.5}]
set booster1_y     [expr {$booster_tie1_y - 5.1}]
set booster_tie2_y [expr {$booster1_y - 5.1}]
set booster2_y     [expr {$booster_tie2_y - 5.1}]
set booster_tie3_y [expr {$booster2_y - 5.1}]

tracks booster1 $booster1_y {
    dvp   3.2   dvn   2.4   dff  1.6
    gvp   0.0   gvn  -0.8   gff -1.6
    VSBV -2.4
}
place_row $booster1_y 1.6 {xmbvp booster xmbvn booster xmbf booster}
hook_device booster1 xmbvp gvp dvp VSBV
hook_device booster1 xmbvn gvn dvn VSBV
hook_device booster1 xmbf  gff dff VSBV

tracks booster2 $booster2_y {
    dcp   3.2   dcn   2.4   t    1.6
    gcp   0.0   gcn  -0.8
    vsbc -2.4
}
place_row $booster2_y 1.6 {xmbcp booster xmbcn booster xmdc booster}
hook_device booster2 xmbcp gcp dcp vsbc
hook_device booster2 xmbcn gcn dcn vsbc
hook_device booster2 xmdc  t   t   vsbc

lassign [row_extent {xmbvp xmbf}] booster_x1 booster_x2
foreach y [list $booster_tie1_y $booster_tie2_y $booster_tie3_y] {
    set row booster_tie$y
    tracks $row $y {AVSS 0}
    tie_row $row AVSS ptap $booster_x1 $booster_x2 $y
    finish_row $row
}
finish_row booster1
finish_row booster2

# ==========================================================================
# R_c, three rppd segments in series
# ==========================================================================
# Segments lie horizontally, joined end to end on M3 at alternate sides, so
# the last one ends on the right.
set rc_y [expr {$booster_tie3_y - 2.5}]
set rc_pitch 2.0
set rc_end [expr {$rc_l / 2.0 + 0.24}]
foreach index {0 1 2} {
    place xrc[expr {$index + 1}] rc_segment 0 [expr {$rc_y - $index * $rc_pitch}] 90
}

proc rc_joint {x y1 y2} {
    square via2 $x $y1 0.15
    square via2 $x $y2 0.15
    vwire metal3 $x $y1 $y2 0.3
}
rc_joint $rc_end            $rc_y                          [expr {$rc_y - $rc_pitch}]
rc_joint [expr {-$rc_end}]  [expr {$rc_y - $rc_pitch}]     [expr {$rc_y - 2 * $rc_pitch}]

set rc_bottom [expr {$rc_y - 2 * $rc_pitch}]
tracks rc $rc_bottom {t -1.5 s -2.3}

# s leaves the first segment sideways, clear of the joints below it
set s_x [expr {-$rc_end - 2.0}]
hwire metal2 [expr {-$rc_end}] $s_x $rc_y 0.3
square via2 $s_x $rc_y 0.15
vwire metal3 $s_x $rc_y $track(rc,s) 0.3
square via3 $s_x $track(rc,s) 0.15
reached rc s $s_x

square via2 $rc_end $rc_bottom 0.15
vwire metal3 $rc_end $rc_bottom $track(rc,t) 0.3
square via3 $rc_end $track(rc,t) 0.15
reached rc t $rc_end
finish_row rc

draw_spines

# ==========================================================================
# Ports
# ==========================================================================
proc port_label {name index layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# VDREF reaches no device in the cell, so it gets a pin of its own.
hwire metal4 -51.0 -50.0 $load_y 0.3

# Labels sit on the left end of a track, beside its first via
proc track_label {name index row} {
    set x [lindex [lsort -real $::reach($row,$name)] 0]
    port_label $name $index metal4 [expr {$x + 0.45}] $::track($row,$name)
}

set index 1
foreach {name row} {
    AVDD   loads     AVSS   sink1     INP    vsc       INN    vsc
    OUTP   sink1     OUTN   sink1     VDREF  {}        VSBV   booster1
    IREFC  loads     VBTAIL loads     VBLD   loads     VBN    sink3
    VBNC   sink3     VCMFB  sink2
} {
    if {$name eq "VDREF"} {
        port_label VDREF $index metal4 -50.5 $load_y
    } else {
        track_label $name $index $row
    }
    incr index
}

# ==========================================================================
# Output
# ==========================================================================
select top cell
puts "gm_cell bounding box (um): [box values]"
save gm_cell
gds write gm_cell.gds

# Magic writes rppd without EXTBlock (111/0), so it is added to the GDS
# here, 0.18 um around the resistor poly as in the kit's PCell.
exec python3 - gm_cell.gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    body = db.Region(cell.shapes(layout.layer(128, 0)))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(layout.layer(5, 0))).interacting(body)
    cell.shapes(extblock).insert((body + heads).merged().sized(round(0.18 / layout.dbu)))
layout.write(sys.argv[1])
}
quit -noprompt
