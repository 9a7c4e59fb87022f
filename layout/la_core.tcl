# la_core layout

# Schematic values
# Every transistor row ends in a dummy on both sides, so mos_dummies sets the number of rows.
set unit_width 8
set unit_length 8
set units_in 4
set units_ref 4
set mos_dummies 4
set res_length 100
set res_units 20
set res_dummies 4

# Port names in the schematic's order
set port_names [dict create \
    drain_a_in iin \
    gate_a_in ga_in \
    gate_b_in gb_in \
    drain_b_in nb_in \
    source_in vs_in \
    drain_a_ref ia_ref \
    gate_a_ref ga_ref \
    gate_b_ref gb_ref \
    drain_b_ref nb_ref \
    source_ref vs_ref \
    ground vss]

set cell la_core
set out_dir build/layout

# Drawing rules in um
set track_pitch 0.6
set spine_pitch 1.0
set unit_gap 0.5
set clearance 1.0

proc fail {message} {
    puts stderr "la_core: error: $message"
    exit 1
}

# Keep clear of Magic's snap and measure commands, which the kit's generators call
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Draw a horizontal tap stripe with li and met1 between two centrelines
proc tap_stripe {x0 x1 y} {
    set left [expr {$x0 - 0.085}]
    set right [expr {$x1 + 0.085}]
    paint_rect psd $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    paint_rect li $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    paint_rect psc [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    box values [um [expr {$x0 + 0.3}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x1 - 0.3}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    paint_rect m1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

# Draw a vertical tap stripe with li and met1 between two centrelines
proc tap_column {x y0 y1} {
    set bottom [expr {$y0 - 0.085}]
    set top [expr {$y1 + 0.085}]
    paint_rect psd [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    paint_rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    paint_rect psc [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    box values [um [expr {$x - 0.085}]] [um [expr {$y0 + 0.3}]] \
        [um [expr {$x + 0.085}]] [um [expr {$y1 - 0.3}]]
    sky130::mcon_draw
    paint_rect m1 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

# Return the bounding box in um of some types inside a window of a cell
proc bounds {def types x0 y0 x1 y1} {
    load $def
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $types
    set bbox {}
    foreach value [select bbox] {
        lappend bbox [on_grid [magic::i2u $value]]
    }
    select clear
    if {[llength $bbox] != 4 || [lindex $bbox 0] >= [lindex $bbox 2]} {
        fail "found no $types in $def"
    }
    return $bbox
}

# Place a cell with its origin at x y
proc place_cell {def orientation x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def $orientation child 0 0 parent [um $x] [um $y]
}

# Return the common-centroid sequence of sides a and b for one row of a pair
proc pair_sequence {count row} {
    set sequence {}
    for {set j 0} {$j < $count} {incr j} {
        set side [expr {($j % 4 == 0 || $j % 4 == 3) ? "a" : "b"}]
        if {$row % 2} {
            set side [expr {$side eq "a" ? "b" : "a"}]
        }
        lappend sequence $side
    }
    return $sequence
}

# Map a point u v of the resistor array cell into la_core, where sideways is a quarter turn anticlockwise
proc res_point {u v} {
    global orientation array_x array_y
    if {$orientation eq "upright"} {
        return [list [expr {$array_x + $u}] [expr {$array_y + $v}]]
    }
    return [list [expr {$array_x - $v}] [expr {$array_y + $u}]]
}

proc res_rect {layer u0 v0 u1 v1} {
    paint_rect $layer {*}[res_point $u0 $v0] {*}[res_point $u1 $v1]
}

proc res_via1 {u v} {
    via1 {*}[res_point $u $v]
}

proc res_u {position} {
    global res_first res_pitch
    return [on_grid [expr {$res_first + $position * $res_pitch}]]
}

# Draw a met1 stub from a unit's pad at one end out to v
proc res_stub {position end v} {
    global pad_half pad_top pad_bottom
    set u [res_u $position]
    if {$end eq "top"} {
        res_rect m1 [expr {$u - $pad_half}] [expr {$pad_top - 0.1}] [expr {$u + $pad_half}] $v
    } else {
        res_rect m1 [expr {$u - $pad_half}] $v [expr {$u + $pad_half}] [expr {$pad_bottom + 0.1}]
    }
}

# Check the values
if {$mos_dummies < 2 || $mos_dummies % 2} {
    fail "the transistor dummies end every row on both sides, so their count must be even"
}
set rows [expr {$mos_dummies / 2}]
foreach pair {in ref} count [list $units_in $units_ref] {
    if {(2 * $count) % $rows || ((2 * $count) / $rows) % 2} {
        fail "$count units a device of the $pair pair do not fill $rows rows evenly"
    }
    set per_row($pair) [expr {2 * $count / $rows}]
}
if {$res_dummies % 2} {
    fail "the resistor dummies stand at both ends, so their count must be even"
}
set res_total [expr {2 * $res_units + $res_dummies}]
set gate_roles {gate_a_in gate_b_in gate_a_ref gate_b_ref}
set sd_roles {drain_a_in drain_b_in source_in drain_a_ref drain_b_ref source_ref}
foreach role [concat $gate_roles $sd_roles ground] {
    if {![dict exists $port_names $role]} {
        fail "port_names gives no net for $role"
    }
    set net($role) [dict get $port_names $role]
}

# Start an empty cell
drc off
file mkdir $out_dir
foreach stale [glob -nocomplain -directory $out_dir *.mag $cell.gds] {
    file delete $stale
}
load $cell -silent
box values 0 0 0 0

# Generate the transistor unit and the resistor array
puts "la_core: generating nfet_01v8 W=$unit_width L=$unit_length and $res_total res_high_po_0p35 units of L=$res_length"
magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit_probe \
    w $unit_width l $unit_length nf 1 guard 0 topc 1 botc 0
set mos_def [instance list celldef unit_probe]
select cell unit_probe
delete
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 array_probe \
    l $res_length nx $res_total guard 0
set res_def [instance list celldef array_probe]
select cell array_probe
delete

# Measure the transistor unit
set big [expr {$unit_width + $unit_length + 10}]
lassign [bounds $mos_def ndiff,ndc,nfet -$big -$big $big $big] diff_x0 diff_y0 diff_x1 diff_y1
set gate_top [lindex [bounds $mos_def m1 -$big $diff_y1 $big $big] 3]
set half_gate [expr {$unit_length / 2.0}]
set drain_strip [bounds $mos_def m1 -$big -$big -$half_gate $diff_y1]
set source_strip [bounds $mos_def m1 $half_gate -$big $big $diff_y1]
set drain_x [expr {([lindex $drain_strip 0] + [lindex $drain_strip 2]) / 2.0}]
set source_x [expr {([lindex $source_strip 0] + [lindex $source_strip 2]) / 2.0}]
set strip_half [expr {([lindex $drain_strip 2] - [lindex $drain_strip 0]) / 2.0}]
set unit_pitch [on_grid [expr {$diff_x1 - $diff_x0 + $unit_gap}]]

# Measure the resistor pads
set big [expr {$res_length + $res_total + 10}]
set top_pads [bounds $res_def m1 -$big 0 $big $big]
set bottom_pads [bounds $res_def m1 -$big -$big $big 0]
set first_pad [bounds $res_def m1 [lindex $top_pads 0] 0 [expr {[lindex $top_pads 0] + 0.5}] $big]
set pad_width [expr {[lindex $first_pad 2] - [lindex $first_pad 0]}]
set pad_half [expr {$pad_width / 2.0}]
set pad_top [lindex $top_pads 3]
set pad_bottom [lindex $bottom_pads 1]
set res_first [expr {[lindex $top_pads 0] + $pad_half}]
set res_pitch [on_grid [expr {([lindex $top_pads 2] - [lindex $top_pads 0] - $pad_width) / ($res_total - 1)}]]
load $cell

# Fill the transistor rows: dummy, half of the reference pair, input pair, other half, dummy
set slots {}
for {set row 0} {$row < $rows} {incr row} {
    set in_sides [pair_sequence $per_row(in) $row]
    set ref_sides [pair_sequence $per_row(ref) $row]
    set half [expr {$per_row(ref) / 2}]
    set columns [list dummy]
    foreach side [lrange $ref_sides 0 [expr {$half - 1}]] {
        lappend columns "ref $side"
    }
    foreach side $in_sides {
        lappend columns "in $side"
    }
    foreach side [lrange $ref_sides $half end] {
        lappend columns "ref $side"
    }
    lappend columns dummy
    lappend slots $columns
}
set columns_per_row [llength [lindex $slots 0]]

# Alternate the resistor units, mirrored about the centre where the count allows
set res_slots [lrepeat [expr {$res_dummies / 2}] dummy]
for {set j 0} {$j < 2 * $res_units} {incr j} {
    set k $j
    if {$res_units % 2 == 0 && $j >= $res_units} {
        set k [expr {2 * $res_units - 1 - $j}]
    }
    lappend res_slots [expr {$k % 2 ? "ref" : "in"}]
}
lappend res_slots {*}[lrepeat [expr {$res_dummies / 2}] dummy]
if {$res_units % 2} {
    puts "la_core: note: an odd count of resistor units leaves R_in and R_ref half a pitch apart"
}

# Number the units of each string from its a end
set order(in) {}
set order(ref) {}
set position 0
foreach slot $res_slots {
    if {$slot ne "dummy"} {
        lappend order($slot) $position
    }
    incr position
}

# Join the units at alternate ends, starting at the bottom
foreach string {in ref} {
    set jumpers($string,top) {}
    set jumpers($string,bottom) {}
    for {set k 0} {$k < $res_units - 1} {incr k} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        lappend jumpers($string,$end) [lrange $order($string) $k [expr {$k + 1}]]
    }
    set free_end(gate_a_$string) [list [lindex $order($string) 0] top]
    set free_end(gate_b_$string) [list [lindex $order($string) end] [expr {$res_units % 2 ? "bottom" : "top"}]]
}

# Give each jumper string and free end its own level beyond the pads
set level(ref,top) [on_grid [expr {$pad_top + 0.63}]]
set level(in,top) [expr {$level(ref,top) + $track_pitch}]
set level(ref,bottom) [on_grid [expr {$pad_bottom - 0.63}]]
set level(in,bottom) [expr {$level(ref,bottom) - $track_pitch}]
set high $level(in,top)
set low $level(in,bottom)
foreach role $gate_roles {
    if {[lindex $free_end($role) 1] eq "top"} {
        set high [expr {$high + $track_pitch}]
        set free_level($role) $high
    } else {
        set low [expr {$low - $track_pitch}]
        set free_level($role) $low
    }
}
set u_min [expr {[res_u 0] - 0.65}]
set u_max [expr {[res_u [expr {$res_total - 1}]] + 0.65}]

# Place one vertical spine for each signal net left of the blocks
set spine_roles [concat $gate_roles $sd_roles]
set x 1.2
foreach role $spine_roles {
    set spine_x($role) [on_grid $x]
    set spine_tracks($role) {}
    set x [expr {$x + $spine_pitch}]
}
set block_x [on_grid [expr {$x - $spine_pitch + 1.0}]]

# Stack the transistor rows, each with its source and drain tracks below and gate tracks above
set y 0.0
for {set row 0} {$row < $rows} {incr row} {
    set stripe_offset($row) $y
    set y [expr {$y + $clearance}]
    foreach role $sd_roles {
        set track_offset($row,$role) [on_grid $y]
        set y [expr {$y + $track_pitch}]
    }
    set origin_offset($row) [on_grid [expr {$y - $track_pitch + 0.6 - $diff_y0}]]
    set y [expr {$origin_offset($row) + $gate_top + 0.6}]
    foreach role $gate_roles {
        set track_offset($row,$role) [on_grid $y]
        set y [expr {$y + $track_pitch}]
    }
    set y [on_grid [expr {$y - $track_pitch + $clearance}]]
}
set stripe_offset($rows) $y
set rows_height $y
set mos_width [expr {($columns_per_row - 1) * $unit_pitch + $diff_x1 - $diff_x0}]

# Choose the resistor array's orientation that gives the smaller cell
set res_span(upright) [expr {$u_max - $u_min}]
set res_depth(upright) [expr {$high - $low + 0.38}]
set res_span(sideways) [expr {$high - $low + 0.38}]
set res_depth(sideways) [expr {$u_max - $u_min + $track_pitch * [llength $gate_roles] + 0.2}]
set res_left(upright) 1.2
foreach role $gate_roles {
    if {[lindex $free_end($role) 1] eq "bottom"} {
        set res_left(upright) $block_x
    }
}
set res_left(sideways) $block_x
foreach choice {upright sideways} {
    set width [expr {max($block_x + $mos_width, $res_left($choice) + $res_span($choice)) + 1.5}]
    set height [expr {2 * $clearance + $res_depth($choice) + $rows_height}]
    set area($choice) [expr {$width * $height}]
}
set orientation [expr {$area(sideways) < $area(upright) ? "sideways" : "upright"}]
set mos_x $block_x
set res_x $res_left($orientation)
set ring_right [on_grid [expr {max($block_x + $mos_width, $res_x + $res_span($orientation)) + 1.5}]]
set track_right [on_grid [expr {$block_x + $mos_width + 0.3}]]
puts [format "la_core: resistor array %s (cell of %.0f um2 upright, %.0f um2 sideways)" \
    $orientation $area(upright) $area(sideways)]

# Place the resistor array origin and the first stripe above it
if {$orientation eq "upright"} {
    set array_x [on_grid [expr {$res_x - $u_min}]]
    set array_y [on_grid [expr {$clearance + 0.19 - $low}]]
    set stripe_base [on_grid [expr {$array_y + $high + 0.19 + $clearance}]]
} else {
    set array_x [on_grid [expr {$res_x + $high + 0.19}]]
    set array_y [on_grid [expr {$clearance - $u_min}]]

    # Give the free end whose riser is nearest the spines the lowest channel, so no channel crosses a riser
    set by_level {}
    foreach role $gate_roles {
        lappend by_level [list $free_level($role) $role]
    }
    set channel $u_max
    foreach item [lsort -real -decreasing -index 0 $by_level] {
        set channel [expr {$channel + $track_pitch}]
        set free_channel([lindex $item 1]) [on_grid $channel]
    }
    set stripe_base [on_grid [expr {$array_y + $channel + 0.19 + $clearance}]]
}

# Convert the row offsets to positions
for {set row 0} {$row <= $rows} {incr row} {
    set stripe_y($row) [expr {$stripe_base + $stripe_offset($row)}]
}
for {set row 0} {$row < $rows} {incr row} {
    set origin_y($row) [expr {$stripe_base + $origin_offset($row)}]
    foreach role [concat $sd_roles $gate_roles] {
        set track_y($row,$role) [expr {$stripe_base + $track_offset($row,$role)}]
    }
}
set ring_top $stripe_y($rows)

# Draw the guard ring and tap stripes on vss
puts [format "la_core: guard ring %.2f um by %.2f um between centrelines" $ring_right $ring_top]
tap_stripe 0 $ring_right 0
tap_stripe 0 $ring_right $ring_top
tap_column 0 0 $ring_top
tap_column $ring_right 0 $ring_top
for {set row 0} {$row < $rows} {incr row} {
    tap_stripe 0 $ring_right $stripe_y($row)
}

# Place the transistor units and wire them to their tracks
puts "la_core: placing [expr {$rows * $columns_per_row}] transistor units in $rows rows (A B input pair, a b reference pair, D dummy)"
for {set row 0} {$row < $rows} {incr row} {
    set column 0
    set picture [lmap slot [lindex $slots $row] {
        string map {"in a" A "in b" B "ref a" a "ref b" b dummy D} $slot
    }]
    puts "la_core: row $row: [join $picture {}]"
    foreach slot [lindex $slots $row] {
        set x [on_grid [expr {$mos_x - $diff_x0 + $column * $unit_pitch}]]
        set y $origin_y($row)
        place_cell $mos_def 0 $x $y
        if {$slot eq "dummy"} {
            set drain_end $stripe_y($row)
            set source_end $stripe_y($row)
            set gate_end $stripe_y([expr {$row + 1}])
        } else {
            lassign $slot pair side
            set drain_role drain_${side}_$pair
            set source_role source_$pair
            set gate_role gate_${side}_$pair
            set drain_end [expr {$track_y($row,$drain_role) - 0.13}]
            set source_end [expr {$track_y($row,$source_role) - 0.13}]
            set gate_end [expr {$track_y($row,$gate_role) + 0.13}]
            lappend centroid($pair,$side) [list $x $y]
        }
        foreach strip [list $drain_x $source_x] end [list $drain_end $source_end] {
            set cx [expr {$x + $strip}]
            paint_rect m1 [expr {$cx - $strip_half}] $end [expr {$cx + $strip_half}] [expr {$y + $diff_y0 + 0.1}]
        }
        paint_rect m1 [expr {$x - 0.13}] [expr {$y + $gate_top - 0.1}] [expr {$x + 0.13}] $gate_end
        if {$slot ne "dummy"} {
            via1 [expr {$x + $drain_x}] $track_y($row,$drain_role)
            via1 [expr {$x + $source_x}] $track_y($row,$source_role)
            via1 $x $track_y($row,$gate_role)
        }
        incr column
    }

    # Run every track of the row from its spine across the block
    foreach role [concat $sd_roles $gate_roles] {
        set track $track_y($row,$role)
        paint_rect m2 [expr {$spine_x($role) - 0.19}] [expr {$track - 0.19}] $track_right [expr {$track + 0.19}]
        lappend spine_tracks($role) $track
    }
}

# Check that the two sides of each pair share a centre
foreach pair {in ref} {
    foreach side {a b} {
        set sum_x 0.0
        set sum_y 0.0
        foreach point $centroid($pair,$side) {
            set sum_x [expr {$sum_x + [lindex $point 0]}]
            set sum_y [expr {$sum_y + [lindex $point 1]}]
        }
        set count [llength $centroid($pair,$side)]
        set centre($side) [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    set offset [expr {hypot([lindex $centre(a) 0] - [lindex $centre(b) 0], [lindex $centre(a) 1] - [lindex $centre(b) 1])}]
    puts [format "la_core: %s pair centred at %.3f um, %.3f um, sides %.3f um apart" $pair {*}$centre(a) $offset]
    if {$offset > 0.001} {
        fail "the $pair pair is not common-centroid"
    }
}

# Place the resistor array
set picture [lmap slot $res_slots {string map {in I ref R dummy D} $slot}]
puts "la_core: placing $res_total resistor units (I R_in, R R_ref, D dummy): [join $picture {}]"
place_cell $res_def [expr {$orientation eq "upright" ? 0 : 270}] $array_x $array_y

# Tie the dummy resistors to the ring and the first stripe
if {$orientation eq "upright"} {
    set top_tie [expr {$stripe_base - $array_y}]
    set bottom_tie [expr {-$array_y}]
} else {
    set top_tie $array_x
    set bottom_tie [expr {$array_x - $ring_right}]
}
set position 0
foreach slot $res_slots {
    if {$slot eq "dummy"} {
        res_stub $position top $top_tie
        res_stub $position bottom $bottom_tie
    }
    incr position
}

# Join each string in series
foreach string {in ref} {
    foreach end {top bottom} {
        set v $level($string,$end)
        set stub_end [expr {$end eq "top" ? $v + 0.13 : $v - 0.13}]
        foreach pair $jumpers($string,$end) {
            foreach position $pair {
                res_stub $position $end $stub_end
                res_via1 [res_u $position] $v
            }
            res_rect m2 [expr {[res_u [lindex $pair 0]] - 0.13}] [expr {$v - 0.19}] \
                [expr {[res_u [lindex $pair 1]] + 0.13}] [expr {$v + 0.19}]
        }
    }
}

# Bring each free end of a string to its gate spine
foreach role $gate_roles {
    lassign $free_end($role) position end
    set u [res_u $position]
    set v $free_level($role)
    res_stub $position $end [expr {$end eq "top" ? $v + 0.13 : $v - 0.13}]
    res_via1 $u $v
    if {$orientation eq "upright"} {
        set spine_u [expr {$spine_x($role) - $array_x}]
        res_rect m2 [expr {min($u - 0.13, $spine_u - 0.19)}] [expr {$v - 0.19}] \
            [expr {max($u + 0.13, $spine_u + 0.19)}] [expr {$v + 0.19}]
        lappend spine_tracks($role) [expr {$array_y + $v}]
    } else {
        set spine_v [expr {$array_x - $spine_x($role)}]
        set channel $free_channel($role)
        res_rect m2 [expr {$u - 0.13}] [expr {$v - 0.19}] [expr {$channel + 0.19}] [expr {$v + 0.19}]
        res_rect m2 [expr {$channel - 0.19}] [expr {$v - 0.19}] [expr {$channel + 0.19}] [expr {$spine_v + 0.19}]
        lappend spine_tracks($role) [expr {$array_y + $channel}]
    }
}

# Draw the spines on met3
set label_y [expr {$ring_top - 0.8}]
foreach role $spine_roles {
    set x $spine_x($role)
    set low [tcl::mathfunc::min {*}$spine_tracks($role)]
    paint_rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$label_y + 0.2}]
    foreach track $spine_tracks($role) {
        via2 $x $track
    }
}

# Label the ports in the schematic's order, vss on the ring
set index 1
foreach role [dict keys $port_names] {
    if {$role eq "ground"} {
        box values [um 0.5] [um [expr {$ring_top - 0.15}]] [um 1.0] [um [expr {$ring_top + 0.15}]]
        label $net($role) c m1
    } else {
        set x $spine_x($role)
        box values [um [expr {$x - 0.2}]] [um [expr {$label_y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$label_y + 0.2}]]
        label $net($role) c m3
    }
    port make $index
    incr index
}

# Write the cell, its generated subcells and the GDS
select top cell
lassign [box values] x0 y0 x1 y1
set width [magic::i2u [expr {$x1 - $x0}]]
set height [magic::i2u [expr {$y1 - $y0}]]
puts [format "la_core: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
cd $out_dir
save $cell
writeall force $mos_def $res_def $cell
gds write $cell
puts "la_core: wrote $out_dir/$cell.mag and $out_dir/$cell.gds"
quit -noprompt
