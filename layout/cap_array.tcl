# ============================================================================
# cap_array.tcl  --  ladder capacitor array, drawn in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Read from the schematic netlist, so that the drawing follows the schematic.
# A capacitor with no fractional unit gets fraction 0.
proc read_capacitors {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^XC(\w+)_([pn])([uf]) (\S+) (\S+) cap_cmim w=([\d.]+)e-6 l=[\d.]+e-6 m=(\d+)} \
                $line -> name side kind top bottom width count]} {
            continue
        }
        set name [string tolower $name]
        if {![dict exists $found $name]} {
            dict set found $name [dict create units 0 fraction 0]
        }
        dict set found $name top_$side $top
        dict set found $name bottom_$side $bottom
        if {$kind eq "u"} {
            dict set found $name units $count
        } else {
            dict set found $name fraction $width
        }
    }
    set table {}
    dict for {name entry} $found {
        lappend table $name [dict get $entry top_p] [dict get $entry bottom_p] \
            [dict get $entry top_n] [dict get $entry bottom_n] \
            [dict get $entry units] [dict get $entry fraction]
    }
    if {[llength $table] != 140} {
        error "$path: [expr {[llength $table] / 7}] capacitors, 20 expected"
    }
    return $table
}
set capacitors [read_capacitors build/netlist/cap_array.spice]
set unit 12.855

# Row pairs from the centre out. A split pair holds the p net in the upper row
# and the n net in the lower one; a balanced pair holds one net in both rows.
#   style     inner      outer
set plan {
    split     i2_top     v1_top
    split     i4_top     v3_top
    balanced  v3_sump    v5_topp
    balanced  v3_sumn    v5_topn
    balanced  i4_sump    v5_sump
    balanced  i4_sumn    v5_sumn
    balanced  v1_sump    i2_sump
    balanced  v1_sumn    i2_sumn
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

set columns  14
set rows     [expr {2 * [llength $plan] / 3}]
set half     [expr {$rows / 2}]
set pitch_x  15.625
set pitch_y  21.2
set largest  13.275

# Channel above a row, from the row's centre: Metal5 vss strip, the row's
# upper track and the next row's lower track, each 1.64 um of TopMetal1.
set strip_low    7.84
set strip_high  13.36
set track_upper  {8.14 9.78}
set track_lower  {-9.78 -8.14}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc put_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

proc cell_x {column} { return [expr {$column * $::pitch_x}] }
proc cell_y {row}    { return [expr {$row * $::pitch_y}] }

# Track of a row: line L (channel below) or U (channel above)
proc track_span {row line} {
    set y [cell_y $row]
    if {$line eq "U"} {
        lassign $::track_upper low high
    } else {
        lassign $::track_lower low high
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

# ----------------------------------------------------------------------------
# Items of each top-plate net
# ----------------------------------------------------------------------------

foreach {name top_p bottom_p top_n bottom_n units fraction} $capacitors {
    set weight [expr {$units * $unit * $unit + $fraction * $fraction}]
    foreach side {p n} top [list $top_p $top_n] bottom [list $bottom_p $bottom_n] {
        dict set capacitor $name,$side [list $top $bottom]
        dict lappend members $top [list $name $side $units $fraction $weight]
    }
}

# Unit pairs go to mirrored places. The odd unit and the fractional unit are
# singles: a capacitor's own two share a mirrored place, where they partly
# cancel, and lone singles pair up in order of their share of their capacitor.
proc net_items {net} {
    set pairs {}
    set doubles {}
    set lone {}
    foreach member [dict get $::members $net] {
        lassign $member name side units fraction weight
        set item [list $name $side $::unit]
        for {set k 0} {$k < $units / 2} {incr k} {
            lappend pairs [list $item $item]
        }
        set singles {}
        if {$units % 2} {
            lappend singles [list [expr {$::unit * $::unit / $weight}] $item]
        }
        if {$fraction > 0} {
            lappend singles [list [expr {$fraction * $fraction / $weight}] [list $name $side $fraction]]
        }
        if {[llength $singles] == 2} {
            lassign $singles first second
            lappend doubles [list [lindex $first 0] [lindex $first 1] [lindex $second 1]]
        } elseif {[llength $singles] == 1} {
            lappend lone [lindex $singles 0]
        }
    }
    set lone [lsort -real -decreasing -index 0 $lone]
    for {set k 0} {$k + 1 < [llength $lone]} {incr k 2} {
        lassign [lindex $lone $k] share first
        lappend doubles [list $share $first [lindex $lone $k+1 1]]
    }
    set leftover [expr {[llength $lone] % 2 ? [lindex $lone end] : {}}]
    return [list $pairs $doubles $leftover]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Fill one group of places (pairs of mirrored or point-symmetric cells) from
# the centre out: singles first by share, then whole pairs in turn. A lone
# single with no partner in the group goes last, so that spare cells fall
# only at the row ends.
proc fill_group {nets places} {
    set single_jobs {}
    set pair_jobs {}
    set leftovers {}
    foreach net $nets {
        lassign [net_items $net] pairs doubles leftover
        set jobs {}
        foreach pair $pairs { lappend jobs [list $net {*}$pair] }
        lappend pair_jobs $jobs
        foreach double $doubles {
            lappend single_jobs [list [lindex $double 0] $net {*}[lrange $double 1 2]]
        }
        if {$leftover ne {}} { lappend leftovers [list $net {*}$leftover] }
    }
    set half {}
    if {[llength $leftovers] == 2} {
        lassign $leftovers first second
        lappend single_jobs [list [lindex $first 1] [lindex $first 0] [lindex $first 2] \
            [lindex $second 2] [lindex $second 0]]
    } elseif {[llength $leftovers] == 1} {
        lassign [lindex $leftovers 0] net share item
        set half [list $net $item {}]
    }
    set order {}
    foreach job [lsort -real -decreasing -index 0 $single_jobs] {
        lappend order [lrange $job 1 end]
    }
    set longest 0
    foreach jobs $pair_jobs { set longest [expr {max($longest, [llength $jobs])}] }
    for {set k 0} {$k < $longest} {incr k} {
        foreach jobs $pair_jobs {
            if {$k < [llength $jobs]} { lappend order [lindex $jobs $k] }
        }
    }
    if {$half ne {}} { lappend order $half }
    if {[llength $order] > [llength $places]} {
        error "group of [join $nets {, }] needs [llength $order] places, has [llength $places]"
    }

    foreach job $order place [lrange $places 0 [llength $order]-1] {
        set net [lindex $job 0]
        set second_net [expr {[llength $job] > 3 ? [lindex $job 3] : $net}]
        lassign $place first_cell second_cell
        dict set ::grid $first_cell [list $net {*}[lindex $job 1]]
        if {[lindex $job 2] ne {}} {
            dict set ::grid $second_cell [list $second_net {*}[lindex $job 2]]
        }
    }
}

set grid [dict create]
set bus_end [dict create]
set tracks {}
set middle [expr {($columns - 1) / 2.0}]
set spine_index 0

foreach {style inner outer} $plan {
    incr pair_number
    set top    [expr {$half - 1 + $pair_number}]
    set bottom [expr {$half - $pair_number}]

    if {$style eq "split"} {
        set places {}
        for {set c [expr {$columns / 2 - 1}]} {$c >= 0} {incr c -1} {
            lappend places [list [list $c $top] [list [expr {$columns - 1 - $c}] $top]]
        }
        fill_group [list ${inner}p ${outer}p] $places
        set places {}
        for {set c [expr {$columns / 2 - 1}]} {$c >= 0} {incr c -1} {
            lappend places [list [list $c $bottom] [list [expr {$columns - 1 - $c}] $bottom]]
        }
        fill_group [list ${inner}n ${outer}n] $places
        lappend tracks [list ${inner}p $top L left 0] [list ${inner}n $bottom U left 0]
        lappend tracks [list ${outer}p $top U right 0] [list ${outer}n $bottom L right 0]
    } else {
        set distances {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend distances [list $c [expr {abs($c - $middle)}]]
        }
        set places {}
        foreach entry [lsort -real -index 1 $distances] {
            set c [lindex $entry 0]
            lappend places [list [list $c $top] [list [expr {$columns - 1 - $c}] $bottom]]
        }
        fill_group [list $inner $outer] $places
        incr spine_index
        lappend tracks [list $inner $top L left $spine_index] [list $inner $bottom U left $spine_index]
        lappend tracks [list $outer $top U right $spine_index] [list $outer $bottom L right $spine_index]
    }
}
set spines $spine_index

# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

set centre_x [expr {$middle * $pitch_x}]
set centre_y [expr {($rows - 1) / 2.0 * $pitch_y}]
proc add {dictionary key value} {
    upvar 1 $dictionary table
    if {[info exists table] && [dict exists $table $key]} { set value [expr {[dict get $table $key] + $value}] }
    dict set table $key $value
}

dict for {cell entry} $grid {
    lassign $cell c r
    lassign $entry net name side size
    set weight [expr {$size * $size}]
    add area $name,$side $weight
    add moment_x $name,$side [expr {$weight * ([cell_x $c] - $centre_x)}]
    add moment_y $name,$side [expr {$weight * ([cell_y $r] - $centre_y)}]
}
puts "centroid offsets from the array centre (um)"
set worst 0
foreach {name top_p bottom_p top_n bottom_n units fraction} $capacitors {
    set line [format "  %-5s" $name]
    foreach side {p n} {
        set dx [expr {[dict get $moment_x $name,$side] / [dict get $area $name,$side]}]
        set dy [expr {[dict get $moment_y $name,$side] / [dict get $area $name,$side]}]
        set distance [expr {hypot($dx, $dy)}]
        set worst [expr {max($worst, $distance)}]
        append line [format "   %s  x %7.2f  y %7.2f  r %6.2f" $side $dx $dy $distance]
    }
    puts $line
}
puts [format "  worst %.2f um, pitch %.3f x %.3f um" $worst $pitch_x $pitch_y]

# ----------------------------------------------------------------------------
# Cell and side areas
# ----------------------------------------------------------------------------

drc off
cellname rename (UNNAMED) cap_array
load cap_array
box values 0 0 0 0

# Left side: top-plate spines over bottom-plate spines; right side: spines only
set ring_left   [expr {[cell_x -1] - 7.3}]
set ring_right  [expr {[cell_x $columns] + 7.9}]
set single_left  [expr {$ring_left - 1.64}]
set single_right [expr {$ring_right + 1.64}]
proc spine_left  {k} { return [expr {$::ring_left - 3.28 * $k - 1.64}] }
proc spine_right {k} { return [expr {$::ring_right + 3.28 * $k}] }

set bottom_nets [lsort -unique [lmap key [dict keys $capacitor] {lindex [dict get $capacitor $key] 1}]]
set bottom_pitch 0.8
set bottom_first [expr {$ring_left - 0.9}]
set edge_left   [expr {min([spine_left $spines] - 0.5, $bottom_first - [llength $bottom_nets] * $bottom_pitch) - 1.0}]
set edge_right  [expr {[spine_right $spines] + 1.64 + 1.5}]
set edge_bottom [expr {[cell_y -1] - 7.3 - 2.0}]
set edge_top    [expr {[cell_y $rows] + 7.3 + 1.0}]

# ----------------------------------------------------------------------------
# Unit devices and dummies
# ----------------------------------------------------------------------------

# Geometry as the kit's cap_cmim generator draws it (Metal5 0.6 um and Vmim
# 0.2 um from the MIM edge), with a Metal5 tab on the right for the Via4.
proc draw_device {cx cy size} {
    set low [snap [expr {floor($size / 2.0 / 0.005) * 0.005}]]
    set x0 [expr {$cx - $low}]
    set y0 [expr {$cy - $low}]
    set x1 [expr {$x0 + $size}]
    set y1 [expr {$y0 + $size}]
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 1.15}] [expr {$y1 + 0.6}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m6 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    return [list $x0 $y0 $x1 $y1]
}

proc draw_stub {cx cy box line row} {
    lassign $box x0 y0 x1 y1
    lassign [track_span $row $line] low high
    if {$line eq "U"} {
        rect m6 [expr {$cx - 0.82}] [expr {$y1 - 0.2}] [expr {$cx + 0.82}] $high
    } else {
        rect m6 [expr {$cx - 0.82}] $low [expr {$cx + 0.82}] [expr {$y0 + 0.2}]
    }
}

# Line and exit of each net in each row
foreach track $tracks {
    lassign $track net row line exit spine
    dict set line_of $net,$row $line
}

# Bottom-plate buses of each row, 0.6 um apart about the row centre
dict for {cell entry} $grid {
    lassign $cell c r
    lassign $entry net name side size
    dict lappend row_nets $r [lindex [dict get $capacitor $name,$side] 1]
}
foreach r [dict keys $row_nets] {
    dict set row_nets $r [lsort -unique [dict get $row_nets $r]]
}
proc bus_y {row net} {
    set nets [dict get $::row_nets $row]
    set k [lsearch -exact $nets $net]
    return [expr {[cell_y $row] + ($k - ([llength $nets] - 1) / 2.0) * 0.6}]
}

for {set r -1} {$r <= $rows} {incr r} {
    set used {}
    for {set c 0} {$c < $columns} {incr c} {
        if {[dict exists $grid [list $c $r]]} { lappend used $c }
    }
    for {set c -1} {$c <= $columns} {incr c} {
        set cx [cell_x $c]
        set cy [cell_y $r]
        if {[dict exists $grid [list $c $r]]} {
            lassign [dict get $grid [list $c $r]] net name side size
            set bottom [lindex [dict get $capacitor $name,$side] 1]
            set box [draw_device $cx $cy $size]
            set line [dict get $line_of $net,$r]
            draw_stub $cx $cy $box $line $r
            dict lappend reach $net,$r $cx

            set x1 [lindex $box 2]
            set y [bus_y $r $bottom]
            rect via4 [expr {$x1 + 0.85}] [expr {$y - 0.1}] [expr {$x1 + 1.05}] [expr {$y + 0.1}]
            if {![dict exists $bus_end $r,$bottom] || [dict get $bus_end $r,$bottom] < $x1 + 1.1} {
                dict set bus_end $r,$bottom [expr {$x1 + 1.1}]
            }
            continue
        }

        # Dummy: both plates on vss, top plate through a vss stretch of the
        # track line that the row's own nets leave free at this end.
        if {$r == -1} {
            set line U
        } elseif {$r == $rows} {
            set line L
        } else {
            if {[llength $used] && $c > [lindex $used end]} { set end right } else { set end left }
            if {$c > [lindex $used 0] && $c < [lindex $used end]} {
                error "dummy inside row $r at column $c"
            }
            set upper [expr {$r >= $half}]
            set line [expr {($end eq "left") == $upper ? "U" : "L"}]
        }
        set box [draw_device $cx $cy $unit]
        draw_stub $cx $cy $box $line $r
        lassign $box x0 y0 x1 y1
        lassign [track_span $r $line] low high
        if {$line eq "U"} {
            rect m5 [expr {$x0 - 0.6}] $y1 [expr {$x1 + 1.15}] [expr {$cy + $strip_low + 0.1}]
        } else {
            rect m5 [expr {$x0 - 0.6}] [expr {$cy - $pitch_y + $strip_high - 0.1}] [expr {$x1 + 1.15}] $y0
        }
        rect via5 [expr {$cx - 0.4}] [expr {$low + 0.42}] [expr {$cx + 0.4}] [expr {$high - 0.42}]
        dict lappend vss_reach $r,$line $cx
    }
}

# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------

# Summing nodes see only their own bottom plates and vss: every top-plate
# track runs over a Metal5 vss strip, and a Metal2 vss shield lies under the
# whole array, so clock lines under or beside it couple only to vss.
for {set r -1} {$r < $rows} {incr r} {
    set cy [cell_y $r]
    rect m5 [expr {[spine_left $spines] - 0.5}] [expr {$cy + $strip_low}] \
        [expr {[spine_right $spines] + 1.64 + 0.5}] [expr {$cy + $strip_high}]

    # Metal5 strip down to the Metal2 shield at every column boundary
    set y [expr {$cy + $pitch_y / 2.0}]
    for {set c -1} {$c < $columns} {incr c} {
        set xb [expr {[cell_x $c] + $pitch_x / 2.0}]
        rect m4 [expr {$xb - 1.1}] [expr {$y - 0.4}] [expr {$xb + 1.1}] [expr {$y + 0.4}]
        rect via4 [expr {$xb - 1.0}] [expr {$y - 0.3}] [expr {$xb - 0.4}] [expr {$y + 0.3}]
        rect m3 [expr {$xb + 0.3}] [expr {$y - 0.4}] [expr {$xb + 2.6}] [expr {$y + 0.4}]
        rect via3 [expr {$xb + 0.4}] [expr {$y - 0.3}] [expr {$xb + 1.0}] [expr {$y + 0.3}]
        rect via2 [expr {$xb + 1.9}] [expr {$y - 0.3}] [expr {$xb + 2.5}] [expr {$y + 0.3}]
    }
}

# Metal2 in strips under 30 um wide, each tied to the substrate ring
for {set r -2} {$r <= $rows} {incr r} {
    set low  [expr {max([cell_y $r] + 0.3, $edge_bottom)}]
    set high [expr {min([cell_y $r] + $pitch_y - 0.3, $edge_top)}]
    rect m2 [expr {$edge_left - 2.8}] $low [expr {$edge_right + 2.8}] $high
    foreach x [list [expr {$edge_left - 2.8}] [expr {$edge_right + 2.0}]] {
        rect via1 $x [expr {$low + 0.3}] [expr {$x + 0.8}] [expr {$high - 0.3}]
    }
}

# Substrate ring
foreach {x0 y0 x1 y1} [list \
        [expr {$edge_left - 3.0}] [expr {$edge_bottom - 3.0}] $edge_left [expr {$edge_top + 3.0}] \
        $edge_right [expr {$edge_bottom - 3.0}] [expr {$edge_right + 3.0}] [expr {$edge_top + 3.0}] \
        $edge_left [expr {$edge_bottom - 3.0}] $edge_right $edge_bottom \
        $edge_left $edge_top $edge_right [expr {$edge_top + 3.0}]] {
    rect m1 $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list \
        [expr {$edge_left - 1.4}] [expr {$edge_bottom - 1.4}] [expr {$edge_left - 0.4}] [expr {$edge_top + 1.4}] \
        [expr {$edge_right + 0.4}] [expr {$edge_bottom - 1.4}] [expr {$edge_right + 1.4}] [expr {$edge_top + 1.4}] \
        [expr {$edge_left - 1.4}] [expr {$edge_bottom - 1.4}] [expr {$edge_right + 1.4}] [expr {$edge_bottom - 0.4}] \
        [expr {$edge_left - 1.4}] [expr {$edge_top + 0.4}] [expr {$edge_right + 1.4}] [expr {$edge_top + 1.4}]] {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
put_label vss m2 [expr {$edge_right + 1.0}] [expr {[cell_y 0] + $pitch_y / 2.0}]

# vss stretches of the track lines, for the dummies
dict for {key xs} $vss_reach {
    lassign [split $key ,] r line
    lassign [track_span $r $line] low high
    set xs [lsort -real $xs]
    if {$r == -1 || $r == $rows} {
        rect m6 [expr {$ring_left + 0.6}] $low [expr {$ring_right - 0.6}] $high
        continue
    }
    set left_group {}
    set right_group {}
    foreach x $xs {
        if {$x < $centre_x} { lappend left_group $x } else { lappend right_group $x }
    }
    if {[llength $left_group]} {
        rect m6 [expr {$ring_left + 0.6}] $low [expr {[lindex $left_group end] + 0.82}] $high
    }
    if {[llength $right_group]} {
        rect m6 [expr {[lindex $right_group 0] - 0.82}] $low [expr {$ring_right - 0.6}] $high
    }
}

# ----------------------------------------------------------------------------
# Top-plate tracks and spines
# ----------------------------------------------------------------------------

foreach track $tracks {
    lassign $track net row line exit spine
    lassign [track_span $row $line] low high
    set xs [lsort -real [dict get $reach $net,$row]]
    if {$exit eq "left"} {
        set start [expr {$spine ? [spine_left $spine] : $single_left}]
        rect m6 $start $low [expr {[lindex $xs end] + 0.82}] $high
    } else {
        set end [expr {$spine ? [spine_right $spine] + 1.64 : $single_right}]
        rect m6 [expr {[lindex $xs 0] - 0.82}] $low $end $high
    }
    if {$spine} {
        dict lappend spine_rows $net [list $low $high $exit $spine]
    } else {
        set x [expr {$exit eq "left" ? $single_left + 0.82 : $single_right - 0.82}]
        put_label $net m6 $x [expr {($low + $high) / 2.0}]
    }
}

# Solid Metal5 vss under each spine field, kept under 30 um wide (Slt.c)
set cover_low  [expr {[cell_y -1] + $strip_low}]
set cover_high [expr {[cell_y [expr {$rows - 1}]] + $strip_high}]
rect m5 [expr {[spine_left $spines] - 0.5}] $cover_low [expr {$ring_left - 0.4}] $cover_high
rect m5 [expr {$ring_right + 0.3}] $cover_low [expr {[spine_right $spines] + 2.14}] $cover_high

dict for {net spans} $spine_rows {
    lassign [lindex $spans 0] low high exit spine
    foreach span $spans {
        set low  [expr {min($low, [lindex $span 0])}]
        set high [expr {max($high, [lindex $span 1])}]
    }
    set x0 [expr {$exit eq "left" ? [spine_left $spine] : [spine_right $spine]}]
    rect m6 $x0 $low [expr {$x0 + 1.64}] $high
    put_label $net m6 [expr {$x0 + 0.82}] [expr {($low + $high) / 2.0}]
}

# ----------------------------------------------------------------------------
# Bottom-plate buses and spines
# ----------------------------------------------------------------------------

set k 0
foreach net $bottom_nets {
    set x1 [expr {$bottom_first - $k * $bottom_pitch}]
    set x0 [expr {$x1 - 0.4}]
    set top $edge_bottom
    dict for {r nets} $row_nets {
        if {$net ni $nets} continue
        set y [bus_y $r $net]
        rect m4 [expr {$x0 - 0.05}] [expr {$y - 0.15}] [dict get $bus_end $r,$net] [expr {$y + 0.15}]
        rect via3 [expr {$x0 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}]
        set top [expr {max($top, $y + 0.3)}]
    }
    rect m3 $x0 [expr {$edge_bottom + 0.5}] $x1 $top
    put_label $net m3 [expr {($x0 + $x1) / 2.0}] [expr {$edge_bottom + 0.8}]
    incr k
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "cell %.1f x %.1f um, %d x %d units with the dummy ring" \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {$columns + 2}] [expr {$rows + 2}]]
file mkdir build/layout
cd build/layout
save cap_array
gds write cap_array.gds
quit -noprompt
