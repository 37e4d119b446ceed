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

# The whole drawing, turned by 180 degrees about the array's centre, is the
# same drawing with every p net and its n net exchanged, so that both halves
# of the ladder see the same wiring capacitance to every other net. Each row
# holds one p top-plate net, on its lower track and leaving to the left, and
# one n net, on its upper track and leaving to the right. Listed from the
# bottom row up is the p net's pair; the n net of row r belongs to the pair
# listed for the row that mirrors r. A pair listed at both rows of a mirrored
# row pair has both halves in both rows.
set owners {
    v5_sum  i4_sum  v1_sum  v3_sum  v3_sum  v5_top  v3_top  i4_top
    i2_sum  v1_top  i2_top  v3_sum  v1_sum  v1_sum  i4_sum  v5_sum
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

set columns  14
set rows     [llength $owners]
set half     [expr {$rows / 2}]
set middle_row [expr {($rows - 1) / 2.0}]
set pitch_x  15.625
set pitch_y  21.2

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

proc add {dictionary key value} {
    upvar 1 $dictionary table
    if {[info exists table] && [dict exists $table $key]} { set value [expr {[dict get $table $key] + $value}] }
    dict set table $key $value
}

proc cell_x {column} { return [expr {$column * $::pitch_x}] }
proc cell_y {row}    { return [expr {$row * $::pitch_y}] }

# Mirror image through the array's centre
set span_x [cell_x [expr {$columns - 1}]]
set span_y [cell_y [expr {$rows - 1}]]
proc image_x {x} { return [expr {$::span_x - $x}] }
proc image_y {y} { return [expr {$::span_y - $y}] }
proc image_cell {cell} {
    lassign $cell c r
    return [list [expr {$::columns - 1 - $c}] [expr {$::rows - 1 - $r}]]
}
proc twin {net} {
    return [string range $net 0 end-1][dict get {p n n p} [string index $net end]]
}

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

# p nets on the lower track, leaving left; n nets on the upper, leaving right
proc line_of {net} { return [expr {[string index $net end] eq "p" ? "L" : "U"}] }
proc exit_of {net} { return [expr {[string index $net end] eq "p" ? "left" : "right"}] }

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

# Unit pairs go to mirrored places, each capacitor's spread evenly through
# the net's list. The odd unit and the fractional unit are singles: a
# capacitor's own two share a place, where they partly cancel, and lone
# singles pair up in order of their share of their capacitor.
proc net_items {net} {
    set pairs {}
    set doubles {}
    set lone {}
    foreach member [dict get $::members $net] {
        lassign $member name side units fraction weight
        set item [list $name $side $::unit]
        set count [expr {$units / 2}]
        for {set k 0} {$k < $count} {incr k} {
            lappend pairs [list [expr {($k + 0.5) / $count}] $item]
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
    set pairs [lmap entry [lsort -real -index 0 $pairs] {lindex $entry 1}]
    return [list $pairs $doubles $leftover]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Row pair j is rows j and rows-1-j, column pair c is columns c and
# columns-1-c. A p unit at (c, j) has its n twin at (columns-1-c, rows-1-j),
# so the four cells of a column pair in a row pair hold two p units and
# their twins. A row pair holds one top-plate pair in both rows, or two
# pairs in one row each. Two pairs whose capacitors share bottom plates are
# packed from their own exit ends, so that neither's track nor units lie
# beside the other's; a top plate beside or over another net's unit adds to
# any capacitor between them. Elsewhere the units of a row's two nets
# alternate from the centre out.

proc bottoms_of {net} {
    set found {}
    foreach member [dict get $::members $net] {
        lappend found [lindex [dict get $::capacitor [lindex $member 0],[lindex $member 1]] 1]
    }
    return [lsort -unique $found]
}

proc pair_kind {j} {
    set low  [lindex $::owners $j]
    set high [lindex $::owners [expr {$::rows - 1 - $j}]]
    if {$low eq $high} { return both }
    foreach net [bottoms_of ${low}p] {
        if {$net in [bottoms_of ${high}n]} { return blocks }
    }
    return shared
}

# Jobs of each pair: singles first by share, unit pairs with each capacitor
# spread evenly, lone singles last. Lone singles of two pairs that share a
# row pair go together at its centre.
set jobs [dict create]
set leftovers {}
foreach owner [lsort -unique $owners] {
    lassign [net_items ${owner}p] pairs doubles leftover
    set doubles [lsort -real -decreasing -index 0 $doubles]
    dict set jobs $owner [concat \
        [lmap double $doubles {list double [lindex $double 1] [lindex $double 2]}] \
        [lmap item $pairs {list pair $item $item}]]
    if {$leftover ne {}} { lappend leftovers [list $owner [lindex $leftover 1]] }
}
set shared_singles [dict create]
foreach first $leftovers {
    lassign $first owner item
    if {[dict exists $shared_singles $owner]} continue
    set partner {}
    for {set j 0} {$j < $half} {incr j} {
        set pair [list [lindex $owners $j] [lindex $owners [expr {$rows - 1 - $j}]]]
        if {[pair_kind $j] eq "shared" && $owner in $pair} {
            set other [lindex $pair [expr {1 - [lsearch -exact $pair $owner]}]]
            set partner [lsearch -inline -index 0 -exact $leftovers $other]
            if {$partner ne {} && ![dict exists $shared_singles $other]} break
            set partner {}
        }
    }
    if {$partner ne {}} {
        dict set shared_singles $owner [list $j $item [lindex $partner 1] [lindex $partner 0]]
        dict set shared_singles [lindex $partner 0] {}
    } else {
        dict lappend jobs $owner [list half $item {}]
    }
}

# Places of each pair, from the centre out: {j c row}
set places [dict create]
set block_rows [dict create]
set shared_centre [dict create]
for {set j 0} {$j < $half} {incr j} {
    if {[pair_kind $j] eq "blocks"} {
        dict set block_rows [lindex $owners $j] $j
        dict set block_rows [lindex $owners [expr {$rows - 1 - $j}]] [expr {$rows - 1 - $j}]
    }
}
for {set j [expr {$half - 1}]} {$j >= 0} {incr j -1} {
    set high_row [expr {$rows - 1 - $j}]
    set low  [lindex $owners $j]
    set high [lindex $owners $high_row]
    switch [pair_kind $j] {
        blocks {}
        both {
            # Rows change every second column pair, so that each unit has
            # exactly one neighbour of its own net. That neighbour's top
            # plate adds about 0.07 fF to the unit's capacitor, which brings
            # the integrating capacitors near the switched ones, whose small
            # fractional units carry more wiring per farad. The row with four
            # places is the side away from the pair's block.
            set row $j
            if {[dict exists $block_rows $low] && [dict get $block_rows $low] > $middle_row} {
                set row $high_row
            }
            for {set c [expr {$columns / 2 - 1}]} {$c >= 0} {incr c -1} {
                dict lappend places $low [list $j $c $row]
                if {$c % 2 == 0} { set row [expr {$rows - 1 - $row}] }
            }
        }
        shared {
            # A lone single shares the centre; the others alternate, and a
            # pair's last job, when a lone single, takes the outermost place.
            set c [expr {$columns / 2 - 1}]
            foreach owner [list $low $high] {
                set entry [expr {[dict exists $shared_singles $owner] ? [dict get $shared_singles $owner] : {}}]
                if {$entry ne {} && [lindex $entry 0] == $j} {
                    dict set shared_centre $j [list $c $owner {*}[lrange $entry 1 end]]
                    incr c -1
                }
            }
            set left [dict create]
            set last {}
            foreach owner [list $low $high] {
                set owner_jobs [dict get $jobs $owner]
                dict set left $owner [llength $owner_jobs]
                if {[lindex $owner_jobs end 0] eq "half"} {
                    dict incr left $owner -1
                    lappend last $owner
                }
            }
            set turn [expr {[dict get $left $low] >= [dict get $left $high] ? $low : $high}]
            set order {}
            set total [expr {[dict get $left $low] + [dict get $left $high]}]
            for {set k 0} {$k < $total} {incr k} {
                if {[dict get $left $turn] == 0} { set turn [expr {$turn eq $low ? $high : $low}] }
                lappend order $turn
                dict incr left $turn -1
                set other [expr {$turn eq $low ? $high : $low}]
                if {[dict get $left $other] > 0} { set turn $other }
            }
            foreach owner [concat $order $last] {
                if {$c < 0} { error "row pair $j is full" }
                dict lappend places $owner [list $j $c [expr {$owner eq $low ? $j : $high_row}]]
                incr c -1
            }
        }
    }
}

# p units into their cells, pair by pair. Jobs past a pair's places go to
# its block, from its own exit end, first. Singles take the most central
# place left; where a place may lie in either row, a unit pair takes the row
# that brings its capacitor's p half nearer the middle row; a lone single
# last keeps the outermost place.
proc place_cells {j c row} {
    set left  [list $c $row]
    set right [list [expr {$::columns - 1 - $c}] $row]
    return [expr {$row == $j ? [list $left $right] : [list $right $left]}]
}
proc put_unit {owner item cell} {
    if {[dict exists $::grid $cell]} {
        error "cell $cell is taken by [dict get $::grid $cell] and by $owner"
    }
    dict set ::grid $cell [list ${owner}p {*}$item]
    lassign $item name side size
    add ::moment $name [expr {$size * $size * ([lindex $cell 1] - $::middle_row)}]
}
proc moment_after {items row} {
    set total 0.0
    foreach item $items {
        lassign $item name side size
        set so_far [expr {[dict exists $::moment $name] ? [dict get $::moment $name] : 0.0}]
        set total [expr {$total + abs($so_far + $size * $size * ($row - $::middle_row))}]
    }
    return $total
}

set grid [dict create]
set moment [dict create]
foreach owner [lsort -unique $owners] {
    set free [expr {[dict exists $places $owner] ? [dict get $places $owner] : {}}]
    set owner_jobs [dict get $jobs $owner]
    set spill [lrange $owner_jobs [llength $free] end]
    if {[llength $spill] && ![dict exists $block_rows $owner]} {
        error "no place left for the units of ${owner}p"
    }
    set next_column 0
    foreach job $spill {
        lassign $job kind first second
        foreach item [expr {$kind eq "half" ? [list $first] : [list $first $second]}] {
            put_unit $owner $item [list $next_column [dict get $block_rows $owner]]
            incr next_column
        }
    }
    foreach job [lrange $owner_jobs 0 [llength $free]-1] {
        lassign $job kind first second
        set items [expr {$kind eq "half" ? [list $first] : [list $first $second]}]
        if {$kind eq "half"} {
            set index [expr {[llength $free] - 1}]
        } elseif {$kind eq "double"} {
            set index 0
        } else {
            set usable [expr {[lindex $owner_jobs end 0] eq "half" && [llength $free] > 1 ? [llength $free] - 2 : [llength $free] - 1}]
            set index -1
            set best {}
            foreach row [lsort -unique [lmap place [lrange $free 0 $usable] {lindex $place 2}]] {
                set candidate [lsearch -index 2 -exact [lrange $free 0 $usable] $row]
                set score [moment_after $items $row]
                if {$best eq {} || $score < $best - 1e-9} {
                    set best $score
                    set index $candidate
                }
            }
        }
        set cells [place_cells {*}[lindex $free $index]]
        set free [lreplace $free $index $index]
        foreach item $items cell [lrange $cells 0 [llength $items]-1] {
            put_unit $owner $item $cell
        }
    }
}
dict for {j entry} $shared_centre {
    lassign $entry c owner item partner_item partner
    foreach who [list $owner $partner] what [list $item $partner_item] place {0 1} {
        set row [expr {[lindex $owners $j] eq $who ? $j : $rows - 1 - $j}]
        put_unit $who $what [lindex [place_cells $j $c $row] $place]
    }
}

# n units into the mirror images
dict for {cell entry} $grid {
    lassign $entry net name side size
    set image [image_cell $cell]
    if {[dict exists $grid $image]} {
        error "cell $image is taken by [dict get $grid $image] and by the image of $cell"
    }
    dict set grid $image [list [twin $net] $name n $size]
}

# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

set centre_x [expr {$span_x / 2.0}]
set centre_y [expr {$span_y / 2.0}]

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
# Tracks and spines
# ----------------------------------------------------------------------------

# Rows of each top-plate net's units
set reach [dict create]
set net_rows [dict create]
dict for {cell entry} $grid {
    lassign $cell c r
    set net [lindex $entry 0]
    dict lappend reach $net,$r [cell_x $c]
    if {![dict exists $net_rows $net] || $r ni [dict get $net_rows $net]} {
        dict lappend net_rows $net $r
    }
}

# A p net in more than one row gets a spine; spines nest from the array
# out, and no track may cross a spine nearer the array.
set spine_nets {}
dict for {net net_rows_of} $net_rows {
    if {[string index $net end] eq "p" && [llength $net_rows_of] > 1} {
        set low  [tcl::mathfunc::min {*}$net_rows_of]
        set high [tcl::mathfunc::max {*}$net_rows_of]
        lappend spine_nets [list $net [expr {$high - $low}] $low $high]
    }
}
set spine_nets [lsort -integer -index 1 $spine_nets]
set spines [llength $spine_nets]
set spine_of [dict create]
foreach entry $spine_nets {
    lassign $entry net size low high
    dict set spine_of $net [expr {[llength $spine_of] / 2 + 1}]
    foreach outer [lrange $spine_nets [expr {[lsearch -exact $spine_nets $entry] + 1}] end] {
        foreach r [dict get $net_rows [lindex $outer 0]] {
            if {$r >= $low && $r <= $high} {
                error "[lindex $outer 0] in row $r crosses the spine of $net"
            }
        }
    }
}
dict for {net k} $spine_of { dict set spine_of [twin $net] $k }

set tracks {}
dict for {key xs} $reach {
    lassign [split $key ,] net r
    set spine [expr {[dict exists $spine_of $net] ? [dict get $spine_of $net] : 0}]
    lappend tracks [list $net $r [line_of $net] [exit_of $net] $spine]
}

# ----------------------------------------------------------------------------
# Cell and side areas
# ----------------------------------------------------------------------------

drc off
cellname rename (UNNAMED) cap_array
load cap_array
box values 0 0 0 0

# Left side: p spines over the p bottom-plate spines; right side its image
set ring_left    [expr {[cell_x -1] - 7.9}]
set ring_right   [image_x $ring_left]
set single_left  [expr {$ring_left - 1.64}]
set single_right [image_x $single_left]
proc spine_left  {k} { return [expr {$::ring_left - 3.28 * $k - 1.64}] }
proc spine_right {k} { return [image_x [expr {[spine_left $k] + 1.64}]] }

set bottom_nets [lsort -unique [lmap key [dict keys $capacitor] {lindex [dict get $capacitor $key] 1}]]
set bottom_left [lsearch -all -inline -glob $bottom_nets *p]
set bottom_pitch 0.8
set bottom_first [expr {$ring_left - 0.9}]
set edge_left   [expr {min([spine_left $spines] - 0.5, $bottom_first - [llength $bottom_left] * $bottom_pitch) - 1.0}]
set edge_right  [image_x $edge_left]
set edge_bottom [expr {[cell_y -1] - 9.3}]
set edge_top    [image_y $edge_bottom]
set field_left  [expr {[spine_left $spines] - 0.5}]
set field_right [image_x $field_left]

# ----------------------------------------------------------------------------
# Unit devices and dummies
# ----------------------------------------------------------------------------

# Geometry as the kit's cap_cmim generator draws it (Metal5 0.6 um and Vmim
# 0.2 um from the MIM edge), with a Metal5 tab for the Via4: on the right in
# the upper rows and, turned, on the left in the lower ones. An odd size
# cannot sit centred on the 5 nm grid, so the turned device also lies turned.
proc turned {row} { return [expr {$row < $::half}] }

proc device_box {cx cy size row} {
    set low [snap [expr {floor($size / 2.0 / 0.005) * 0.005}]]
    if {[turned $row]} {
        set x1 [expr {$cx + $low}]
        set y1 [expr {$cy + $low}]
        return [list [expr {$x1 - $size}] [expr {$y1 - $size}] $x1 $y1]
    }
    set x0 [expr {$cx - $low}]
    set y0 [expr {$cy - $low}]
    return [list $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]]
}

proc plate_x {box row} {
    lassign $box x0 y0 x1 y1
    if {[turned $row]} { return [list [expr {$x0 - 1.15}] [expr {$x1 + 0.6}]] }
    return [list [expr {$x0 - 0.6}] [expr {$x1 + 1.15}]]
}

proc via_x {box row} {
    lassign $box x0 y0 x1 y1
    if {[turned $row]} { return [list [expr {$x0 - 1.05}] [expr {$x0 - 0.85}]] }
    return [list [expr {$x1 + 0.85}] [expr {$x1 + 1.05}]]
}

proc draw_device {cx cy size row} {
    set box [device_box $cx $cy $size $row]
    lassign $box x0 y0 x1 y1
    lassign [plate_x $box $row] left right
    rect m5 $left [expr {$y0 - 0.6}] $right [expr {$y1 + 0.6}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m6 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    return $box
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

# Bottom-plate buses of each row, 0.6 um apart about the row centre, in an
# order that a lower row takes mirrored from the row it mirrors
dict for {cell entry} $grid {
    lassign $cell c r
    lassign $entry net name side size
    dict lappend row_nets $r [lindex [dict get $capacitor $name,$side] 1]
}
proc bus_rank {row net} {
    if {[turned $row]} { return [expr {-[lsearch -exact $::bottom_nets [twin $net]]}] }
    return [lsearch -exact $::bottom_nets $net]
}
foreach r [dict keys $row_nets] {
    set nets [lsort -unique [dict get $row_nets $r]]
    dict set row_nets $r [lmap entry [lsort -integer -index 0 [lmap net $nets {list [bus_rank $r $net] $net}]] {lindex $entry 1}]
}
proc bus_y {row net} {
    set nets [dict get $::row_nets $row]
    set k [lsearch -exact $nets $net]
    return [expr {[cell_y $row] + ($k - ([llength $nets] - 1) / 2.0) * 0.6}]
}

for {set r -1} {$r <= $rows} {incr r} {
    set last_p -2
    set first_n [expr {$columns + 1}]
    for {set c 0} {$c < $columns} {incr c} {
        if {![dict exists $grid [list $c $r]]} continue
        if {[line_of [lindex [dict get $grid [list $c $r]] 0]] eq "L"} {
            set last_p [expr {max($last_p, $c)}]
        } else {
            set first_n [expr {min($first_n, $c)}]
        }
    }
    for {set c -1} {$c <= $columns} {incr c} {
        set cx [cell_x $c]
        set cy [cell_y $r]
        if {[dict exists $grid [list $c $r]]} {
            lassign [dict get $grid [list $c $r]] net name side size
            set bottom [lindex [dict get $capacitor $name,$side] 1]
            set box [draw_device $cx $cy $size $r]
            draw_stub $cx $cy $box [line_of $net] $r

            lassign [via_x $box $r] via_left via_right
            set y [bus_y $r $bottom]
            rect via4 $via_left [expr {$y - 0.1}] $via_right [expr {$y + 0.1}]
            dict lappend bus_reach $r,$bottom $via_left $via_right
            continue
        }

        # Dummy: both plates on vss, top plate through a vss stretch of a
        # track line that the row's own nets leave free there: the lower
        # line beyond the last p unit, the upper one before the first n unit.
        set lower_free [expr {$c > $last_p}]
        set upper_free [expr {$c < $first_n}]
        if {$lower_free && $upper_free} {
            set line [expr {[turned $r] ? "U" : "L"}]
        } elseif {$lower_free || $upper_free} {
            set line [expr {$lower_free ? "L" : "U"}]
        } else {
            error "dummy at column $c of row $r has no free track"
        }
        set box [draw_device $cx $cy $unit $r]
        draw_stub $cx $cy $box $line $r
        lassign $box x0 y0 x1 y1
        lassign [plate_x $box $r] left right
        lassign [track_span $r $line] low high
        if {$line eq "U"} {
            rect m5 $left $y1 $right [expr {$cy + $strip_low + 0.1}]
        } else {
            rect m5 $left [expr {$cy - $pitch_y + $strip_high - 0.1}] $right $y0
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
    rect m5 $field_left [expr {$cy + $strip_low}] $field_right [expr {$cy + $strip_high}]

    # Metal5 strip down to the Metal2 shield at every column boundary, in a
    # stack that is its own mirror image. A boundary lies 2.5 nm off the
    # 5 nm grid, so every offset from it does too.
    set y [expr {$cy + $pitch_y / 2.0}]
    for {set c -1} {$c < $columns} {incr c} {
        set xb [expr {[cell_x $c] + $pitch_x / 2.0}]
        rect m4 [expr {$xb - 2.2025}] [expr {$y - 0.4}] [expr {$xb + 2.2025}] [expr {$y + 0.4}]
        rect via4 [expr {$xb - 0.3025}] [expr {$y - 0.3}] [expr {$xb + 0.3025}] [expr {$y + 0.3}]
        foreach sign {-1 1} {
            foreach {layer low high width} {m3 0.6975 3.4025 0.4  via3 0.9975 1.6025 0.3  via2 2.4975 3.1025 0.3} {
                set x0 [expr {$xb + $sign * $low}]
                set x1 [expr {$xb + $sign * $high}]
                rect $layer [expr {min($x0, $x1)}] [expr {$y - $width}] [expr {max($x0, $x1)}] [expr {$y + $width}]
            }
        }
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

# vss stretches of the track lines, for the dummies: the lower line out to
# the right, the upper one out to the left
dict for {key xs} $vss_reach {
    lassign [split $key ,] r line
    lassign [track_span $r $line] low high
    if {$line eq "L"} {
        rect m6 [expr {[tcl::mathfunc::min {*}$xs] - 0.82}] $low [expr {$ring_right - 0.6}] $high
    } else {
        rect m6 [expr {$ring_left + 0.6}] $low [expr {[tcl::mathfunc::max {*}$xs] + 0.82}] $high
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
set cover_high [image_y $cover_low]
rect m5 $field_left $cover_low [expr {$ring_left - 0.4}] $cover_high
rect m5 [image_x [expr {$ring_left - 0.4}]] $cover_low $field_right $cover_high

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

# p nets on Metal3 spines at the left, rising from the lower edge; n nets on
# their mirror images at the right
set k 0
foreach net $bottom_left {
    set x1 [expr {$bottom_first - $k * $bottom_pitch}]
    set x0 [expr {$x1 - 0.4}]
    foreach side_net [list $net [twin $net]] {
        set top $edge_bottom
        set bottom $edge_top
        dict for {r nets} $row_nets {
            if {$side_net ni $nets} continue
            set y [bus_y $r $side_net]
            set xs [dict get $bus_reach $r,$side_net]
            if {$side_net eq $net} {
                rect m4 [expr {$x0 - 0.05}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.05}] [expr {$y + 0.15}]
            } else {
                rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] [expr {$y - 0.15}] [expr {$x1 + 0.05}] [expr {$y + 0.15}]
            }
            rect via3 [expr {$x0 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}]
            set top    [expr {max($top, $y + 0.3)}]
            set bottom [expr {min($bottom, $y - 0.3)}]
        }
        if {$side_net eq $net} {
            rect m3 $x0 [expr {$edge_bottom + 0.5}] $x1 $top
            put_label $side_net m3 [expr {($x0 + $x1) / 2.0}] [expr {$edge_bottom + 0.8}]
        } else {
            rect m3 $x0 $bottom $x1 [expr {$edge_top - 0.5}]
            put_label $side_net m3 [expr {($x0 + $x1) / 2.0}] [expr {$edge_top - 0.8}]
        }
        lassign [list [image_x $x1] [image_x $x0]] x0 x1
    }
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
