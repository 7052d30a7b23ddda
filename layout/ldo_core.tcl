# ldo_core: drawn core of dawn-rail (bias, error amplifier, Cc with Rz, reference filter)
#
# Floorplan, bottom to top: C_f and Cc arrays, the rppd segments above Cc, the NMOS row inside a
# substrate-tie ring, a channel of Metal4 tracks, and the PMOS row inside an NWell tie ring.
# NMOS terminals rise to the tracks on Metal3, PMOS terminals drop to them on Metal5, and the nets
# of the passives drop from the tracks on Metal5. Every vertical is checked against the others
# before it is painted, so a collision stops the script instead of shorting two nets.

load ldo_core
select top cell
edit
box values 0 0 0 0

# drawing primitives
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hbar {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# vias from metal $from up to metal $to, centred on x y
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        set half [expr {$m >= 5 ? 1.0 : 0.2}]
        rect via$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$m == 5} { rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}] }
    }
}

# Tie ring on the centre line of the box: 0.5 um of contact, so that the thick-oxide band grown
# around it stays above its 0.86 um minimum width (the kit's ring procs draw it narrower).
proc tie_ring {contact diffusion x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2] [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side a b c d
        box values [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        paint $contact
        pushbox
        box grow c 0.07
        paint $diffusion
        popbox
        box grow c 0.05
        paint metal1
    }
}

proc place {name generator x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    return [box values]
}

# Instance names must not read as layer names (m1 is metal1 to Magic).
proc pin {name label} {
    goto $name/$label
    lassign [box values] x y
    return [list $x $y]
}

# vertical registry: layer x y1 y2 net width, checked for shorts
# Two verticals keep 0.3 um between their edges, which clears the via pads at their ends.
set verticals {}
proc claim {layer x y1 y2 net {width 0}} {
    global verticals
    if {$width == 0} { set width [expr {$layer eq "metal3" ? 0.4 : 0.8}] }
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach v $verticals {
        lassign $v vlayer vx vlo vhi vnet vwidth
        if {$vlayer ne $layer || $vnet eq $net} continue
        set clearance [expr {($width + $vwidth) / 2.0 + 0.3}]
        if {abs($vx - $x) < $clearance && $lo < $vhi + 0.6 && $vlo < $hi + 0.6} {
            error "$layer vertical of $net at x=$x collides with $vnet at x=$vx"
        }
    }
    lappend verticals [list $layer $x $lo $hi $net $width]
}

# the first x from x0 rightwards at which a vertical of net fits between y1 and y2
proc free_x {layer x0 y1 y2 net width} {
    for {set x $x0} {1} {set x [expr {$x + 0.2}]} {
        if {![catch {claim $layer $x $y1 $y2 $net $width}]} {
            global verticals
            set verticals [lrange $verticals 0 end-1]
            return $x
        }
    }
}

# channel tracks, bottom to top
set tracks {vss nsd nsrc tail fb vref rf0 nbias start pbias d1 gate hold hold_n release pg_off pg_pull vin}
set supplies {vss vin}
array set track_y {}
array set track_x {}

proc track_extend {net x} {
    global track_x
    lappend track_x($net) $x
}

# a terminal of the NMOS row rises to its track on Metal3
proc rise {net x y} {
    global track_y
    set ty $track_y($net)
    claim metal3 $x $y $ty $net
    stack $x $y 2 3
    vbar metal3 $x $y $ty 0.4
    stack $x $ty 3 4
    track_extend $net $x
}

# a terminal of the PMOS row, or a passive, meets its track on Metal5
proc drop {net x y {from 2}} {
    global track_y
    set ty $track_y($net)
    claim metal5 $x $y $ty $net
    stack $x $y $from 5
    vbar metal5 $x $y $ty 0.8
    stack $x $ty 4 5
    track_extend $net $x
}

# MOS wiring: drains on a Metal2 bar above the middle, sources below, each with a stub
# past the device edge where the vertical leaves, so that no vertical crosses the gate pads.
proc mos {name generator x y w l nf drain gate source direction} {
    set bbox [place $name $generator $x $y w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    lassign $bbox x1 y1 x2 y2
    set ymid [expr {($y1 + $y2) / 2.0}]
    set labels [expr {$nf == 1 ? {D S} : {D0 S1}}]
    lassign [pin $name [lindex $labels 0]] xd yd
    lassign [pin $name [lindex $labels 1]] xs ys
    set pitch [expr {$xs - $xd}]
    lassign [pin $name G] xg yg

    # Narrow fingers keep their two bars 1 um apart, clear of the gate bars above and below.
    set dy [expr {$nf == 1 ? 0.0 : min(($y2 - $y1) / 5.0, max(0.5, $w / 4.0))}]
    set ydrain [expr {$ymid + $dy}]
    set ysource [expr {$ymid - $dy}]
    set xlast [expr {$xd + $nf * $pitch}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xstrip [expr {$xd + $i * $pitch}]
        if {$i % 2 == 0} { stack $xstrip $ydrain 1 2 } else { stack $xstrip $ysource 1 2 }
    }
    set xdrain [expr {$xd - 0.75}]
    set xsource [expr {$xlast + 0.75}]
    set lastsource [expr {$nf % 2 == 1 ? $xlast : $xlast - $pitch}]
    hbar metal2 $ydrain $xdrain [expr {$nf == 1 ? $xd : $xlast - ($nf % 2) * $pitch}] 0.4
    hbar metal2 $ysource [expr {$xd + $pitch}] $xsource 0.4
    # The via's pad is moved off the gate bar's inner edge, where it would come within 0.18 um of
    # the source and drain strips of short devices, and on very narrow fingers also 0.21 um clear of
    # the drain and source pads, with a Metal1 stub back to the bar.
    set ybar $yg
    if {$yg > $ymid} {
        set yg [expr {max($yg + 0.12, $ydrain + 0.61)}]
    } else {
        set yg [expr {min($yg - 0.12, $ysource - 0.61)}]
    }
    vbar metal1 $xg $ybar $yg 0.3
    stack $xg $yg 1 2

    foreach {net xt yt} [list $drain $xdrain $ydrain $source $xsource $ysource $gate $xg $yg] {
        switch $direction {
            up { rise $net $xt $yt }
            down { drop $net $xt $yt }
            default { request $direction $net $xt $yt }
        }
    }
    return $bbox
}

# passives
# A cmim unit stops at 30 um in the generator, so both capacitors are arrays. Their bottom
# plates are joined by one Metal5 sheet. The top plates end in 1.64 um tabs, which rise into a
# TopMetal1 strap held 1.7 um above the plates, because TopMetal1 needs 1.64 um of space.
proc cap_array {name x y w nx} {
    place $name cap_cmim 0 0 w $w l $w nx $nx ny $nx
    move to $x $y
    select cell $name
    lassign [box values] x1 y1 x2 y2
    rect metal5 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    set pitch [expr {$w + 1.8}]
    set first [expr {$x1 + 0.6 + $w / 2.0}]
    # An array's generator draws a tab above each top plate, a single unit none, so the tab of a
    # single unit reaches down onto its plate.
    # A unit's plate also ends 0.3 um higher in its box, so its strap sits 0.3 um higher too.
    set tab_bottom [expr {$nx == 1 ? $y2 - 1.3 : $y2 - 0.5}]
    set strap [expr {$nx == 1 ? $y2 + 1.9 : $y2 + 1.6}]
    for {set i 0} {$i < $nx} {incr i} {
        vbar metal6 [expr {$first + $i * $pitch}] $tab_bottom [expr {$strap - 0.6}] 1.64
    }
    hbar metal6 $strap [expr {$x1 + 0.8}] [expr {$x2 - 0.8}] 2.0
    return [list $x1 $y1 $x2 $strap]
}

lassign [cap_array cf 0 0 28.75 4] cf_x1 cf_y1 cf_x2 cf_y2
lassign [cap_array cc [expr {$cf_x2 + 6}] 0 23.35 3] cc_x1 cc_y1 cc_x2 cc_y2

# resistor segments, tops aligned
set res_top 142.0
proc segment {name w l x} {
    global res_top
    set height [expr {$l + 0.86}]
    place $name rppd $x [expr {$res_top - $height}] w $w l $l bar 0 guard 0
    return [list [pin $name R1] [pin $name R2]]
}

set x [expr {$cc_x1 + 2}]
foreach name {rzd1 rz1 rz2 rzd2} {
    set ends($name) [segment $name 2 43.5 $x]
    set x [expr {$x + 3.8}]
}
set x [expr {$x + 1.5}]
foreach name {rbd1 rb1 rb2 rb3 rb4 rbd2} {
    set ends($name) [segment $name 1 18 $x]
    set x [expr {$x + 2.8}]
}
set x [expr {$x + 1.5}]
foreach name {rf8 rf7 rf6 rf5 rf4 rf3 rf2 rf1} {
    set ends($name) [segment $name 0.5 60 $x]
    set x [expr {$x + 2.3}]
}
set res_right $x

foreach name {rf8 rf7 rf6 rf5 rf4 rf3 rf2 rf1} {
    foreach end $ends($name) {
        lassign $end xh yh
        hbar metal2 $yh [expr {$xh - 0.3}] [expr {$xh + 0.3}] 0.4
    }
}

proc head {name end} {
    global ends
    return [lindex $ends($name) [expr {$end eq "top" ? 0 : 1}]]
}

# Metal1 jumper between two heads at the same height
proc jumper {a b end} {
    lassign [head $a $end] xa ya
    lassign [head $b $end] xb yb
    hbar metal1 $ya $xa $xb 0.29
}

jumper rz1 rz2 top
jumper rz1 rz2 bottom
jumper rb1 rb2 bottom
jumper rb2 rb3 top
jumper rb3 rb4 bottom
foreach {a b} {rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8} { jumper $a $b bottom }
foreach {a b} {rf2 rf3 rf4 rf5 rf6 rf7} { jumper $a $b top }

# dummies and the grounded end of R_B on a Metal2 bus above the heads
set vss_bus [expr {$res_top + 2.0}]
foreach name {rzd1 rzd2 rbd1 rbd2} {
    lassign [head $name top] xt yt
    lassign [head $name bottom] xb yb
    vbar metal2 $xt $yb $vss_bus 0.4
}
lassign [head rb4 top] xt yt
vbar metal2 $xt $yt $vss_bus 0.4
lassign [head rzd1 top] bus_x1 yt
lassign [head rbd2 top] bus_x2 yt
hbar metal2 $vss_bus [expr {$bus_x1 - 0.2}] [expr {$bus_x2 + 0.2}] 0.4

# Rz to Cc's top plate
lassign [head rz1 bottom] x1 ymid
lassign [head rz2 bottom] x2 ymid
set xmid [expr {($x1 + $x2) / 2.0}]
stack $xmid $ymid 1 6
vbar metal6 $xmid $ymid $cc_y2 2.0

# NMOS row
# The pair is MFB_A MREF_A MREF_B MFB_B (ABBA) beside its tail, with a grounded dummy at each
# end, and the beta multiplier's unit device M1 sits between two pairs of its K = 4 partner
# (M2 B B A B B).
set nmos_y [expr {$res_top + 6.0}]
set nmos_height 10.74
set channel_base [expr {$nmos_y + $nmos_height + 4.0}]
set y $channel_base
foreach net $tracks {
    if {$net in $supplies} {
        set track_y($net) [expr {$y + 0.8}]
        set y [expr {$y + 2.6}]
    } else {
        set track_y($net) $y
        set y [expr {$y + 1.3}]
    }
    set track_x($net) {}
}
set channel_top [expr {$y - 0.6}]

# a row of MOS devices from x0, returning its right edge and its top
proc mos_row {generator direction y gap devices {x0 3.0}} {
    set x $x0
    set top $y
    foreach {name w l nf drain gate source} $devices {
        lassign [mos $name $generator $x $y $w $l $nf $drain $gate $source $direction] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    return [list [expr {$x - $gap}] $top]
}

lassign [mos_row sg13_hv_nmos up $nmos_y 2.2 {
    mt      10 2   20 tail  nbias vss
    dummy_n1 10 2  1  vss   vss   vss
    mfb_a   10 2   5  d1    fb    tail
    mref_a  10 2   5  gate  vref  tail
    mref_b  10 2   5  gate  vref  tail
    mfb_b   10 2   5  d1    fb    tail
    dummy_n2 10 2  1  vss   vss   vss
    m2_a    10 2   5  pbias nbias nsrc
    m2_b    10 2   5  pbias nbias nsrc
    m1_unit 10 2   5  nbias nbias vss
    m2_c    10 2   5  pbias nbias nsrc
    m2_d    10 2   5  pbias nbias nsrc
    mb      10 2   10 start nbias vss
    ms      1  1   1  pbias start nsd
    md      1  1   1  nsd   nsd   vss
}] nmos_right

# substrate ties around the NMOS row, within 20 um of every N+ area
set ring_x1 1.2
set ring_x2 [expr {$nmos_right + 1.8}]
tie_ring hvpsc hvpsd $ring_x1 [expr {$nmos_y - 1.8}] $ring_x2 [expr {$nmos_y + $nmos_height + 1.8}]
set ring_top [expr {$nmos_y + $nmos_height + 1.8}]
foreach xtie [list $ring_x1 $ring_x2] {
    stack $xtie $ring_top 1 2
    rise vss $xtie $ring_top
}

# the resistor bus reaches the ring from below
set ring_bottom [expr {$nmos_y - 1.8}]
vbar metal2 $bus_x1 $vss_bus $ring_bottom 0.4
stack $bus_x1 $ring_bottom 1 2

# PMOS row inside one NWell with its tie ring
# The mirror is MP1_A MP2_A MP2_B MP1_B (ABBA), with a dummy tied to vin at each end.
set pmos_y [expr {$channel_top + 4.0}]
lassign [mos_row sg13_hv_pmos down $pmos_y 3.0 {
    ma      0.5 50 1  start vss   vin
    m4_diode  10  4  1  pbias pbias vin
    m3_mirror 10  4  1  nbias pbias vin
    dummy_p1 4  4  1  vin   vin   vin
    mp1_a   4   4  1  d1    d1    vin
    mp2_a   4   4  1  gate  d1    vin
    mp2_b   4   4  1  gate  d1    vin
    mp1_b   4   4  1  d1    d1    vin
    dummy_p2 4  4  1  vin   vin   vin
    mpu_pb  0.5 50 1  pg_off vss  pg_pull
    mpu_pa  0.5 50 1  pg_pull vss vin
}] pmos_right pmos_top
set well [list 1.0 [expr {$pmos_y - 1.6}] [expr {$pmos_right + 2.0}] [expr {$pmos_top + 1.6}]]
lassign $well x1 y1 x2 y2
rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
tie_ring hvnsc hvnsd {*}$well
set xtie [expr {$pmos_right + 1.4}]
stack $xtie [expr {$pmos_y - 1.6}] 1 2
drop vin $xtie [expr {$pmos_y - 1.6}]

# second island: hold, the reference filter's switches and tracking, power-good
# Its PMOS row sits above the first one and rises on Metal3 to a second channel, and its NMOS row
# above that channel drops to it on narrow Metal5. Terminals are collected first, and the channel's
# levels are handed out afterwards, so that nets whose spans do not overlap share a level.
set requests {}
proc request {kind net x y} {
    global requests
    lappend requests [list $kind $net $x $y]
}

set pmos2_y [expr {$pmos_top + 7.0}]
lassign [mos_row sg13_hv_pmos up2 $pmos2_y 3.0 {
    mload_t   2  4   1  trk_sense  trk_sense  vin
    mcopy_t   2  4   1  trk_excess trk_sense  vin
    mexcess_t 2  4   1  trk_excess trk_excess vin
    mturn_t   2  4   1  trk_pull   trk_excess vin
    msx       1  4   1  absent     pbias      vin
    msp       10 4   1  hold_src   pbias      vin
    msw_hold  1  1   1  release    absent     hold_src
    mhp       10 0.5 4  hold       release    vin
    mnp       8  8   1  hold_n     hold       vin
    mpu       5  0.4 8  gate       hold_n     vin
    mla       4  1   1  tap_side   tap_side   vin
    mxa       7  1   1  tap_side   ref_side   vin
    mxb       7  1   1  ref_side   tap_side   vin
    mlb       4  1   1  ref_side   ref_side   vin
    msense    4  1   1  pg_sense   tap_side   vin
    mup       2  0.5 1  pg_off     pg_sense   vin
}] pmos2_right pmos2_top
# an NWell with its tie ring on the box, tied to net at its top right corner
proc tied_well {x1 y1 x2 y2 net} {
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    tie_ring hvnsc hvnsd $x1 $y1 $x2 $y2
    stack [expr {$x2 - 0.6}] $y2 1 2
    request up2 $net [expr {$x2 - 0.6}] $y2
}
set well2_right [expr {$pmos2_right + 2.0}]
tied_well 1.0 [expr {$pmos2_y - 1.6}] $well2_right [expr {$pmos2_top + 1.6}] vin

# The series switch has its bulk on vref_in, so that no junction conducts from vref_in to VIN
# while VIN is below VREF. It sits in a well of its own.
set xseries [expr {$well2_right + 6.0}]
lassign [mos mseries sg13_hv_pmos $xseries $pmos2_y 5 0.5 2 rf0 hold vref_in up2] x1 y1 x2 y2
set series_right [expr {$x2 + 1.6}]
tied_well [expr {$x1 - 1.6}] [expr {$pmos2_y - 1.6}] $series_right [expr {$pmos2_top + 1.6}] vref_in
set island_right [expr {$series_right + 2.0}]

# second channel, levels above a VIN track
set channel2_base [expr {$pmos2_top + 6.0}]
set levels2 19
set level_pitch 1.3
set channel2_vin [expr {$channel2_base + 0.8}]
set channel2_first [expr {$channel2_base + 2.6}]
set channel2_vss [expr {$channel2_first + $levels2 * $level_pitch + 0.8}]
set nmos2_y [expr {$channel2_vss + 4.6}]

lassign [mos_row sg13_hv_nmos down2 $nmos2_y 3.0 {
    mshunt    1  0.6  1  vref       hold       vss
    mtail_t   5  2    2  trk_tail   nbias      vss
    mfb_t     3  2    1  trk_sense  fb         trk_tail
    mref_t    2  4    1  trk_excess vref       trk_tail
    mdiode_t  1  2    1  trk_pull   trk_pull   vss
    mpull     8  2    1  vref       trk_pull   vss
    mref_h    1  8    1  absent     vref_in    vss
    msk       2  2    1  release    nbias      vss
    mst       2  1    1  release    start      vss
    mhn       1  8    1  hold       release    hold_tail
    mht       10 2    8  hold_tail  nbias      vss
    mnn       10 0.45 2  hold_n     hold       vss
    mdis      10 0.45 20 vout       hold       vss
    dummy_g1  5  1    1  vss        vss        vss
    mtap_a    5  1    1  tap_side   pg_tap     pg_tail
    mref_pa   5  1    1  ref_side   vref_in    pg_tail
    mref_pb   5  1    1  ref_side   vref_in    pg_tail
    mtap_b    5  1    1  tap_side   pg_tap     pg_tail
    dummy_g2  5  1    1  vss        vss        vss
    mt_pg     10 2    1  pg_tail    nbias      vss
    msink     2  2    1  pg_sense   nbias      vss
    mdown     2  1    1  pg_off     pg_sense   pg_limit
    mlimit    10 2    2  pg_limit   nbias      vss
    mpg       5  0.5  4  pg         pg_off     vss
    mhold_pg  5  0.5  1  pg         hold       vss
}] nmos2_right nmos2_top
set ring2_bottom [expr {$nmos2_y - 1.8}]
set ring2_top [expr {$nmos2_top + 1.8}]
tie_ring hvpsc hvpsd $ring_x1 $ring2_bottom [expr {$nmos2_right + 1.8}] $ring2_top
foreach xtie [list $ring_x1 [expr {$nmos2_right + 1.8}]] {
    stack $xtie $ring2_bottom 1 2
    request down2 vss $xtie $ring2_bottom
}
set island_right [expr {max($island_right, $nmos2_right + 3.8)}]

# nets that both channels carry, joined by Metal3 straps right of the second island
set strap_nets {vin vss nbias pbias start vref fb gate rf0 pg_off hold hold_n release}
puts "island rows end at [format %.1f $pmos2_right] (PMOS) and [format %.1f $nmos2_right] (NMOS)"
# Right of the second NMOS row the straps meet nothing in the second channel, so each one is only
# fitted between the first row's own risers there.
set strap_x [expr {$island_right + 0.5}]
array set strap_at {}
foreach net $strap_nets {
    set width [expr {$net in $supplies ? 1.0 : 0.4}]
    set strap_at($net) [free_x metal3 $strap_x $track_y($net) $channel2_vss $net $width]
    claim metal3 $strap_at($net) $track_y($net) $channel2_vss $net $width
    set strap_x [expr {$strap_at($net) + $width / 2.0 + 1.0}]
}

# passives meet their tracks
lassign [head rb1 top] xt yt
drop nsrc $xt $yt
lassign [head rz1 top] xt yt
drop gate $xt $yt
lassign [head rf1 top] xt yt
drop rf0 $xt $yt
lassign [head rf8 top] xt yt
drop vref $xt $yt

# C_f: top plate on vref through TopMetal1, bottom plate on vss
set xvref $xt
set ystrap $cf_y2
claim metal5 $xvref $yt $ystrap vref
vbar metal5 $xvref $yt $ystrap 0.8
stack $xvref $ystrap 5 6
hbar metal6 $ystrap [expr {$cf_x2 - 1.0}] [expr {$xvref + 1.0}] 2.0
set xground [expr {$cf_x2 / 2.0}]
set yground [expr {$cf_y2 - 3.0}]
claim metal5 $xground $yground $track_y(vss) vss
vbar metal5 $xground $yground $track_y(vss) 0.8
stack $xground $track_y(vss) 4 5

# hold's and PG's capacitors in a column right of Cc, each with its two plates on Metal5 verticals
# beside it, which end on the first channel. The highest capacitor takes the innermost verticals, so
# that no plate's Metal5 crosses another's.
set hold_caps {ch hold vin 25 cn hold_n vss 25 cr release vss 25 cup pg_off vin 12}
set y 0.0
set column_right 0.0
set cap_plates {}
foreach {name top bottom size} $hold_caps {
    lassign [cap_array $name [expr {$cc_x2 + 4.0}] $y $size 1] x1 y1 x2 y2
    set cap_plates [linsert $cap_plates 0 [list $top metal6 $x2 $y2] [list $bottom metal5 $x2 [expr {($y1 + $y2) / 2.0 - 3.0}]]]
    set y [expr {$y2 + 4.0}]
    set column_right [expr {max($column_right, $x2)}]
}
set x [expr {$column_right + 2.5}]
set cap_verticals {}
foreach plate $cap_plates {
    lassign $plate net layer xplate yplate
    if {$layer eq "metal6"} {
        hbar metal6 $yplate [expr {$xplate - 1.0}] [expr {$x + 1.5}] 2.0
        stack $x $yplate 5 6
    } else {
        hbar metal5 $yplate [expr {$xplate - 1.0}] $x 0.8
    }
    lappend cap_verticals [list $net $x $yplate]
    set x [expr {$x + 2.0}]
}
set caps_right $x

# first channel: straps and tracks, with the ports at the left edge
set core_right [expr {max($ring_x2, $res_right, $caps_right, $island_right, $strap_x) + 2.0}]
foreach net $strap_nets { track_extend $net $strap_at($net) }
foreach vertical $cap_verticals {
    lassign $vertical net x y
    track_extend $net $x
}
foreach net $tracks {
    if {[llength $track_x($net)] == 0} continue
    set xs [lsort -real $track_x($net)]
    set left [expr {[lindex $xs 0] - 0.4}]
    set right [expr {[lindex $xs end] + 0.4}]
    if {$net in {vss vin fb gate}} { set left 0 }
    set width [expr {$net in $supplies ? 2.0 : 0.5}]
    hbar metal4 $track_y($net) $left $right $width
}

# second channel: spans of every net, with the straps, the VOUT strap and the ports at the left edge
# VOUT rises from Cc's bottom plate inside its right edge, left of hold's capacitors
set vout_x [expr {$cc_x2 - 2.0}]
set ports2 {vref_in pg_tap pg}
array set span {}
foreach item $requests {
    lassign $item kind net x y
    lappend span($net) $x
}
foreach net $strap_nets { lappend span($net) $strap_at($net) }
lappend span(vout) $vout_x

foreach net $ports2 { lappend span($net) 0 }

# levels: each net takes the lowest level whose last span ends 1.6 um before it begins
set spans {}
foreach net [array names span] {
    if {$net in $supplies} continue
    set xs [lsort -real $span($net)]
    lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
}
set level_ends {}
array set track2_y {}
foreach item [lsort -real -index 1 $spans] {
    lassign $item net left right
    set level -1
    for {set i 0} {$i < [llength $level_ends]} {incr i} {
        if {[lindex $level_ends $i] + 1.6 < $left} { set level $i; break }
    }
    if {$level < 0} {
        set level [llength $level_ends]
        lappend level_ends $right
    } else {
        lset level_ends $level $right
    }
    if {$level >= $levels2} { error "second channel needs more than $levels2 levels at $net" }
    set track2_y($net) [expr {$channel2_first + $level * $level_pitch}]
}
puts "second channel: [llength $level_ends] of $levels2 levels"
set track2_y(vin) $channel2_vin
set track2_y(vss) $channel2_vss

foreach item $requests {
    lassign $item kind net x y
    set ty $track2_y($net)
    if {$kind eq "up2"} {
        claim metal3 $x $y $ty $net
        stack $x $y 2 3
        vbar metal3 $x $y $ty 0.4
        stack $x $ty 3 4
    } else {
        claim metal5 $x $y $ty $net 0.4
        stack $x $y 2 5
        vbar metal5 $x $y $ty 0.4
        stack $x $ty 4 5
    }
}
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set left [expr {[lindex $xs 0] - 0.4}]
    set right [expr {[lindex $xs end] + 0.4}]
    if {$net in $supplies} { set left 0 }
    set width [expr {$net in $supplies ? 2.0 : 0.5}]
    hbar metal4 $track2_y($net) [expr {max($left, 0)}] $right $width
}

foreach net $strap_nets {
    set x $strap_at($net)
    set width [expr {$net in $supplies ? 1.0 : 0.4}]
    stack $x $track_y($net) 3 4
    vbar metal3 $x $track_y($net) $track2_y($net) $width
    stack $x $track2_y($net) 3 4
}

foreach vertical $cap_verticals {
    lassign $vertical net x y
    set ty $track_y($net)
    claim metal5 $x $y $ty $net
    vbar metal5 $x $y $ty 0.8
    stack $x $ty 4 5
}

# ports and probed nets
proc net_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.2 0 0 0 c $layer
}
proc port_label {name layer x y} {
    net_label $name $layer $x $y
    port make
}

port_label vin metal4 0.3 $track_y(vin)
port_label vss metal4 0.3 $track_y(vss)
port_label fb metal4 0.3 $track_y(fb)
port_label gate metal4 0.3 $track_y(gate)
foreach net $ports2 { port_label $net metal4 0.3 $track2_y($net) }

set yvout [expr {($cc_y1 + $cc_y2) / 2.0}]
claim metal5 $vout_x $yvout $track2_y(vout) vout
vbar metal5 $vout_x $yvout $track2_y(vout) 0.8
stack $vout_x $track2_y(vout) 4 5
port_label vout metal5 $vout_x [expr {$cc_y2 + 4.0}]

foreach net {nbias pbias start vref} {
    set xs [lsort -real $track_x($net)]
    net_label $net metal4 [lindex $xs 0] $track_y($net)
}
set xs [lsort -real $span(hold)]
net_label hold metal4 [lindex $xs 0] $track2_y(hold)

# output, into the working folder
gds write ldo_core.gds
quit -noprompt
