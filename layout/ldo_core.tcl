# ldo_core: drawn core of dawn-rail (bias, error amplifier, Cc with Rz, reference filter)
#
# Floorplan, bottom to top: the C_f, C_ff and Cc arrays side by side with a column of rppd segments
# right of Cc, hold's and PG's capacitors in a row above C_ff and Cc, a short NMOS row of the
# amplifier's feed-forward and slew devices, the NMOS row inside a substrate-tie ring, a channel of
# Metal4 tracks, and the PMOS row inside an NWell tie ring. A second island above holds hold, the
# reference filter's switches and tracking, and power-good.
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
# With alone set, a vertical keeps clear of its own net too, because two verticals of one net that
# nearly touch leave a notch.
set verticals {}
proc claim {layer x y1 y2 net {width 0} {alone 0}} {
    global verticals
    if {$width == 0} { set width [expr {$layer eq "metal3" ? 0.4 : 0.8}] }
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach v $verticals {
        lassign $v vlayer vx vlo vhi vnet vwidth
        if {$vlayer ne $layer || ($vnet eq $net && !$alone)} continue
        set clearance [expr {($width + $vwidth) / 2.0 + 0.3}]
        if {abs($vx - $x) < $clearance && $lo < $vhi + 0.6 && $vlo < $hi + 0.6} {
            error "$layer vertical of $net at x=$x collides with $vnet at x=$vx"
        }
    }
    lappend verticals [list $layer $x $lo $hi $net $width]
}

# the first x from x0 rightwards at which a vertical of net fits between y1 and y2
proc free_x {layer x0 y1 y2 net width {alone 0}} {
    for {set x $x0} {1} {set x [expr {$x + 0.2}]} {
        if {![catch {claim $layer $x $y1 $y2 $net $width $alone}]} {
            global verticals
            set verticals [lrange $verticals 0 end-1]
            return $x
        }
    }
}

# channel tracks, bottom to top
# Nets listed together share a track, where their spans lie apart.
# The feed-forward's weak-inversion nodes ff, rep and pull keep off the gate's track, whose coupling
# slowed them on a falling VIN, and sit beside a supply.
set tracks {vss pull {nsd low} nsrc {tail rep_mid} fb vref rf0 nbias start pbias d1 gate hold hold_n
    {keep pg_pull} {high release} pg_off rep ff vin}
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
# The Metal3 pad of its via stack is claimed too, so that the straps between the channels, which
# cross the PMOS row, keep clear of it.
proc drop {net x y {from 2}} {
    global track_y
    set ty $track_y($net)
    claim metal5 $x $y $ty $net
    if {$from <= 3} { claim metal3 $x $y $y $net }
    stack $x $y $from 5
    vbar metal5 $x $y $ty 0.8
    stack $x $ty 4 5
    track_extend $net $x
}

# whether the verticals of net x pairs, moved right by shift, clear every vertical already there
proc verticals_fit {terminals shift y direction} {
    global verticals track_y
    set saved $verticals
    set layer [expr {$direction eq "up" ? "metal3" : "metal5"}]
    set fit [expr {![catch {
        foreach {net x} $terminals { claim $layer [expr {$x + $shift}] $y $track_y($net) $net }
    }]}]
    set verticals $saved
    return $fit
}

# MOS wiring: drains on a Metal2 bar above the middle, sources below, each with a stub
# past the device edge where the vertical leaves, so that no vertical crosses the gate pads.
proc mos {name generator x y w l nf drain gate source direction {slide 0}} {
    # Fingers under 2 um leave no room for two bars between the gate bars, so such a device has no
    # top gate bar and its drain bar runs over the fingers' top ends.
    set narrow [expr {$w < 2 && $nf > 1}]
    set bbox [place $name $generator $x $y w $w l $l nf $nf conn_gates 1 topc [expr {!$narrow}] \
        viasrc 0 viadrn 0 viagate 0]
    lassign $bbox x1 y1 x2 y2
    set ymid [expr {($y1 + $y2) / 2.0}]
    set labels [expr {$nf == 1 ? {D S} : {D0 S1}}]
    lassign [pin $name [lindex $labels 0]] xd yd
    lassign [pin $name [lindex $labels 1]] xs ys
    set pitch [expr {$xs - $xd}]
    lassign [pin $name G] xg yg

    if {$slide} {
        set terminals [list $drain [expr {$xd - 0.75}] $source [expr {$xd + $nf * $pitch + 0.75}] $gate $xg]
        set shift 0.0
        while {![verticals_fit $terminals $shift $ymid $direction]} { set shift [expr {$shift + 0.2}] }
        select cell $name
        move e $shift
        set bbox [box values]
        lassign $bbox x1 y1 x2 y2
        set xd [expr {$xd + $shift}]
        set xg [expr {$xg + $shift}]
    }

    # Narrow fingers keep their two bars 1 um apart, clear of the gate bars above and below.
    set dy [expr {$nf == 1 ? 0.0 : min(($y2 - $y1) / 5.0, max(0.5, $w / 4.0))}]
    set ydrain [expr {$ymid + $dy}]
    set ysource [expr {$ymid - $dy}]
    if {$narrow} {
        set ysource [expr {$yg + 0.5}]
        set ydrain [expr {$ysource + 0.65}]
    }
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
# A cmim unit stops at 30 um in the generator, so the large capacitors are arrays. The bottom
# plates of an array are joined by one Metal5 sheet. The top plates end in 1.64 um tabs, which
# rise into a TopMetal1 strap held 1.7 um above the plates, because TopMetal1 needs 1.64 um of
# space.
proc cap_array {name x y w nx ny} {
    place $name cap_cmim 0 0 w $w l $w nx $nx ny $ny
    move to $x $y
    select cell $name
    lassign [box values] x1 y1 x2 y2
    rect metal5 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    set pitch [expr {$w + 1.8}]
    set first [expr {$x1 + 0.6 + $w / 2.0}]
    # An array's generator draws a tab above each top plate, a single unit none, so the tab of a
    # single unit reaches down onto its plate.
    # A unit's plate also ends 0.3 um higher in its box, so its strap sits 0.3 um higher too.
    set single [expr {$nx * $ny == 1}]
    set tab_bottom [expr {$single ? $y2 - 1.3 : $y2 - 0.5}]
    set strap [expr {$single ? $y2 + 1.9 : $y2 + 1.6}]
    for {set i 0} {$i < $nx} {incr i} {
        vbar metal6 [expr {$first + $i * $pitch}] $tab_bottom [expr {$strap - 0.6}] 1.64
    }
    hbar metal6 $strap [expr {$x1 + 0.8}] [expr {$x2 - 0.8}] 2.0
    return [list $x1 $y1 $x2 $strap]
}

# C_ff units (columns, rows) and R_F segments
set cff_units {1 1}
set rf_segments 16

# C_ff sits beside Cc in Cc's own unit and orientation, because their ratio sets a cancellation.
lassign [cap_array cf 0 0 27.1 3 3] cf_x1 cf_y1 cf_x2 cf_y2
lassign [cap_array cff [expr {$cf_x2 + 6}] 0 23.35 {*}$cff_units] cff_x1 cff_y1 cff_x2 cff_y2
lassign [cap_array cc [expr {$cff_x2 + 4}] 0 23.35 3 3] cc_x1 cc_y1 cc_x2 cc_y2

# hold's and PG's capacitors go in a row above C_ff and Cc, clear of their TopMetal1 straps
# A unit's box is 1.2 um wider than its plate, and its strap ends 2.9 um above the box.
set hold_caps {ch hold vin 25 cn hold_n vss 25 cr release vss 25 cup pg_off vin 12}
set caps_y [expr {max($cff_y2, $cc_y2) + 2.0}]
set caps_top $caps_y
foreach {name top bottom size} $hold_caps {
    set caps_top [expr {max($caps_top, $caps_y + $size + 4.1)}]
}

# resistor column right of Cc: R_F at the bottom, Rz and R_B above it with their tops aligned
# Rz's segments are 44.4 um long, so the other tops sit 48 um above R_F's.
set rf_top 61.5
set res_top [expr {max($rf_top + 48.0, $caps_top + 1.5)}]
proc segment {name w l x top} {
    set height [expr {$l + 0.86}]
    place $name rppd $x [expr {$top - $height}] w $w l $l bar 0 guard 0
    return [list [pin $name R1] [pin $name R2]]
}

# The row of hold's capacitors needs about 154 um above C_ff and Cc, so a small C_ff moves the
# column no further left.
set column_x [expr {max($cc_x2, $cff_x1 + 154.0) + 4.0}]
set x $column_x
foreach name {rzd1 rz1 rz2 rzd2} {
    set ends($name) [segment $name 2 43.5 $x $res_top]
    set x [expr {$x + 3.8}]
}
set x [expr {$x + 1.5}]
foreach name {rbd1 rb1 rb2 rb3 rb4 rbd2} {
    set ends($name) [segment $name 1 18 $x $res_top]
    set x [expr {$x + 2.8}]
}

set x $column_x
for {set i $rf_segments} {$i >= 1} {incr i -1} {
    set ends(rf$i) [segment rf$i 0.5 60 $x $rf_top]
    foreach end $ends(rf$i) {
        lassign $end xh yh
        hbar metal2 $yh [expr {$xh - 0.3}] [expr {$xh + 0.3}] 0.4
    }
    set x [expr {$x + 2.3}]
}
set res_right $x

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
for {set i 1} {$i < $rf_segments} {incr i} {
    jumper rf$i rf[expr {$i + 1}] [expr {$i % 2 ? "bottom" : "top"}]
}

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
hbar metal6 $cc_y2 [expr {$cc_x2 - 1.0}] [expr {$xmid + 1.0}] 2.0

# NMOS row
# The pair is MFB_A MREF_A MREF_B MFB_B (ABBA) beside its tail, with a grounded dummy at each
# end, and the beta multiplier's unit device M1 sits between two pairs of its K = 4 partner
# (M2 B B A B B).
set nmos_y [expr {$res_top + 6.0}]
set nmos_height 10.74
set channel_base [expr {$nmos_y + $nmos_height + 4.0}]
set y $channel_base
foreach slot $tracks {
    set pitch [expr {[lindex $slot 0] in $supplies ? 2.6 : 1.3}]
    foreach net $slot {
        set track_y($net) [expr {$y + ($pitch - 1.0) / 2.0}]
        set track_x($net) {}
    }
    set y [expr {$y + $pitch}]
}
set channel_top [expr {$y - 0.6}]

# a row of MOS devices from x0, returning its right edge and its top
proc mos_row {generator direction y gap devices {x0 3.0} {slide 0}} {
    set x $x0
    set top $y
    foreach {name w l nf drain gate source} $devices {
        lassign [mos $name $generator $x $y $w $l $nf $drain $gate $source $direction $slide] x1 y1 x2 y2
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
# The ring spans the resistor column too, so that R_B's grounded end and the dummies reach it.
set ring_x1 1.2
set ring_x2 [expr {max($nmos_right + 1.8, $res_right)}]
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

# short NMOS row under the first, between hold's capacitors and the ring
# Its risers pass the first row on Metal3, so each device slides right until they clear that row's
# own. The nbias sinks sit side by side, MKEEP_D1 beside MKEEP_GATE (matched sinks on d1 and the
# gate), and each diode beside its copy.
set low_y [expr {$ring_bottom - 1.8 - 4.74}]
lassign [mos_row sg13_hv_nmos up $low_y 2.2 {
    mkeep_diode 1 1   1  keep  keep  vss
    mkeep_d1    1 1   10 d1    keep  vss
    mkeep_gate  1 1   10 gate  keep  vss
    mkeep_tail  1 1   8  tail  keep  vss
    mhigh_diode 1 1   1  high  high  vss
    mhigh_tail  1 1   24 tail  high  vss
    mhigh_ref   4 2   1  high  nbias vss
    mlow_ref    2 2   1  low   nbias vss
    mff_sink    1 2   1  ff    nbias vss
    mrep_sink   1 2   1  rep   nbias vss
    mff_balance 1 2   9  gate  nbias vss
    mpull_diode 2 2   1  pull  pull  vss
    mpull_copy  2 2   9  gate  pull  vss
} 3.0 1] low_right
tie_ring hvpsc hvpsd $ring_x1 [expr {$low_y - 1.8}] [expr {$low_right + 1.8}] $ring_bottom

# PMOS row inside one NWell with its tie ring
# The mirror is MP1_A MP2_A MP2_B MP1_B (ABBA), with a dummy tied to vin at each end.
# MLOW_SENSE and MHIGH_SENSE sit beside it, then MLOW_DIODE beside its copy.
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
    mlow_sense  0.5 4  1  low   d1    vin
    mhigh_sense 0.5 8  1  high  d1    vin
    mlow_diode  1   1  1  low   low   vin
    mlow_copy   1   1  4  keep  low   vin
    mpu_pb  0.5 50 1  pg_off vss  pg_pull
    mpu_pa  0.5 50 1  pg_pull vss vin
}] pmos_right pmos_top

# feed-forward PMOS in a second tier above the long pull-ups, MFF_DIODE beside MFF_COPY
# They slide right until their drops clear the pull-ups' own.
select cell mpu_pb
set x [expr {[lindex [box values] 0] + 2.0}]
mos_row sg13_hv_pmos down [expr {$pmos_y + 4.0}] 3.0 {
    mff_diode 2 2  1  ff      ff      vin
    mff_copy  2 2  9  gate    ff      vin
    mrep_top  1 2  1  rep_mid rep_mid vin
    mrep_bot  2 2  1  rep     rep     rep_mid
    mff_pull  6 2  1  pull    rep     ff
} $x 1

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
    mlevel    1  4   1  trk_floor  pbias      vin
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
set levels2 22
set level_pitch 1.3
set channel2_vin [expr {$channel2_base + 0.8}]
set channel2_first [expr {$channel2_base + 2.6}]
set channel2_vss [expr {$channel2_first + $levels2 * $level_pitch + 0.8}]
set nmos2_y [expr {$channel2_vss + 4.6}]

lassign [mos_row sg13_hv_nmos down2 $nmos2_y 3.0 {
    mshunt    1  0.6  1  vref       hold       vss
    mtail_t   5  2    2  trk_tail_low nbias    vss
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
    mlost     2  0.5  1  pg         absent     vss
    menable   2  1    1  trk_tail   trk_floor  trk_tail_low
    mfloor    0.5 2   1  trk_floor  gate       vss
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
lassign [head rf$rf_segments top] xt yt
drop vref $xt $yt

# C_f: top plate on vref, bottom plate on vss
# A via onto a strap sits on its upper edge, because its pad would come within 1.64 um of the
# plates.
set y [expr {$cf_y2 + 1.0}]
set x [free_x metal5 [expr {$cf_x2 - 3.0}] $y $track_y(vref) vref 0.8]
stack $x $y 5 6
drop vref $x $y 5
set y [expr {$cf_y2 - 3.0}]
drop vss [free_x metal5 [expr {$cf_x2 / 2.0}] $y $track_y(vss) vss 0.8] $y 5

# C_ff: bottom plate on vss, top plate on ff, both at its left edge
set y [expr {$cff_y2 - 3.0}]
set x [free_x metal5 [expr {$cff_x1 + 1.5}] $y $track_y(vss) vss 0.8 1]
drop vss $x $y 5
set y [expr {$cff_y2 + 1.0}]
set x [free_x metal5 [expr {$x + 2.5}] $y $track_y(ff) ff 0.8 1]
stack $x $y 5 6
drop ff $x $y 5
set caps_x [expr {max($cff_x1 + 8.0, $x + 4.0)}]

# hold's and PG's capacitors, each with its two plates on Metal5 verticals right of it
# VOUT rises from Cc's bottom plate through the first gap in this row above Cc, so that the MOS
# rows stay free to the right for later devices.
set yvout [expr {($cc_y1 + $cc_y2) / 2.0}]
set vout_x 0
set x $caps_x
foreach {name top bottom size} $hold_caps {
    lassign [cap_array $name $x $caps_y $size 1 1] x1 y1 x2 y2
    set xtop [free_x metal5 [expr {$x2 + 2.5}] $y2 $track_y($top) $top 0.8 1]
    hbar metal6 $y2 [expr {$x2 - 1.0}] [expr {$xtop + 1.5}] 2.0
    stack $xtop $y2 5 6
    drop $top $xtop $y2 5
    set yplate [expr {($y1 + $y2) / 2.0 - 3.0}]
    set xbottom [free_x metal5 [expr {$xtop + 2.0}] $yplate $track_y($bottom) $bottom 0.8 1]
    hbar metal5 $yplate [expr {$x2 - 1.0}] $xbottom 0.8
    drop $bottom $xbottom $yplate 5
    set x [expr {$xbottom + 3.0}]
    if {$vout_x == 0 && $x > $cc_x1 + 1.0} {
        set saved $verticals
        foreach item $requests {
            lassign $item kind net xdrop ydrop
            if {$kind eq "down2"} { claim metal5 $xdrop $channel2_base $ydrop $net 0.4 }
        }
        set vout_x [free_x metal5 $x $yvout $nmos2_y vout 0.8]
        set verticals $saved
        claim metal5 $vout_x $yvout $nmos2_y vout
        set x [expr {$vout_x + 2.5}]
    }
}
if {$vout_x > $cc_x2 - 1.0} { error "VOUT misses Cc at x=$vout_x" }
if {$x > $column_x} { error "hold's capacitors run into the resistor column at x=$x" }

# first channel: straps and tracks, with the ports at the left edge
foreach net $strap_nets { track_extend $net $strap_at($net) }
foreach slot $tracks {
    set spans {}
    foreach net $slot {
        if {[llength $track_x($net)] == 0} continue
        set xs [lsort -real $track_x($net)]
        set left [expr {[lindex $xs 0] - 0.4}]
        set right [expr {[lindex $xs end] + 0.4}]
        if {$net in {vss vin fb gate}} { set left 0 }
        set width [expr {$net in $supplies ? 2.0 : 0.5}]
        hbar metal4 $track_y($net) $left $right $width
        lappend spans $left $right
    }
    if {[llength $spans] == 4} {
        lassign $spans left1 right1 left2 right2
        if {$right1 + 1.0 > $left2 && $right2 + 1.0 > $left1} { error "tracks of $slot overlap" }
    }
}

# second channel: spans of every net, with the straps, the VOUT strap and the ports at the left edge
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
