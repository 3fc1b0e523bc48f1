drc off
units internal
snap internal

set sites_file build/layout/ossiq_caparray.sites
set gds_file build/gds/ossiq_caparray.gds
set banks {i1p i1n q1p q1n i2p i2n q2p q2n}
set groups {f g1 g2 g4 g8}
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
# tracks of neighbouring banks run side by side through every channel, so a 2 um pitch keeps
# their coupling to about 0.4 pF a pair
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

proc hwire {layer y x1 x2} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# site table: the kit's first MIM terminal, the group net, is the top plate
set sites [dict create]
set handle [open $sites_file]
foreach line [split [read $handle] "\n"] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lassign $line row col bottom top
    dict set sites $row,$col [list $bottom $top]
}
close $handle
if {[dict size $sites] != $grid * $grid} {
    error "site table has [dict size $sites] sites"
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

# channel below a row: shield 0, group tracks 1 to 8, shield 9, bottom-plate tracks 10 to 17,
# shield 18; the outer shields keep the plate edges off the tracks of their own bank
proc track_y {row index} {
    global track_gap track_pitch track_width
    return [expr {[site_y $row] - $track_gap - $track_width / 2.0 - $index * $track_pitch}]
}

proc group_index {net} {
    global banks groups
    lassign [split $net _] group bank
    return [expr {[lsearch $groups $group] * [llength $banks] + [lsearch $banks $bank]}]
}

proc bank_index {net} {
    global banks
    return [lsearch $banks [lindex [split $net _] end]]
}

# units
for {set row 0} {$row < $grid} {incr row} {
    for {set col 0} {$col < $grid} {incr col} {
        box values [internal [site_x $col]] [internal [site_y $row]] \
            [internal [site_x $col]] [internal [site_y $row]]
        getcell $unit
    }
}

set array_x2 [expr {[site_x [expr {$grid - 1}]] + $unit_width}]
set middle_x [expr {([site_x 8] + $unit_width + [site_x 9]) / 2.0}]
set group_count [expr {[llength $groups] * [llength $banks]}]

proc left_trunk_x {index} {
    global trunk_gap track_pitch track_width
    return [expr {-$trunk_gap - $track_width / 2.0 - $index * $track_pitch}]
}

proc right_trunk_x {index} {
    global trunk_gap track_pitch track_width array_x2
    return [expr {$array_x2 + $trunk_gap + $track_width / 2.0 + $index * $track_pitch}]
}

set shield_trunk $group_count
set left_end [expr {[left_trunk_x [expr {$group_count - 1}]] - $track_width / 2.0}]
set right_end [expr {[right_trunk_x [expr {$group_count - 1}]] + $track_width / 2.0}]
set shield_left [expr {[left_trunk_x $shield_trunk] - $track_width / 2.0}]
set shield_right [expr {[right_trunk_x $shield_trunk] + $track_width / 2.0}]
set bottom_left [expr {[left_trunk_x [expr {$shield_trunk + [llength $banks]}]] - $track_width / 2.0}]

# dummies: both plates on vss, joined to the next dummy in the row
proc dummy {row col} {
    global sites plate_x2 plate_y1 plate_y2 strip_x1 strip_x2 pitch_x plate_x1
    set x [site_x $col]
    set y [site_y $row]
    rect m4 [expr {$x + $plate_x2}] [expr {$y + $plate_y1}] [expr {$x + $strip_x1}] [expr {$y + $plate_y2}]
    if {[dict exists $sites $row,[expr {$col + 1}]] && [lindex [dict get $sites $row,[expr {$col + 1}]] 1] eq "vss"} {
        rect m4 [expr {$x + $strip_x2}] [expr {$y + $plate_y1}] [expr {$x + $pitch_x + $plate_x1}] [expr {$y + $plate_y2}]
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
    set x [expr {[site_x $col] + $plate_stub_x}]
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
        hwire m3 [track_y $row $shield] $shield_left $shield_right
        via [left_trunk_x $shield_trunk] [track_y $row $shield]
        via [right_trunk_x $shield_trunk] [track_y $row $shield]
    }
}

# unit stubs: top plate down through the group tracks below its row, bottom plate
# up through the bottom-plate tracks above its row; every stub crosses its whole block
dict for {place nets} $sites {
    lassign [split $place ,] row col
    lassign $nets bottom top
    if {$top eq "vss"} continue
    set x [site_x $col]
    set y [site_y $row]
    set bank [bank_index $top]

    set stub_x [expr {$x + $plate_stub_x}]
    set stub_end [expr {[track_y $row 8] - $track_width / 2.0}]
    vwire m4 $stub_x $stub_end [expr {$y + $plate_y1 + 0.5}]
    via $stub_x [track_y $row [expr {1 + $bank}]]

    set strip_x [expr {$x + ($strip_x1 + $strip_x2) / 2.0}]
    set above [expr {$row - 1}]
    set stub_end [expr {[track_y $above 10] + $track_width / 2.0}]
    vwire m4 $strip_x [expr {$y + $strip_y2 - 0.5}] $stub_end [expr {$strip_x2 - $strip_x1}]
    via $strip_x [track_y $above [expr {10 + $bank}]]
}

# group tracks: one per bank in each half row, left halves to the left trunks, right
# halves to the right trunks
for {set row 1} {$row < $grid - 1} {incr row} {
    for {set col 1} {$col < $grid - 1} {incr col} {
        set top [lindex [dict get $sites $row,$col] 1]
        if {$top eq "vss"} continue
        set y [track_y $row [expr {1 + [bank_index $top]}]]
        set trunk [group_index $top]
        if {$col <= 8} {
            hwire m3 $y $left_end [expr {$middle_x - 0.3}]
            via [left_trunk_x $trunk] $y
        } else {
            hwire m3 $y [expr {$middle_x + 0.3}] $right_end
            via [right_trunk_x $trunk] $y
        }
    }
}

# bottom-plate tracks: one per bank in each row, full width, to the outer left trunks
for {set row 1} {$row < $grid - 1} {incr row} {
    set above [expr {$row - 1}]
    foreach bank $banks {
        set index [lsearch $banks $bank]
        set y [track_y $above [expr {10 + $index}]]
        hwire m3 $y $bottom_left [expr {$array_x2 - 0.5}]
        via [left_trunk_x [expr {$shield_trunk + 1 + $index}]] $y
    }
}

# bars join the left and right trunk of every group net below the array
set trunk_top [expr {[site_y 0] - $track_gap}]
proc bar_y {index} {
    global trunk_gap track_pitch track_width
    return [expr {-$trunk_gap - $track_width / 2.0 - $index * $track_pitch}]
}
for {set index 0} {$index < $group_count} {incr index} {
    hwire m3 [bar_y $index] $left_end $right_end
    via [left_trunk_x $index] [bar_y $index]
    via [right_trunk_x $index] [bar_y $index]
}
set trunk_bottom [expr {[bar_y [expr {$group_count - 1}]] - $track_width / 2.0 - $track_gap}]

# trunks and port labels
proc label_at {name x y} {
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y}]] \
        [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.4}]]
    label $name c m4
}

for {set index 0} {$index <= $shield_trunk} {incr index} {
    vwire m4 [left_trunk_x $index] $trunk_bottom $trunk_top
    vwire m4 [right_trunk_x $index] $trunk_bottom $trunk_top
}
foreach group $groups {
    foreach bank $banks {
        label_at ${group}_$bank [left_trunk_x [group_index ${group}_$bank]] $trunk_bottom
    }
}
label_at vss [left_trunk_x $shield_trunk] $trunk_bottom
foreach bank $banks {
    set x [left_trunk_x [expr {$shield_trunk + 1 + [lsearch $banks $bank]}]]
    vwire m4 $x $trunk_bottom $trunk_top
    label_at a_$bank $x $trunk_bottom
}

select top cell
gds write $gds_file
quit -noprompt
