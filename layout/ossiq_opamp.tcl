drc off
units internal
snap internal

# cell, zero-resistor unit width and miller unit side of each compensation
set variants {
    {ossiq_opamp 1.45 7.7}
    {ossiq_opamp_bq 1.2 9.5}
}

set track_width 0.4
set track_pitch 0.8
set trunk_width 0.4
set half_width 23.0

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# extents of one paint type in a generated cell, in um
proc extent {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

proc transistor {kind w l fingers} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf $fingers \
        guard 0 topc 1 botc 0]
}

# strip pitch of a gate length, from the generator's drawing
proc pitch {kind w l} {
    global top
    set cell [transistor $kind $w $l 1]
    lassign [extent $cell [expr {$kind eq "nfet" ? "ndc" : "pdc"}]] x1 y1 x2 y2
    load $top
    return [expr {$x2 - $x1 - 0.17}]
}

# horizontal metal 2 track, recorded for the trunks
proc track {net y x1 x2} {
    global track_width tracks
    set half [expr {$track_width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    dict lappend tracks $net [list $y $x1 $x2]
}

# vertical metal 3 trunk with a via 2 on every track of its net that it crosses
proc trunk {net x y1 y2} {
    global trunk_width tracks
    set half [expr {$trunk_width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach entry [dict get $tracks $net] {
        lassign $entry y tx1 tx2
        if {$y > $y1 && $y < $y2 && $x > $tx1 + 0.2 && $x < $tx2 - 0.2} {
            square via2 $x $y 0.32
        }
    }
}

# substrate or well tap strip with metal 1 along it, y is its centre
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.09}] [expr {$y - 0.145}] [expr {$x2 - 0.09}] [expr {$y + 0.145}]
}

proc vertical_tap {kind x y1 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.09}] [expr {$x + 0.145}] [expr {$y2 - 0.09}]
}

# one generated device: its strips and gates are given nets, its first strip lies at x and its
# diffusion's lower edge at y; strip stubs drop to the tracks below and gate stubs rise to those above
proc device {kind w l strips gates x y strip_y gate_y} {
    global top reach
    set fingers [llength $gates]
    set cell [transistor $kind $w $l $fingers]
    set contact [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell pc] px1 py1 px2 py2
    set step [expr {($cx2 - $cx1 - 0.17) / $fingers}]
    load $top
    set dx [expr {$x - ($cx1 + 0.085)}]
    set dy [expr {$y - ($cy1 - 0.06)}]
    box values [internal $dx] [internal $dy] [internal $dx] [internal $dy]
    getcell $cell child 0 0
    set bottom [expr {$y + 0.06}]
    set pad [expr {$dy + ($py1 + $py2) / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$x + $i * $step}]
        set ty [dict get $strip_y [lindex $strips $i]]
        rect metal1 [expr {$sx - 0.13}] [expr {$ty - 0.19}] [expr {$sx + 0.13}] $bottom
        square via1 $sx $ty 0.26
        dict lappend reach [lindex $strips $i] $sx
    }
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x + ($i + 0.5) * $step}]
        set ty [dict get $gate_y [lindex $gates $i]]
        rect metal1 [expr {$gx - 0.13}] $pad [expr {$gx + 0.13}] [expr {$ty + 0.19}]
        square via1 $gx $ty 0.26
        dict lappend reach [lindex $gates $i] $gx
    }
}

# a band's track runs from its net's trunk over its own stubs only, to keep the wiring load low;
# the supplies have several trunks and run the whole width
proc band_track {net y} {
    global half_width reach
    if {$net in {vss vdd}} {
        track $net $y [expr {-$half_width}] $half_width
        return
    }
    set side [expr {[lsearch $::left_trunks $net] >= 0 ? -1 : 1}]
    set xs [concat [dict get $reach $net] [trunk_x $net $side]]
    track $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
}

# a band of devices on one diffusion edge with its tap strip below, strip tracks, devices and
# gate tracks; each device is {kind w l strips gates}, placed left to right about x = 0 with gap
# between them. Returns the band's top.
proc band {tap_kind y strip_order gate_order devices {gap 0.9}} {
    global track_pitch half_width reach
    set tap_y [expr {$y + 0.25}]
    tap $tap_kind [expr {-$half_width}] $half_width $tap_y
    track [expr {$tap_kind eq "p" ? "vss" : "vdd"}] $tap_y [expr {-$half_width}] $half_width
    for {set x [expr {-$half_width + 1.0}]} {$x < $half_width} {set x [expr {$x + 4.0}]} {
        square via1 $x $tap_y 0.26
    }

    set strip_y [dict create]
    set k 0
    foreach net [lreverse $strip_order] {
        dict set strip_y $net [expr {$y + 1.1 + $k * $track_pitch}]
        incr k
    }
    set diffusion [expr {$y + 1.1 + $k * $track_pitch + 0.3}]

    # widths first, so the row can be centred
    set widths {}
    set height 0
    foreach entry $devices {
        lassign $entry kind w l strips gates
        lappend widths [expr {[llength $gates] * [pitch $kind $w $l]}]
        set height [expr {max($height, $w)}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $devices] - 1)}]
    set gate_base [expr {$diffusion + $height + 1.1}]
    set gate_y [dict create]
    set k 0
    foreach net $gate_order {
        dict set gate_y $net [expr {$gate_base + $k * $track_pitch}]
        incr k
    }

    set reach [dict create]
    set x [expr {-$total / 2.0}]
    foreach entry $devices width $widths {
        lassign $entry kind w l strips gates
        device $kind $w $l $strips $gates $x $diffusion $strip_y $gate_y
        set x [expr {$x + $width + $gap}]
    }
    foreach net_y [list $strip_y $gate_y] {
        dict for {net ty} $net_y {
            band_track $net $ty
        }
    }
    return [expr {$gate_base + ($k - 1) * $track_pitch + 0.5}]
}

# unit rows: two-finger units that share their drain strip, sources between them
proc units {source drains} {
    set strips [list $source]
    foreach drain $drains {
        lappend strips $drain $source
    }
    return $strips
}

proc unit_gates {gates} {
    set result {}
    foreach gate $gates {
        lappend result $gate $gate
    }
    return $result
}

proc repeat {count items} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$items
    }
    return $result
}

proc mirror {strips} {
    return [lreverse $strips]
}

# trunk slots from the axis outwards; the n side mirrors the p side
set left_trunks {inp tail ibg cmfb zg gate0 gate1 codeb0 codeb1 vss firstn outp toppf topp1 topp2 topp4 topp8 vdd vss}
set right_trunks {inn cm ibc detect vdd gate2 gate3 codeb2 codeb3 vss firstp outn topnf topn1 topn2 topn4 topn8 vdd vss pd}
set trunk_pitch 1.0

proc trunk_x {net side} {
    global left_trunks right_trunks trunk_pitch
    set names [expr {$side < 0 ? $left_trunks : $right_trunks}]
    set slot [lsearch $names $net]
    if {$slot < 0} {
        error "no trunk for $net"
    }
    return [expr {$side * ($slot + 0.5) * $trunk_pitch}]
}

proc nmos_bands {y} {

    # output sinks, p and n units alternating, ibc's diode in the middle row
    set dummy {nfet 1 0.5 {vss vss} {vss}}
    set strips {vss outp outn ibc}
    set gates {ibc vss}
    set pn [repeat 7 {outp outn}]
    set np [repeat 7 {outn outp}]
    set y [band p $y $strips $gates [list $dummy \
        [list nfet 1 0.5 [units vss $pn] [repeat 28 ibc]] $dummy]]
    set y [band p $y $strips $gates [list $dummy \
        [list nfet 1 0.5 [units vss [lrange $pn 0 6]] [repeat 14 ibc]] \
        {nfet 1 0.5 {vss ibc} {ibc}} \
        [list nfet 1 0.5 [units vss [lrange $np 0 6]] [repeat 14 ibc]] $dummy]]
    set y [band p $y $strips $gates [list $dummy \
        [list nfet 1 0.5 [units vss $np] [repeat 28 ibc]] $dummy]]

    # tail, with ibg's diode in the middle row
    set dummy {nfet 2 1 {vss vss} {vss}}
    set strips {vss tail ibg}
    set gates {ibg vss}
    set half [list nfet 2 1 [units vss [repeat 6 tail]] [repeat 12 ibg]]
    set whole [list nfet 2 1 [units vss [repeat 12 tail]] [repeat 24 ibg]]
    set y [band p $y $strips $gates [list $dummy $whole $dummy]]
    set y [band p $y $strips $gates [list $dummy $half {nfet 2 1 {vss ibg} {ibg}} $half $dummy]]
    set y [band p $y $strips $gates [list $dummy $whole $dummy]]

    # input pair, common centroid over four rows
    set dummy {nfet 8 1 {vss vss} {vss}}
    set strips {tail firstn firstp vss}
    set gates {inp inn vss}
    set abba [repeat 3 {firstn firstp firstp firstn}]
    set baab [repeat 3 {firstp firstn firstn firstp}]
    foreach order [list $abba $baab $baab $abba] {
        set inputs [lmap drain $order {expr {$drain eq "firstn" ? "inp" : "inn"}}]
        set y [band p $y $strips $gates [list $dummy \
            [list nfet 8 1 [units tail $order] [unit_gates $inputs]] $dummy]]
    }

    # start-up clamps, detector, its power-down hold and zero-resistor gate pull-downs
    set strips {vss firstn firstp detect gate0 gate1 gate2 gate3}
    set gates {detect cm pd codeb0 codeb1 codeb2 codeb3}
    set y [band p $y $strips $gates [list \
        {nfet 4 0.5 {firstn vss} {detect}} \
        {nfet 0.42 0.15 {gate0 vss} {codeb0}} \
        {nfet 0.42 0.15 {gate1 vss} {codeb1}} \
        {nfet 1 1 {detect vss} {cm}} \
        {nfet 0.42 0.15 {vss detect} {pd}} \
        {nfet 0.42 0.15 {vss gate2} {codeb2}} \
        {nfet 0.42 0.15 {vss gate3} {codeb3}} \
        {nfet 4 0.5 {vss firstp} {detect}}]]

    return $y
}

proc zero_bands {y zwidth} {
    # off-group holds
    set y [band p $y {vss topp1 topp2 topn1 topn2} {codeb0 codeb1} [list \
        {nfet 0.42 8 {topp1 vss} {codeb0}} {nfet 0.42 8 {topp2 vss} {codeb1}} \
        {nfet 0.42 8 {vss topn2} {codeb1}} {nfet 0.42 8 {vss topn1} {codeb0}}]]
    set y [band p $y {vss topp4 topp8 topn4 topn8} {codeb2 codeb3} [list \
        {nfet 0.42 8 {topp4 vss} {codeb2}} {nfet 0.42 8 {topp8 vss} {codeb3}} \
        {nfet 0.42 8 {vss topn8} {codeb3}} {nfet 0.42 8 {vss topn4} {codeb2}}]]

    # zero resistors
    set y [band p $y {firstn toppf firstp topnf} {zg} [list \
        [list nfet $zwidth 0.5 [units firstn [repeat 8 toppf]] [repeat 16 zg]] \
        [list nfet $zwidth 0.5 [units firstp [repeat 8 topnf]] [repeat 16 zg]]]]
    set pside [units firstn {topp8 topp8 topp8 topp8 topp4 topp4 topp2}]
    lappend pside topp1
    set nside [units firstp {topn8 topn8 topn8 topn8 topn4 topn4 topn2}]
    lappend nside topn1
    set switch_gates [concat [unit_gates {gate3 gate3 gate3 gate3 gate2 gate2 gate1}] gate0]
    set y [band p $y {firstn topp8 topp4 topp2 topp1 firstp topn8 topn4 topn2 topn1} \
        {gate0 gate1 gate2 gate3} [list \
        [list nfet [expr {$zwidth / 2.0}] 0.5 $pside $switch_gates] \
        [list nfet [expr {$zwidth / 2.0}] 0.5 [mirror $nside] [mirror $switch_gates]]]]
    return $y
}

proc assist_bands {y} {
    # zero-resistor assist, one device per capacitor unit
    set assist {}
    foreach side {p n} first {firstn firstp} {
        set devices {}
        for {set i 0} {$i < 16} {incr i} {
            lappend devices [list pfet 0.42 0.25 [list $first top${side}f] {vss}]
        }
        lappend assist $devices
    }
    lassign $assist left right
    set right [lmap entry [lreverse $right] {
        lassign $entry kind w l strips gates
        list $kind $w $l [mirror $strips] $gates
    }]
    set y [band n $y {firstn toppf firstp topnf} {vss} [concat $left $right] 0.6]

    set left {}
    set right {}
    foreach group {8 4 2 1} bit {3 2 1 0} {
        for {set i 0} {$i < $group} {incr i} {
            lappend left [list pfet 0.42 0.25 [list firstn topp$group] [list codeb$bit]]
            set right [linsert $right 0 [list pfet 0.42 0.25 [list topn$group firstp] [list codeb$bit]]]
        }
    }
    set y [band n $y {firstn topp8 topp4 topp2 topp1 firstp topn8 topn4 topn2 topn1} \
        {codeb0 codeb1 codeb2 codeb3} [concat $left $right] 0.6]

    return $y
}

proc pmos_bands {y} {
    # first-stage loads, p and n units alternating
    set dummy {pfet 1.4 0.35 {vdd vdd} {vdd}}
    set y [band n $y {vdd firstn firstp} {cmfb vdd} [list $dummy \
        [list pfet 1.4 0.35 [units vdd [repeat 9 {firstn firstp}]] [repeat 36 cmfb]] $dummy]]

    # output drivers at the sides, zero-resistor gate pull-ups and the detector load between
    set left {}
    set right {}
    for {set i 0} {$i < 10} {incr i} {
        lappend left {pfet 6 0.25 {vdd outp} {firstn}}
        lappend right {pfet 6 0.25 {outn vdd} {firstp}}
    }
    set middle [list \
        {pfet 0.84 0.15 {gate0 zg} {codeb0}} {pfet 0.84 0.15 {gate1 zg} {codeb1}} \
        {pfet 0.42 8 {detect vdd} {pd}} \
        {pfet 0.84 0.15 {zg gate2} {codeb2}} {pfet 0.84 0.15 {zg gate3} {codeb3}}]
    set y [band n $y {vdd outp outn zg gate0 gate1 gate2 gate3 detect} \
        {firstn firstp codeb0 codeb1 codeb2 codeb3 pd} [concat $left $middle $right]]
    return $y
}


# miller bank of one side in two columns: the fixed group beside the core, then the switched
# groups from g8 at the foot to g1, and a dummy with both plates on the output. Units face their
# straps outwards, so the plate side of the outer column keeps the lines of g4, g2 and g1.
proc bank {side cunit out tops} {
    global half_width track_pitch
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cunit l $cunit]
    lassign [extent $unit metal3] mx1 my1 mx2 my2
    lassign [extent $unit capm] cx1 cy1 cx2 cy2
    load [top_cell]
    set width [expr {$mx2 - $mx1}]
    set height [expr {$mx2 - $mx1 > 0 ? $my2 - $my1 : 0}]
    set plate_offset [expr {($cx1 + $cx2) / 2.0 - $mx1}]
    set plate_half [expr {($cx2 - $cx1) / 2.0 - 0.195}]
    set strap_offset [expr {$mx2 - 0.26 - $mx1}]
    set row_pitch [expr {$height + 1.4}]
    set foot 2.0
    set lines_gap 4.5
    set inner [expr {$half_width + 2.5}]

    # column left edges, and the local offsets mirrored on the left side
    if {$side > 0} {
        set columns [list $inner [expr {$inner + $width + $lines_gap}]]
    } else {
        set columns [list [expr {-$inner - $width}] [expr {-$inner - 2 * $width - $lines_gap}]]
        set plate_offset [expr {$width - $plate_offset}]
        set strap_offset [expr {$width - $strap_offset}]
    }

    lassign $tops fixed g1 g2 g4 g8
    set groups [list [lrepeat 16 $fixed] \
        [concat [lrepeat 8 $g8] [lrepeat 4 $g4] [lrepeat 2 $g2] [list $g1 dummy]]]
    set drops {}
    foreach left $columns nets $groups {
        for {set row 0} {$row < 16} {incr row} {
            set y [expr {$foot + $row * $row_pitch}]
            box values [internal $left] [internal $y] [internal $left] [internal $y]
            if {$side < 0} {
                getcell $unit h
            } else {
                getcell $unit
            }
            move e [expr {[internal $left] - [lindex [box values] 0]}]
            move n [expr {[internal $y] - [lindex [box values] 1]}]
        }
        set plate_x [expr {$left + $plate_offset}]
        set strap_x [expr {$left + $strap_offset}]
        set centre_top [expr {$foot + 15 * $row_pitch + $height / 2.0}]
        rect metal4 [expr {$strap_x - 0.24}] -0.6 [expr {$strap_x + 0.24}] $centre_top
        lappend drops [list $out $strap_x]

        # each group's plates joined on a bar over their centres
        set row 0
        set line 0
        while {$row < 16} {
            set net [lindex $nets $row]
            set last $row
            while {$last < 15 && [lindex $nets [expr {$last + 1}]] eq $net} {
                incr last
            }
            set y1 [expr {$foot + $row * $row_pitch + $height / 2.0}]
            set y2 [expr {$foot + $last * $row_pitch + $height / 2.0}]
            if {$net eq "dummy"} {
                rect metal4 $plate_x [expr {$y1 - 0.5}] $strap_x [expr {$y1 + 0.5}]
            } elseif {$row == 0} {
                rect metal4 [expr {$plate_x - 0.5}] -0.6 [expr {$plate_x + 0.5}] $y2
                lappend drops [list $net $plate_x]
            } else {
                # line in the gap on the plate side, nearest for the lowest group
                incr line
                set line_x [expr {$plate_x - $side * ($plate_half + 0.3 + $line * 1.0)}]
                rect metal4 [expr {$plate_x - 0.5}] $y1 [expr {$plate_x + 0.5}] $y2
                rect metal4 $plate_x [expr {$y1 - 0.25}] $line_x [expr {$y1 + 0.25}]
                rect metal4 [expr {$line_x - 0.25}] -0.6 [expr {$line_x + 0.25}] [expr {$y1 + 0.25}]
                lappend drops [list $net $line_x]
            }
            set row [expr {$last + 1}]
        }
    }

    # drops to the channel under the core
    set order [list $out $fixed $g8 $g4 $g2 $g1]
    foreach drop $drops {
        lassign $drop net x
        set k [lsearch $order $net]
        set y [expr {-1.2 - $k * $track_pitch}]
        square via3 $x -0.4 0.32
        rect metal3 [expr {$x - 0.2}] -0.18 [expr {$x + 0.2}] [expr {$y - 0.2}]
        square via2 $x $y 0.32
    }
    foreach net $order {
        set xs [lmap drop $drops {expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [trunk_x $net $side]}}]
        lappend xs [trunk_x $net $side]
        set y [expr {-1.2 - [lsearch $order $net] * $track_pitch}]
        track $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    }
}

proc top_cell {} {
    global top
    return $top
}

# n well with its tap ring over bands from bottom to top
proc well {bottom top} {
    global half_width
    tap n [expr {-$half_width}] $half_width [expr {$top + 0.25}]
    track vdd [expr {$top + 0.25}] [expr {-$half_width}] $half_width
    foreach x [list [expr {-$half_width - 0.25}] [expr {$half_width + 0.25}]] {
        vertical_tap n $x $bottom [expr {$top + 0.5}]
    }
    rect nwell [expr {-$half_width - 1.0}] [expr {$bottom - 0.5}] \
        [expr {$half_width + 1.0}] [expr {$top + 1.0}]
}

proc draw {name zwidth cunit} {
    global top tracks half_width left_trunks right_trunks trunk_pitch
    set top $name
    set tracks [dict create]
    load $name

    bank -1 $cunit outp {toppf topp1 topp2 topp4 topp8}
    bank 1 $cunit outn {topnf topn1 topn2 topn4 topn8}

    # zero-resistor assists in a well of their own at the foot, beside the banks
    set assist_top [assist_bands 0.0]
    well 0.0 $assist_top

    set nmos_bottom [expr {$assist_top + 2.0}]
    set nmos_top [nmos_bands [zero_bands $nmos_bottom $zwidth]]
    tap p [expr {-$half_width}] $half_width [expr {$nmos_top + 0.25}]
    track vss [expr {$nmos_top + 0.25}] [expr {-$half_width}] $half_width
    foreach x [list [expr {-$half_width - 0.25}] [expr {$half_width + 0.25}]] {
        vertical_tap p $x $nmos_bottom [expr {$nmos_top + 0.5}]
    }

    set pmos_bottom [expr {$nmos_top + 2.0}]
    set pmos_top [pmos_bands $pmos_bottom]
    well $pmos_bottom $pmos_top

    # trunks over the height of their tracks, ports up to the top edge
    set ports {inp inn outp outn cmfb cm zg ibg ibc codeb0 codeb1 codeb2 codeb3 pd vdd vss}
    foreach side {-1 1} names [list $left_trunks $right_trunks] {
        set slot 0
        foreach net $names {
            set x [expr {$side * ($slot + 0.5) * $trunk_pitch}]
            incr slot
            set ys [lmap entry [dict get $tracks $net] {lindex $entry 0}]
            set upper [expr {[lsearch $ports $net] >= 0 ? $pmos_top + 1.5 \
                : [tcl::mathfunc::max {*}$ys] + 0.5}]
            set lower [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
            trunk $net $x $lower $upper
            if {[lsearch $ports $net] >= 0} {
                puts [format "%s pin trunk %s %.1f um" [string map {_drawn ""} $name] $net [expr {$upper - $lower}]]
            }
        }
    }

    # ports on the trunks' upper ends
    foreach net $ports {
        set side [expr {[lsearch $left_trunks $net] >= 0 ? -1 : 1}]
        set x [trunk_x $net $side]
        box values [internal [expr {$x - 0.2}]] [internal [expr {$pmos_top + 1.0}]] \
            [internal [expr {$x + 0.2}]] [internal [expr {$pmos_top + 1.5}]]
        label $net FreeSans 0.2 0 0 0 c metal3
        port make
    }

    # the true code lines pass through the cell unused, so their pins are bare pads
    set x [expr {-$half_width + 0.5}]
    foreach net {code0 code1 code2 code3} {
        box values [internal [expr {$x - 0.2}]] [internal [expr {$pmos_top + 0.7}]] \
            [internal [expr {$x + 0.2}]] [internal [expr {$pmos_top + 1.5}]]
        paint metal3
        label $net FreeSans 0.2 0 0 0 c metal3
        port make
        set x [expr {$x + 1.0}]
    }
    return [list $nmos_top $pmos_top]
}

# the generated devices are flattened, because their gate pads alone are under metal 1's
# minimum area until the stubs above join them
foreach variant $variants {
    lassign $variant name zwidth cunit
    puts "drawn [draw ${name}_drawn $zwidth $cunit]"
    flatten $name
    load $name
    gds write build/gds/$name.gds
}
