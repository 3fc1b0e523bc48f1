drc off
units internal
snap internal

set sites_file build/layout/ossiq_caparray.sites
set gds_file build/gds/ossiq_caparray.gds
set banks {i1p i1n q1p q1n i2p i2n q2p q2n}
set pairs {{i1p i1n} {q1p q1n} {i2p i2n} {q2p q2n}}
set grid 18

# unit offsets from the lower-left corner of the generated cell, in um
set unit_width 20.18
set unit_height 18.72
set plate_x1 0.395
set plate_x2 18.325
set plate_y1 0.395
set plate_y2 18.325
set plate_stub_x 9.36
set strip_x1 19.68
set strip_x2 20.16
set strip_y2 18.66

# pitch, tracks and trunks
set pitch_x 21.5
# the two tracks of a pair run side by side through every channel, so a 2 um pitch keeps
# their coupling to about 0.36 pF
set track_pitch 2.0
set track_width 0.5
set track_gap 1.4
set channel_tracks 19
set pitch_y [expr {$unit_height + 2 * $track_gap + $channel_tracks * $track_pitch}]
set trunk_gap 2.0
set via_size 0.32

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {x y} {
    global via_size
    set half [expr {$via_size / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# site table: the kit's first MIM terminal, the group net, is the top plate; the track lines
# give each channel block's bank order from the top
set sites [dict create]
set orders [dict create]
set handle [open $sites_file]
foreach line [split [read $handle] "\n"] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[lindex $line 0] eq "track"} {
        dict set orders [lindex $line 1],[lindex $line 2] [lrange $line 3 end]
        continue
    }
    lassign $line row col bottom top
    dict set sites $row,$col [list $bottom $top]
}
close $handle
if {[dict size $sites] != $grid * $grid || [dict size $orders] != 3 * ($grid - 2)} {
    error "site table has [dict size $sites] sites and [dict size $orders] track orders"
}

# unit from the kit's generator; the offsets above follow its drawing, so its size is checked
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 18.315 l 18.315]
load $unit
select top cell
lassign [box values] x1 y1 x2 y2
if {$x2 - $x1 != [internal $unit_width] || $y2 - $y1 != [internal $unit_height]} {
    error "generated unit is [expr {$x2 - $x1}] by [expr {$y2 - $y1}] internal units"
}
load ossiq_caparray

proc site_x {col} {
    global pitch_x
    return [expr {$col * $pitch_x}]
}

proc site_y {row} {
    global pitch_y grid
    return [expr {($grid - 1 - $row) * $pitch_y}]
}

# odd columns are mirrored, so each unit's strap faces a strap or its plate faces a plate and
# no bottom plate lies beside another bank's top plate
proc mirrored {col} {
    return [expr {$col % 2}]
}

proc unit_x {col offset} {
    global unit_width
    if {[mirrored $col]} {
        set offset [expr {$unit_width - $offset}]
    }
    return [expr {[site_x $col] + $offset}]
}

# channel below a row: shield 0, group tracks 1 to 8, shield 9, bottom-plate tracks 10 to 17,
# shield 18; the outer shields keep the plate edges off the tracks of their own bank
proc track_y {row index} {
    global track_gap track_pitch track_width
    return [expr {[site_y $row] - $track_gap - $track_width / 2.0 - $index * $track_pitch}]
}

proc group_track {row col bank} {
    global orders
    set block [expr {$col <= 8 ? "left" : "right"}]
    return [expr {1 + [lsearch [dict get $orders $row,$block] $bank]}]
}

proc bottom_track {row bank} {
    global orders
    return [expr {10 + [lsearch [dict get $orders $row,bottom] $bank]}]
}

# units
for {set row 0} {$row < $grid} {incr row} {
    for {set col 0} {$col < $grid} {incr col} {
        box values [internal [site_x $col]] [internal [site_y $row]] \
            [internal [site_x $col]] [internal [site_y $row]]
        if {[mirrored $col]} {
            # getcell puts a flipped cell off the box corner, so it is moved onto its site
            getcell $unit h
            move e [expr {[internal [site_x $col]] - [lindex [box values] 0]}]
        } else {
            getcell $unit
        }
    }
}

proc bar_y {index} {
    global trunk_gap track_pitch track_width
    return [expr {-$trunk_gap - $track_width / 2.0 - $index * $track_pitch}]
}

# trunk order from the array outwards: on the left the bottom-plate pairs, then on both sides
# the group nets of each integrator, p from f to g8 and n back; a vss trunk closes every
# integrator, so every trunk of one kind has the same neighbours and no two integrators meet
set left_trunks {vss}
foreach pair $pairs {
    lappend left_trunks a_[lindex $pair 0] a_[lindex $pair 1] vss
}
set bottom_trunks [llength $left_trunks]
set right_trunks {vss}
foreach pair $pairs {
    lassign $pair p n
    lappend right_trunks f_$p g1_$p g2_$p g4_$p g8_$p g8_$n g4_$n g2_$n g1_$n f_$n vss
}
set left_trunks [concat $left_trunks [lrange $right_trunks 1 end]]

set trunk_top [expr {[site_y 0] - $track_gap}]
set trunk_bottom [expr {[bar_y [expr {[llength $right_trunks] - 1}]] - $track_width / 2.0 - $track_gap}]
set array_x2 [expr {[site_x [expr {$grid - 1}]] + $unit_width}]
set middle_x [expr {([site_x 8] + $unit_width + [site_x 9]) / 2.0}]

proc trunk_x {side index} {
    global trunk_gap track_pitch track_width array_x2
    set offset [expr {$trunk_gap + $track_width / 2.0 + $index * $track_pitch}]
    return [expr {$side eq "left" ? -$offset : $array_x2 + $offset}]
}

# the bottom-plate trunks stop at the foot of the array, above the bars
proc trunk_low {side index} {
    global bottom_trunks trunk_bottom
    return [expr {$side eq "left" && $index < $bottom_trunks - 1 ? 0.0 : $trunk_bottom}]
}

set left_end [expr {[trunk_x left [expr {[llength $left_trunks] - 1}]] - $track_width / 2.0}]
set right_end [expr {[trunk_x right [expr {[llength $right_trunks] - 1}]] + $track_width / 2.0}]
set bottom_end [expr {[trunk_x left [expr {$bottom_trunks - 2}]] - $track_width / 2.0}]

# a metal 3 wire with a via onto every trunk of its own net that it crosses
proc hwire {net y x1 x2} {
    global track_width left_trunks right_trunks
    set half [expr {$track_width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach side {left right} trunks [list $left_trunks $right_trunks] {
        set index 0
        foreach trunk $trunks {
            set x [trunk_x $side $index]
            if {$trunk eq $net && $x > min($x1, $x2) && $x < max($x1, $x2) && $y > [trunk_low $side $index]} {
                via $x $y
            }
            incr index
        }
    }
}

# dummies: both plates on vss, joined to the next dummy in the row
proc dummy {row col} {
    global sites plate_x1 plate_x2 plate_y1 plate_y2 strip_x1 strip_x2
    set y [site_y $row]
    rect m4 [unit_x $col $plate_x2] [expr {$y + $plate_y1}] [unit_x $col $strip_x1] [expr {$y + $plate_y2}]
    set next [expr {$col + 1}]
    if {[dict exists $sites $row,$next] && [lindex [dict get $sites $row,$next] 1] eq "vss"} {
        set from [expr {max([unit_x $col $plate_x1], [unit_x $col $strip_x2])}]
        set to [expr {min([unit_x $next $plate_x1], [unit_x $next $strip_x2])}]
        rect m4 $from [expr {$y + $plate_y1}] $to [expr {$y + $plate_y2}]
    }
}

dict for {place nets} $sites {
    lassign [split $place ,] row col
    if {[lindex $nets 1] eq "vss"} {
        dummy $row $col
    }
}

# ring columns tie the shields of every channel to vss
foreach col [list 0 [expr {$grid - 1}]] {
    set x [unit_x $col $plate_stub_x]
    for {set row 0} {$row < $grid - 1} {incr row} {
        vwire m4 $x [expr {[site_y [expr {$row + 1}]] + $plate_y2}] [expr {[site_y $row] + $plate_y1}] 2.0
        foreach shield {0 9 18} {
            via $x [track_y $row $shield]
        }
    }
}

# shields
for {set row 0} {$row < $grid - 1} {incr row} {
    foreach shield {0 9 18} {
        hwire vss [track_y $row $shield] $left_end $right_end
    }
}

# unit stubs: top plate down through the group tracks below its row, bottom plate
# up through the bottom-plate tracks above its row; every stub crosses its whole block
dict for {place nets} $sites {
    lassign [split $place ,] row col
    lassign $nets bottom top
    if {$top eq "vss"} continue
    set y [site_y $row]
    set bank [lindex [split $top _] 1]

    set stub_x [unit_x $col $plate_stub_x]
    set stub_end [expr {[track_y $row 8] - $track_width / 2.0}]
    vwire m4 $stub_x $stub_end [expr {$y + $plate_y1 + 0.5}]
    via $stub_x [track_y $row [group_track $row $col $bank]]

    set strip_x [unit_x $col [expr {($strip_x1 + $strip_x2) / 2.0}]]
    set above [expr {$row - 1}]
    set stub_end [expr {[track_y $above 10] + $track_width / 2.0}]
    vwire m4 $strip_x [expr {$y + $strip_y2 - 0.5}] $stub_end [expr {$strip_x2 - $strip_x1}]
    via $strip_x [track_y $above [bottom_track $row $bank]]
}

# group tracks: one per bank in each half row, left halves to the left trunks, right
# halves to the right trunks
for {set row 1} {$row < $grid - 1} {incr row} {
    for {set col 1} {$col < $grid - 1} {incr col} {
        set top [lindex [dict get $sites $row,$col] 1]
        if {$top eq "vss"} continue
        set y [track_y $row [group_track $row $col [lindex [split $top _] 1]]]
        if {$col <= 8} {
            hwire $top $y $left_end [expr {$middle_x - 0.3}]
        } else {
            hwire $top $y [expr {$middle_x + 0.3}] $right_end
        }
    }
}

# bottom-plate tracks: one per bank in each row, full width, to the bottom-plate trunks
for {set row 1} {$row < $grid - 1} {incr row} {
    foreach bank $banks {
        hwire a_$bank [track_y [expr {$row - 1}] [bottom_track $row $bank]] $bottom_end [expr {$array_x2 - 0.5}]
    }
}

# bars join the left and right trunks of every group net below the array, in the right
# side's order
set index 0
foreach net $right_trunks {
    hwire $net [bar_y $index] $left_end $right_end
    incr index
}

# trunks and port labels
proc label_at {name x y} {
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y}]] \
        [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.4}]]
    label $name c m4
}

foreach side {left right} trunks [list $left_trunks $right_trunks] {
    set index 0
    foreach net $trunks {
        set x [trunk_x $side $index]
        set low [trunk_low $side $index]
        vwire m4 $x $low $trunk_top
        if {$side eq "left" && $net ne "vss"} {
            label_at $net $x $low
        }
        incr index
    }
}
label_at vss [trunk_x left [expr {[llength $left_trunks] - 1}]] $trunk_bottom

select top cell
gds write $gds_file
quit -noprompt
