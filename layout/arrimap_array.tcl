set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

# Magic's load reads a cell of the same name from disk, so a stale one would be drawn over
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
snap internal

# GEOMETRY HELPERS
proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc put_label {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# DEVICE CELLS
# Every device is one finger from the kit's generator with its own guard ring. The pad offsets
# below are those that the generator draws for these sizes, with the gate contact on top.
#   kind {type params half_sd_pitch sd_center gate_bottom ring_bottom ring_x half_height}
set kinds {
    src   {sky130_fd_pr__nfet_01v8     {w 0.45 l 0.7  topc 1 botc 0 viagb 100} 0.495 -0.155 0.23  -0.97 0.95 1.065}
    cas   {sky130_fd_pr__nfet_01v8     {w 0.9  l 0.5  topc 1 botc 0}           0.395 -0.155 0.455 {}    {}   1.29}
    sw    {sky130_fd_pr__nfet_01v8_lvt {w 0.9  l 0.15 topc 1 botc 0}           0.22  -0.155 0.455 {}    {}   1.29}
    nsel  {sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 topc 1 botc 0}           0.22  -0.155 0.215 {}    {}   1.05}
    psel  {sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15 topc 1 botc 0 viagb 100} 0.22  -0.18  0.445 -1.19 0.65 1.34}
    pmux  {sky130_fd_pr__pfet_01v8     {w 1    l 0.15 topc 1 botc 0 viagb 100} 0.22  -0.18  0.525 -1.27 0.65 1.42}
}

foreach {kind spec} $kinds {
    lassign $spec type params
    load arrimap_array_$kind -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save arrimap_array_$kind
}

load arrimap_array -silent

# Place one device centred at (x, y). With flip the gate contact faces down. Each terminal gets a
# via1 and an m2 jumper to the m3 track of its net. nets is {source gate drain ?ring?}.
proc device {kind x y flip nets} {
    global kinds tracks
    lassign [dict get $kinds $kind] type params pitch sd_center gate_bottom ring_bottom ring_x
    if {$flip} {
        getcell arrimap_array_$kind v child 0 0 parent [um $x] [um $y]
        set sign -1.0
    } else {
        getcell arrimap_array_$kind child 0 0 parent [um $x] [um $y]
        set sign 1.0
    }
    lassign $nets source gate drain ring

    # Source and drain leave away from the gate
    set pad_y [expr {$y + $sign * $sd_center}]
    foreach net [list $source $drain] dx [list -$pitch $pitch] {
        set px [expr {$x + $dx}]
        via1 $px [expr {$pad_y - 0.16}] [expr {$pad_y + 0.16}]
        jumper $px $pad_y $net
    }

    # Gate contact
    set g1 [expr {$y + $sign * $gate_bottom}]
    set g2 [expr {$y + $sign * ($gate_bottom + 0.32)}]
    via1 $x [expr {min($g1, $g2)}] [expr {max($g1, $g2)}]
    jumper $x [expr {($g1 + $g2) / 2.0}] $gate

    # Guard ring tie
    if {$ring ne ""} {
        set r1 [expr {$y + $sign * $ring_bottom}]
        set r2 [expr {$y + $sign * ($ring_bottom + 0.32)}]
        set rx [expr {$x + $ring_x}]
        via1 $rx [expr {min($r1, $r2)}] [expr {max($r1, $r2)}]
        jumper $rx [expr {($r1 + $r2) / 2.0}] $ring
    }
}

# An m2 jumper from a pad to the track of its net in the current cell
proc jumper {x y net} {
    global tracks
    set track_y [dict get $tracks $net]
    vwire metal2 $x $y $track_y 0.2
    via2 $x $track_y
}

# Dummy unit: the source device with gate, source, drain and guard ring joined on m2, so it
# sits on the substrate net (VSS)
proc dummy {x y} {
    getcell arrimap_array_src v child 0 0 parent [um $x] [um $y]
    via1 [expr {$x - 0.495}] [expr {$y - 0.005}] [expr {$y + 0.315}]
    via1 [expr {$x + 0.495}] [expr {$y - 0.005}] [expr {$y + 0.315}]
    via1 $x [expr {$y - 0.55}] [expr {$y - 0.23}]
    via1 [expr {$x + 0.95}] [expr {$y + 0.65}] [expr {$y + 0.97}]
    rect metal2 [expr {$x - 0.7}] [expr {$y - 0.6}] [expr {$x + 1.12}] [expr {$y + 1.02}]
}

# CELL TEMPLATE
# Rows of one device kind, bottom to top, with the m3 channel below each row. Rows alternate the
# gate side and sit half a slot apart, so the jumpers of two rows that share a channel never line
# up. In a shared channel the tracks of the lower row come first and those of the upper row last.
# A VSS track shields VBC from the G tracks beside it: 83 fF of coupling kicked the cascode bias
# at every switching edge and raised full scale by 7%.
set slot 3.0
set shift 1.5
set first_slot 7.5
set channels {
    {VBN}
    {VSS src tail}
    {VBC VSS G}
    {sw_p tail sw_n}
    {GB gate_out}
    {OUTP sw_p MEASP OUTN MEASN}
    {gate_meas gate_out}
    {OUTN sw_n MEASN}
    {gate_meas SEL sel_b}
    {sel_b VDDD VSS gate_out VBO gate_meas}
}
#   kind flip shift {source gate drain ring}
set rows {
    {src  1 0 {VSS VBN src VSS}}
    {cas  0 1 {src VBC tail}}
    {sw   1 0 {tail G sw_p}}
    {sw   0 1 {tail GB sw_n}}
    {sw   1 0 {sw_p gate_out OUTP}}
    {sw   0 1 {sw_p gate_meas MEASP}}
    {sw   1 0 {sw_n gate_out OUTN}}
    {sw   0 1 {sw_n gate_meas MEASN}}
    {mux  1 0 {}}
}
set globals {VBN VSS VBC VDDD VBO}

# Mux row: the inverter and both gate muxes. The pfets sit 1.5 um apart in their own wells (VDDD
# for the inverter, VBO for the muxes).
#   kind x {source gate drain ring}
set mux_devices {
    {nsel 0.0  {VSS SEL sel_b}}
    {nsel 3.0  {VSS SEL gate_out}}
    {nsel 6.0  {VSS sel_b gate_meas}}
    {psel 9.3  {VDDD SEL sel_b VDDD}}
    {pmux 13.1 {VBO SEL gate_out VBO}}
    {pmux 16.7 {VBO sel_b gate_meas VBO}}
}
set mux_end 18.2

# Heights of channels and rows, and the y of every track (one list per channel)
set y 0.0
set channel_tracks {}
set row_y {}
for {set index 0} {$index < [llength $channels]} {incr index} {
    set names [lindex $channels $index]
    set list {}
    foreach name $names {
        lappend list [expr {$y + 0.5 + 0.9 * [llength $list]}]
    }
    lappend channel_tracks $list
    set y [expr {$y + 0.9 * [llength $names] + 0.1}]
    if {$index < [llength $rows]} {
        set kind [lindex $rows $index 0]
        set half [expr {$kind eq "mux" ? 1.42 : [lindex [dict get $kinds $kind] 7]}]
        lappend row_y [expr {$y + 0.2 + $half}]
        set y [expr {$y + 2.0 * $half + 0.4}]
    }
}
set cell_height $y

# Nets that appear in more than one channel are joined by an m2 strap in the left margin
set strapped {tail sw_p sw_n gate_out gate_meas sel_b OUTN MEASN}

# Tap tracks for the bus trees: the four output nets in channel 5
set tap_y {}
foreach net {OUTP MEASP OUTN MEASN} {
    dict set tap_y $net [lindex $channel_tracks 5 [lsearch [lindex $channels 5] $net]]
}

proc cell_width {units} {
    global slot shift first_slot mux_end
    return [expr {max($first_slot + ($units - 1) * $slot + $shift + 1.6, $first_slot + $mux_end + 1.3)}]
}

# Draw cell number index with the given units, lower left at (x0, y0). Ports are the cell's own
# G, GB and SEL; the global and output tracks are labelled by the caller.
proc draw_cell {index units x0 y0} {
    global slot shift first_slot channels channel_tracks rows row_y strapped globals mux_devices tracks
    set width [cell_width $units]

    # Tracks. Global ones run to the cell edges and join the neighbours; local ones stop short.
    set per_net {}
    for {set c 0} {$c < [llength $channels]} {incr c} {
        foreach net [lindex $channels $c] track [lindex $channel_tracks $c] {
            set ty [expr {$y0 + $track}]
            if {$net in $globals} {
                hwire metal3 [expr {$x0 + 0.2}] [expr {$x0 + $width - 0.2}] $ty
            } else {
                hwire metal3 [expr {$x0 + 0.5}] [expr {$x0 + $width - 0.7}] $ty
            }
            dict lappend per_net $net $ty
        }
    }

    # Straps joining the channels of one net
    set strap_x [expr {$x0 + 0.6}]
    foreach net $strapped {
        set ys [dict get $per_net $net]
        vwire metal2 $strap_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        foreach ty $ys {
            via2 $strap_x $ty
        }
        set strap_x [expr {$strap_x + 0.7}]
    }

    # Devices, with each jumper going to the channel on its side of the row
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [lindex $rows $r] kind flip shifted nets
        set y [expr {$y0 + [lindex $row_y $r]}]
        set below [lindex $channels $r]
        set above [lindex $channels [expr {$r + 1}]]
        if {$kind eq "mux"} {
            foreach part $mux_devices {
                lassign $part mux_kind mux_x mux_nets
                set tracks [side_tracks $y0 $r $flip $mux_nets]
                device $mux_kind [expr {$x0 + $first_slot + $mux_x}] $y $flip $mux_nets
            }
            continue
        }
        set tracks [side_tracks $y0 $r $flip $nets]
        for {set u 0} {$u < $units} {incr u} {
            set x [expr {$x0 + $first_slot + $u * $slot + $shifted * $shift}]
            device $kind $x $y $flip $nets
        }
    }

    # Cell ports
    set label_x [expr {$x0 + 0.95}]
    foreach net {G GB SEL} {
        put_label $net$index metal3 $label_x [lindex [dict get $per_net $net] 0]
    }
}

# The track of each net of a row: the gate on its own side, the rest on the other
proc side_tracks {y0 r flip nets} {
    global channels channel_tracks
    set gate_channel [expr {$flip ? $r : $r + 1}]
    set other_channel [expr {$flip ? $r + 1 : $r}]
    lassign $nets source gate drain ring
    set result {}
    foreach net [list $source $drain $ring] {
        if {$net eq ""} continue
        dict set result $net [expr {$y0 + [lindex $channel_tracks $other_channel [lsearch [lindex $channels $other_channel] $net]]}]
    }
    dict set result $gate [expr {$y0 + [lindex $channel_tracks $gate_channel [lsearch [lindex $channels $gate_channel] $gate]]}]
    return $result
}

# FLOORPLAN
# Unary cells in a 4x4 grid, binary cells in a middle row of the same height. Consecutive cells
# form pairs placed point-symmetric about the array centre, so a linear gradient cancels after
# every even count of switched cells. The reference (15) pairs with cell 14.
#   cell {row column}, rows counted from the bottom, the binary row being row 2
set grid {
    0 {1 1}  1 {3 2}  2 {1 2}  3 {3 1}  4 {0 1}  5 {4 2}  6 {3 0}  7 {1 3}
    8 {4 1}  9 {0 2} 10 {1 0} 11 {3 3} 12 {0 0} 13 {4 3} 14 {0 3} 15 {4 0}
}
set binary_order {16 17 18 19}
set unary_width [cell_width 16]
set gap 9.0
set row_pitch [expr {$cell_height + $gap}]
set array_width [expr {4 * $unary_width}]

foreach {index place} $grid {
    lassign $place row column
    draw_cell $index 16 [expr {$column * $unary_width}] [expr {$row * $row_pitch}]
}

# Binary cells centred in the middle row, with their global tracks carried across the whole row
set binary_total -1.0
foreach index $binary_order {
    set binary_total [expr {$binary_total + [cell_width [expr {1 << ($index - 16)}]] + 1.0}]
}
set x [expr {($array_width - $binary_total) / 2.0}]
set binary_left $x
foreach index $binary_order {
    set units [expr {1 << ($index - 16)}]
    draw_cell $index $units $x [expr {2 * $row_pitch}]
    set x [expr {$x + [cell_width $units] + 1.0}]
}
set binary_right [expr {$x - 1.0}]
for {set c 0} {$c < [llength $channels]} {incr c} {
    foreach net [lindex $channels $c] track [lindex $channel_tracks $c] {
        if {$net in $globals} {
            hwire metal3 0.2 [expr {$array_width - 0.2}] [expr {2 * $row_pitch + $track}]
        }
    }
}

# GLOBAL SPINES
# One m2 spine per bias and supply net on the left edge, tied to every track of its net
set spine_x -1.0
set spine_top [expr {4 * $row_pitch + $cell_height}]
foreach net $globals {
    vwire metal2 $spine_x 0.0 $spine_top 0.4
    for {set row 0} {$row < 5} {incr row} {
        for {set c 0} {$c < [llength $channels]} {incr c} {
            foreach name [lindex $channels $c] track [lindex $channel_tracks $c] {
                if {$name eq $net} {
                    set ty [expr {$row * $row_pitch + $track}]
                    hwire metal3 $spine_x 0.4 $ty
                    via2 $spine_x $ty
                }
            }
        }
    }
    put_label $net metal2 $spine_x [expr {$spine_top / 2.0}]
    set spine_x [expr {$spine_x - 1.0}]
}

# OUTPUT AND MEASUREMENT TREES
# One H-tree per net from the array centre to a tap in every unary cell, so that every unary cell
# sees the same length of m3 and m4. The trees are copies shifted by dx. The binary cells sit on
# the centre bar of each tree.
set column_x {}
for {set c 0} {$c < 4} {incr c} {
    lappend column_x [expr {($c + 0.5) * $unary_width}]
}
set row_bottom [list 0.0 $row_pitch [expr {3 * $row_pitch}] [expr {4 * $row_pitch}]]
set centre_x [expr {$array_width / 2.0}]
set left_x $unary_width
set right_x [expr {3 * $unary_width}]
foreach {net dx} {OUTP -3.0 MEASP -1.5 OUTN 1.5 MEASN 3.0} {
    set t [dict get $tap_y $net]
    set lower [expr {([lindex $row_bottom 0] + [lindex $row_bottom 1]) / 2.0 + $t}]
    set upper [expr {([lindex $row_bottom 2] + [lindex $row_bottom 3]) / 2.0 + $t}]
    set middle [expr {2 * $row_pitch + $t}]

    # Centre bar through the binary row
    hwire metal3 [expr {min($left_x + $dx, $binary_left + 0.5)}] [expr {max($right_x + $dx, $binary_right - 0.7)}] $middle
    put_label $net metal3 [expr {$centre_x + $dx}] $middle

    foreach trunk_x [list [expr {$left_x + $dx}] [expr {$right_x + $dx}]] pair {{0 1} {2 3}} {
        vwire metal4 $trunk_x $lower $upper
        via3 $trunk_x $middle
        foreach bar_y [list $lower $upper] rows_of_bar {{0 1} {2 3}} {
            set x1 [expr {[lindex $column_x [lindex $pair 0]] + $dx}]
            set x2 [expr {[lindex $column_x [lindex $pair 1]] + $dx}]
            hwire metal3 $x1 $x2 $bar_y
            via3 $trunk_x $bar_y
            foreach leaf_x [list $x1 $x2] {
                foreach row $rows_of_bar {
                    set leaf_y [expr {[lindex $row_bottom $row] + $t}]
                    vwire metal4 $leaf_x $bar_y $leaf_y
                    via3 $leaf_x $bar_y
                    via3 $leaf_x $leaf_y
                }
            }
        }
    }
}

# DUMMY RING
# Dummy source units around the grid, every slot along the top and bottom and every other slot
# along the sides
set ring_left -9.0
set ring_right [expr {$array_width + 2.0}]
set ring_bottom -3.0
set ring_top [expr {$spine_top + 3.0}]
for {set x $ring_left} {$x <= $ring_right + 0.01} {set x [expr {$x + $slot}]} {
    dummy $x $ring_bottom
    dummy $x $ring_top
}
for {set y [expr {$ring_bottom + 2 * $slot}]} {$y < $ring_top - $slot} {set y [expr {$y + 2 * $slot}]} {
    dummy $ring_left $y
    dummy $ring_right $y
}

# OUTPUT
select top cell
puts "ARRAY BBOX [box values]"
save arrimap_array
gds write arrimap_array.gds
quit -noprompt
