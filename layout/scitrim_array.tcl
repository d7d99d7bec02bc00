# Scitrim current-cell array from the kit's device generators (magic -dnull -noconsole)

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build

# A cell left from an earlier run would be loaded and painted over.
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

# units and paint
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc um {v} { return [expr {[u $v] / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# substrate or well tap
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    r $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        r $cont [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        r locali [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        r mcon [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        r metal1 [expr {$x1 + 0.06}] [expr {$cy - 0.145}] [expr {$x2 - 0.06}] [expr {$cy + 0.145}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        r $cont [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        r locali [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        r mcon [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        r metal1 [expr {$cx - 0.145}] [expr {$y1 + 0.06}] [expr {$cx + 0.145}] [expr {$y2 - 0.06}]
    }
}

proc place {name x y} {
    getcell $name child 0 0 parent [um $x]um [um $y]um
}

# Device cells
# Every device comes from the kit's generator with one finger, no guard ring and its gate contact
# on top. The pins are read back from the saved cell: source on the left, drain on the right.
proc device {name dev params} {
    global pin
    set p [dict merge [sky130::${dev}_defaults] $params {nf 1 m 1 guard 0 topc 1 botc 0}]
    set p [sky130::${dev}_check $p]
    load $name
    box values 0 0 0 0
    sky130::${dev}_draw $p
    property library sky130
    property gencell $dev
    property parameters $p
    save $name

    set handle [open $name.mag]
    set lines [split [read $handle] \n]
    close $handle
    set layer ""
    set metal {}
    set diffusion {}
    set all {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set rect [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        if {$layer in {metal1 viali}} {lappend metal $rect}
        if {$layer in {ndiff pdiff}} {lappend diffusion $rect}
        if {$layer ni {checkpaint nwell}} {lappend all $rect}
    }
    set d [bounds $diffusion]
    set top [lindex $d 3]
    set gate {}; set source {}; set drain {}
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= $top} {lappend gate $rect} elseif {$x2 < 0} {lappend source $rect} else {lappend drain $rect}
    }
    set pin($name,box) [bounds $all]
    set pin($name,bottom) [lindex $d 1]
    set pin($name,g) [bounds $gate]
    set pin($name,s) [bounds $source]
    set pin($name,d) [bounds $drain]
}

proc bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
device unit $nfet {w 2 l 12}
device cascode_unary $nfet {w 8 l 8}
device cascode_binary $nfet {w 2 l 4}
device switch_2 $nfet {w 2 l 0.5}
device switch_042 $nfet {w 0.42 l 0.5}
device switch_084 $nfet {w 0.84 l 0.5}
device switch_168 $nfet {w 1.68 l 0.5}
device nmin $nfet {w 0.42 l 0.15}
device fall $nfet {w 0.42 l 2}
device pmin $pfet {w 0.42 l 0.15}
device rise $pfet {w 0.84 l 0.15}

load scitrim_array
box values 0 0 0 0

# Source array
# Columns 0-7 and 12-19 hold the unary cells, one column each. Columns 8-11, rows 8-55 hold
# the L bits, the dummy and the C-DAC in point-symmetric pairs about the array centre.
set pitch_x 13.0
set pitch_y 4.8
set columns 20
set rows 64
set binary_low 8
set binary_high [expr {$rows - 1 - $binary_low}]
set middle [expr {$rows / 2 - 1}]

proc tile_x {c} { global pitch_x; return [expr {$c * $pitch_x}] }
proc tile_y {r} { global pitch_y; return [expr {$r * $pitch_y}] }

for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        set slot($c,$r) dummy
    }
}

set unary_columns {0 1 2 3 4 5 6 7 12 13 14 15 16 17 18 19}
set index 0
foreach c $unary_columns {
    for {set r 0} {$r < $rows} {incr r} {
        set slot($c,$r) u[expr {$index / 64 + 1}]
        incr index
    }
}

set binary_units {l0 1 l1 2 l2 4 l3 8 l4 16 l5 32 dm 1 c0 1 c1 2 c2 4 c3 8 c4 16 c5 32 c6 64}

# The three single units sit next to the centre; l0 and dm mirror each other.
set slot(9,$middle) l0
set slot(10,[expr {$middle + 1}]) dm
set slot(10,$middle) c0
set half {}
for {set r $binary_low} {$r <= $middle} {incr r} {
    foreach c {8 9 10 11} {
        if {$slot($c,$r) eq "dummy" && !($r == $middle && ($c == 9 || $c == 10))} {
            set distance [expr {hypot($c - 9.5, ($r - $middle - 0.5) * $pitch_y / $pitch_x)}]
            lappend half [list $c $r $distance]
        }
    }
}
set half [lsort -real -index 2 $half]

# pairs spread over the distances from the centre
set order {}
foreach {cell units} $binary_units {
    set pairs [expr {$units / 2}]
    for {set i 0} {$i < $pairs} {incr i} {
        lappend order [list $cell [expr {($i + 0.5) / $pairs}]]
    }
}
set order [lsort -real -index 1 $order]
foreach item $order spot $half {
    lassign $spot c r
    set cell [lindex $item 0]
    set slot($c,$r) $cell
    set slot([expr {$columns - 1 - $c}],[expr {$rows - 1 - $r}]) $cell
}

# one metal3 drain track per cell and column
proc track_x {c k} { return [expr {[tile_x $c] + 5.6 - $k * 0.8}] }
array set column_cells {}
for {set c 0} {$c < $columns} {incr c} {
    set column_cells($c) {}
    for {set r 0} {$r < $rows} {incr r} {
        set cell $slot($c,$r)
        if {$cell eq "dummy"} continue
        if {$cell ni $column_cells($c)} {lappend column_cells($c) $cell}
        lappend track_rows($c,$cell) $r
    }
}

set s_pin $pin(unit,s)
set d_pin $pin(unit,d)
set g_pin $pin(unit,g)
set gate_bottom [lindex $g_pin 1]
set drain_x [centre $d_pin]
set array_left [expr {[tile_x -1] - 6.5}]
set array_right [expr {[tile_x $columns] + 6.5}]

# spines on the left ring column
set spine(vss) -18.3
set spine(vbn) -16.6
set spine(vcn) -15.8
set spine(vdd) -15.0
set spine(out) -14.2
set spine(busa) -13.4
set spine(busb) -12.6
set vss_right [expr {[tile_x $columns] + 3.0}]

for {set r -1} {$r <= $rows} {incr r} {
    set y [tile_y $r]

    # substrate tap and vss rail below every row, joined to the vss spine
    tap p [expr {$array_left + 0.1}] [expr {$y - 2.055}] [expr {$array_right - 0.1}] [expr {$y - 1.645}]
    r metal1 [expr {$array_left + 0.1}] [expr {$y - 2.2}] [expr {$array_right - 0.1}] [expr {$y - 1.64}]
    via1 -18.8 [expr {$y - 1.92}]
    r metal2 -19.1 [expr {$y - 2.07}] -17.5 [expr {$y - 1.77}]
    via2 -17.8 [expr {$y - 1.92}]
    via1 [expr {$vss_right - 0.5}] [expr {$y - 1.92}]
    r metal2 [expr {$vss_right - 0.8}] [expr {$y - 2.07}] [expr {$vss_right + 0.8}] [expr {$y - 1.77}]
    via2 [expr {$vss_right + 0.5}] [expr {$y - 1.92}]

    if {$r >= 0 && $r < $rows} {
        r metal2 [expr {$spine(vbn) - 0.3}] [expr {$y + 1.5}] [expr {[tile_x 19] + 6.3}] [expr {$y + 1.8}]
        via2 $spine(vbn) [expr {$y + 1.65}]
    }
    if {$r >= $binary_low && $r <= $binary_high} {
        r metal2 [expr {[tile_x 8] - 6.3}] [expr {$y + 2.1}] [expr {[tile_x 11] + 6.3}] [expr {$y + 2.4}]
        via2 [track_x 9 14] [expr {$y + 2.25}]
    }

    for {set c -1} {$c <= $columns} {incr c} {
        set x [tile_x $c]
        set cell $slot($c,$r)
        place unit $x $y
        lassign $s_pin x1 y1 x2 y2
        r metal1 [expr {$x + $x1}] [expr {$y - 1.7}] [expr {$x + $x2}] [expr {$y + $y1 + 0.1}]
        if {$cell eq "dummy"} {
            lassign $d_pin x1 y1 x2 y2
            r metal1 [expr {$x + $x1}] [expr {$y - 1.7}] [expr {$x + $x2}] [expr {$y + $y1 + 0.1}]
            r metal1 [expr {$x - 0.13}] [expr {$y - 1.7}] [expr {$x + 0.13}] [expr {$y + $gate_bottom + 0.1}]
            continue
        }
        if {[string index $cell 0] eq "c"} {set gate_y [expr {$y + 2.25}]} else {set gate_y [expr {$y + 1.65}]}
        r metal1 [expr {$x - 3.13}] [expr {$y + $gate_bottom}] [expr {$x - 2.87}] [expr {$gate_y + 0.16}]
        via1 [expr {$x - 3.0}] $gate_y

        set k [lsearch $column_cells($c) $cell]
        set tx [track_x $c $k]
        set dy [expr {$y - 0.155}]
        r metal1 [expr {$x + $drain_x - 0.13}] [expr {$dy - 0.16}] [expr {$x + $drain_x + 0.13}] [expr {$dy + 0.16}]
        via1 [expr {$x + $drain_x}] $dy
        r metal2 [expr {$tx - 0.3}] [expr {$dy - 0.15}] [expr {$x + $drain_x + 0.3}] [expr {$dy + 0.15}]
        via2 $tx $dy
    }
}
set vbq_label [list [expr {[track_x 9 14] - 0.2}] [expr {[tile_y $binary_low] + 2.0}] [expr {[track_x 9 14] + 0.2}] [expr {[tile_y $binary_high] + 2.5}]]
r metal3 {*}$vbq_label

# second vss spine on the right ring column, tied to the left one over both ring rows
set low [expr {[tile_y -1] - 2.3}]
set high [expr {[tile_y $rows] + 1.5}]
r metal3 [expr {$vss_right - 1.0}] $low [expr {$vss_right + 1.0}] $high
foreach r [list -1 $rows] {
    set y1 [expr {[tile_y $r] - 1.5}]
    set y2 [expr {[tile_y $r] + 1.4}]
    r metal4 -19.3 $y1 [expr {$vss_right + 1.0}] $y2
    foreach x [list $spine(vss) $vss_right] {
        r via3 [expr {$x - 0.9}] [expr {$y1 + 0.1}] [expr {$x + 0.9}] [expr {$y2 - 0.1}]
    }
}

# Channels
# Unary tracks run down to one metal4 line per cell below the array, binary ones up to a line
# per cell above it.
set bottom_line_top [expr {[tile_y -1] - 2.8}]
set top_line_bottom [expr {[tile_y $rows] + 3.2}]
set unary_cells {}
for {set n 1} {$n <= 16} {incr n} {lappend unary_cells u$n}
set binary_cells {c6 c5 l5 c4 l4 c3 l3 c2 l2 c1 l1 c0 l0 dm}
set i 0
foreach cell $unary_cells {
    set line_y($cell) [expr {$bottom_line_top - $i * 0.8}]
    incr i
}
set i 0
foreach cell $binary_cells {
    set line_y($cell) [expr {$top_line_bottom + $i * 0.8}]
    incr i
}
set bottom_channel_low [expr {$bottom_line_top - [llength $unary_cells] * 0.8}]
set top_channel_high [expr {$top_line_bottom + [llength $binary_cells] * 0.8}]

foreach key [array names track_rows] {
    lassign [split $key ,] c cell
    set k [lsearch $column_cells($c) $cell]
    set tx [track_x $c $k]
    set low [tile_y [tcl::mathfunc::min {*}$track_rows($key)]]
    set high [tile_y [tcl::mathfunc::max {*}$track_rows($key)]]
    if {[string index $cell 0] eq "u"} {
        r metal3 [expr {$tx - 0.2}] [expr {$line_y($cell) - 0.25}] [expr {$tx + 0.2}] [expr {$high - 0.155 + 0.2}]
        set occupied_bottom($tx) 1
    } else {
        r metal3 [expr {$tx - 0.2}] [expr {$low - 0.155 - 0.2}] [expr {$tx + 0.2}] [expr {$line_y($cell) + 0.25}]
        set occupied_top($tx) 1
    }
    via3 $tx $line_y($cell)
    lappend line_x($cell) $tx
}

# Periphery
# A device item is {cell source gate drain}. A segment is its n-channel items, then its p-channel
# items, which share one n-well.
proc drive {in gate inb} {
    return [list [list [list nmin vss $in $inb] [list fall vss $inb $gate]] \
        [list [list pmin vdd $in $inb] [list rise vdd $inb $gate]]]
}

proc dump {inputs gate prefix} {
    set n {}
    set p {}
    set above vdd
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        set in [lindex $inputs $i]
        lappend n [list nmin vss $in ${prefix}nor]
        if {$i == $count - 1} {set below ${prefix}nor} else {set below ${prefix}nor$i}
        lappend p [list rise $above $in $below]
        set above $below
    }
    lassign [drive ${prefix}nor $gate ${prefix}inb_d] dn dp
    return [list [concat $n $dn] [concat $p $dp]]
}

proc logic {prefix switch targets} {
    set n {}
    set p {}
    set selects {}
    foreach {target select} $targets {
        lappend n [list $switch ${prefix}d ${prefix}gate_$select $target]
        if {$target eq "vdd"} continue
        lappend selects $select
        lassign [drive $select ${prefix}gate_$select ${prefix}inb_$select] dn dp
        set n [concat $n $dn]
        set p [concat $p $dp]
    }
    lassign [dump $selects ${prefix}gate_dump $prefix] dn dp
    return [list [concat $n $dn] [concat $p $dp]]
}

set switch_of {l0 switch_042 l1 switch_042 l2 switch_042 l3 switch_042 l4 switch_084 l5 switch_168
    dm switch_042 c0 switch_042 c1 switch_042 c2 switch_042 c3 switch_042 c4 switch_042
    c5 switch_084 c6 switch_168}

# The dummy's out switch is held off by its grounded select, as in the schematic.
proc targets {cell} {
    switch -glob $cell {
        u* {return [list out ${cell}_o busa ${cell}_a vdd dump]}
        l0 - l1 {return [list out ${cell}_o busb ${cell}_b vdd dump]}
        dm {return [list out vss busb dm_b vdd dump]}
        default {return [list out ${cell}_o busa ${cell}_a busb ${cell}_b vdd dump]}
    }
}

set bottom_rows {}
for {set row 0} {$row < 4} {incr row} {
    set segments {}
    for {set n [expr {$row * 4 + 1}]} {$n <= $row * 4 + 4} {incr n} {
        lassign [logic u${n}/ switch_2 [targets u$n]] ln lp
        set casc {}
        for {set i 0} {$i < 4} {incr i} {lappend casc [list cascode_unary u${n}/x vcn u${n}/d]}
        lappend segments [list [concat $casc $ln] $lp]
    }
    lappend bottom_rows $segments
}

set top_rows {}
set capacity 50
set row {}
set count 0
foreach cell $binary_cells {
    set units [dict get $binary_units $cell]
    set run {}
    for {set i 0} {$i < $units} {incr i} {
        lappend run [list cascode_binary $cell/x vcn $cell/d]
        incr count
        if {$count == $capacity} {
            lappend row [list $run {}]
            lappend top_rows $row
            set row {}
            set run {}
            set count 0
        }
    }
    if {[llength $run]} {lappend row [list $run {}]}
}
if {[llength $row]} {lappend top_rows $row}
foreach group {{c6 c5 l5 c4 l4} {c3 l3 c2 l2 c1} {l1 c0 l0 dm}} {
    set row {}
    foreach cell $group {
        lappend row [logic $cell/ [dict get $switch_of $cell] [targets $cell]]
    }
    lappend top_rows $row
}

set globals {vss vdd vcn out busa busb}
set band_left -6.0

# one band of rows, from the channel outward (direction 1 up, -1 down)
# devices of one kind left to right from x, with a tap within 12 um of every diffusion (LU.2, LU.3)
proc place_run {list_name index devices tap net x} {
    global pin
    upvar 1 $list_name items
    set tapped -100.0
    foreach device $devices {
        lassign $pin([lindex $device 0],box) bx1 by1 bx2 by2
        if {$x + $bx2 - $bx1 - $tapped > 12.0} {
            lappend items [list $index $tap $x $net]
            set tapped $x
            set x [expr {$x + 1.1}]
        }
        set ox [expr {$x - $bx1}]
        lappend items [list $index device $ox {*}$device]
        set x [expr {$ox + $bx2 + 0.4}]
    }
    return $x
}

proc band {rows direction start} {
    global pin spine globals band_left line_y line_x occupied_bottom occupied_top
    upvar #0 band_labels labels

    # devices, left to right
    set items {}
    set wells {}
    set index 0
    foreach row $rows {
        set x $band_left
        foreach segment $row {
            lassign $segment ndevices pdevices
            set x [place_run items $index $ndevices ptap vss $x]
            if {[llength $pdevices]} {
                set x [expr {$x + 0.6}]
                set well_left $x
                set x [expr {$x + 0.4}]
                set x [place_run items $index $pdevices ntap vdd $x]
                lappend wells [list $index $well_left [expr {$x + 0.1}]]
                set x [expr {$x + 0.8}]
            }
            set x [expr {$x + 1.0}]
        }
        set width($index) $x
        incr index
    }
    set count_rows $index

    # pins: net -> {row channel x}
    array set pins {}
    foreach item $items {
        lassign $item row kind x
        if {$kind in {ptap ntap}} {
            lappend pins([lindex $item 3]) [list $row sd [expr {$x + 0.3}]]
            continue
        }
        lassign [lrange $item 3 end] cell source gate drain
        lappend pins($source) [list $row sd [expr {$x + [centre $pin($cell,s)]}]]
        lappend pins($drain) [list $row sd [expr {$x + [centre $pin($cell,d)]}]]
        lappend pins($gate) [list $row g [expr {$x + [centre $pin($cell,g)]}]]
    }

    # verticals for nets in more than one row or channel, or tied to the channel line
    if {$direction < 0} {upvar #0 occupied_bottom channel_taken} else {upvar #0 occupied_top channel_taken}
    set taken {}
    foreach x [array names channel_taken] {lappend taken [list $x -1 -1]}
    array set vertical {}
    foreach net [lsort [array names pins]] {
        if {$net in $globals} continue
        set places {}
        set low 1000
        set high -1
        set sum 0.0
        foreach p $pins($net) {
            lassign $p row channel x
            if {"$row $channel" ni $places} {lappend places "$row $channel"}
            set low [expr {min($low, $row)}]
            set high [expr {max($high, $row)}]
            set sum [expr {$sum + $x}]
        }
        set cell [lindex [split $net /] 0]
        set tied [expr {[string match */x $net]}]
        if {$tied} {set low -1}
        if {[llength $places] < 2 && !$tied} continue
        set want [expr {$sum / [llength $pins($net)]}]
        if {$tied} {set want [expr {($want + [tcl::mathfunc::min {*}$line_x($cell)]) / 2.0}]}
        set best ""
        for {set step 0} {$step < 2000} {incr step} {
            set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.8}]
            set x [expr {$band_left + 0.4 + round(($want - $band_left) / 0.8) * 0.8 + $offset}]
            if {$x < $band_left} continue
            set free 1
            foreach t $taken {
                lassign $t tx tlow thigh
                if {abs($tx - $x) < 0.79 && $tlow <= $high && $low <= $thigh} {set free 0; break}
            }
            if {$free} {set best $x; break}
        }
        lappend taken [list $best $low $high]
        set vertical($net) [list $best $low $high]
        if {$tied} {lappend line_x($cell) $best}
    }

    # track intervals per row and channel
    array set spans {}
    foreach net [array names pins] {
        foreach p $pins($net) {
            lassign $p row channel x
            set key $row,$channel,$net
            if {![info exists spans($key)]} {
                if {$net in $globals} {
                    set spans($key) [list $spine($net) $spine($net)]
                } elseif {[info exists vertical($net)]} {
                    set vx [lindex $vertical($net) 0]
                    set spans($key) [list $vx $vx]
                } else {
                    set spans($key) [list $x $x]
                }
            }
            lassign $spans($key) a b
            set spans($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }

    # left-edge track assignment
    array set tracks {}
    array set track_of {}
    for {set row 0} {$row < $count_rows} {incr row} {
        foreach channel {sd g} {
            set list {}
            foreach key [array names spans $row,$channel,*] {
                lassign $spans($key) a b
                lappend list [list $key [expr {$a - 0.3}] [expr {$b + 0.3}]]
            }
            set ends {}
            foreach entry [lsort -real -index 1 $list] {
                lassign $entry key a b
                set chosen -1
                for {set t 0} {$t < [llength $ends]} {incr t} {
                    if {[lindex $ends $t] + 0.3 < $a} {set chosen $t; break}
                }
                if {$chosen < 0} {lappend ends $b; set chosen [expr {[llength $ends] - 1}]} else {lset ends $chosen $b}
                set track_of($key) [list $chosen $a $b]
            }
            set tracks($row,$channel) [llength $ends]
        }
    }

    # rows, from the channel outward
    set edge $start
    for {set row 0} {$row < $count_rows} {incr row} {
        set tallest 0.0
        foreach item $items {
            if {[lindex $item 0] != $row || [lindex $item 1] ne "device"} continue
            set cell [lindex $item 3]
            set tallest [expr {max($tallest, [lindex $pin($cell,g) 3] - $pin($cell,bottom))}]
        }
        set height [expr {0.4 + $tracks($row,sd) * 0.6 + 0.5 + $tallest + 0.6 + $tracks($row,g) * 0.6 + 0.3}]
        if {$direction > 0} {set base $edge} else {set base [expr {$edge - $height}]}
        set sd_y($row) [expr {$base + 0.4 + 0.15}]
        set device_y($row) [expr {$base + 0.4 + $tracks($row,sd) * 0.6 + 0.5}]
        set gate_y($row) [expr {$device_y($row) + $tallest + 0.6 + 0.15}]
        if {$direction > 0} {set edge [expr {$base + $height + 1.0}]} else {set edge [expr {$base - 1.0}]}
    }

    proc track_y {row channel t} {
        upvar sd_y sd_y gate_y gate_y
        if {$channel eq "sd"} {return [expr {$sd_y($row) + $t * 0.6}]}
        return [expr {$gate_y($row) + $t * 0.6}]
    }

    # paint the tracks
    foreach key [array names track_of] {
        lassign [split $key ,] row channel net
        lassign $track_of($key) t a b
        set y [track_y $row $channel $t]
        r metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        lappend labels($net) [list metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]]
        if {$net in $globals} {via2 $spine($net) $y}
        if {[info exists vertical($net)]} {
            via2 [lindex $vertical($net) 0] $y
            lappend vertical_y($net) $y
        }
    }

    # devices, taps, wells and their pins
    foreach well $wells {
        lassign $well row a b
        r nwell $a [expr {$device_y($row) - 0.4}] $b [expr {$device_y($row) + 1.6}]
    }
    foreach item $items {
        lassign $item row kind x
        set yd $device_y($row)
        if {$kind in {ptap ntap}} {
            tap [string index $kind 0] $x $yd [expr {$x + 0.6}] [expr {$yd + 0.82}]
            set net [lindex $item 3]
            set y [track_y $row sd [lindex $track_of($row,sd,$net) 0]]
            r metal1 [expr {$x + 0.17}] [expr {$y - 0.16}] [expr {$x + 0.43}] [expr {$yd + 0.3}]
            via1 [expr {$x + 0.3}] $y
            continue
        }
        lassign [lrange $item 3 end] cell source gate drain
        set oy [expr {$yd - $pin($cell,bottom)}]
        place $cell $x $oy
        foreach {side net} [list s $source d $drain] {
            lassign $pin($cell,$side) x1 y1 x2 y2
            set px [expr {$x + ($x1 + $x2) / 2.0}]
            set y [track_y $row sd [lindex $track_of($row,sd,$net) 0]]
            r metal1 [expr {$px - 0.13}] [expr {$y - 0.16}] [expr {$px + 0.13}] [expr {$oy + $y1 + 0.1}]
            via1 $px $y
        }
        lassign $pin($cell,g) x1 y1 x2 y2
        set px [expr {$x + ($x1 + $x2) / 2.0}]
        set y [track_y $row g [lindex $track_of($row,g,$gate) 0]]
        r metal1 [expr {$px - 0.13}] [expr {$oy + $y1}] [expr {$px + 0.13}] [expr {$y + 0.16}]
        via1 $px $y
    }

    # verticals
    foreach net [array names vertical] {
        lassign $vertical($net) x low high
        set ys $vertical_y($net)
        if {$low < 0} {
            set cell [lindex [split $net /] 0]
            lappend ys $line_y($cell)
            via3 $x $line_y($cell)
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        r metal3 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.25}]
    }
    return $edge
}

set bottom_edge [band $bottom_rows -1 [expr {$bottom_channel_low - 1.0}]]
set top_edge [band $top_rows 1 [expr {$top_channel_high + 1.0}]]

# channel lines
foreach cell [concat $unary_cells $binary_cells] {
    set x1 [tcl::mathfunc::min {*}$line_x($cell)]
    set x2 [tcl::mathfunc::max {*}$line_x($cell)]
    r metal4 [expr {$x1 - 0.2}] [expr {$line_y($cell) - 0.2}] [expr {$x2 + 0.2}] [expr {$line_y($cell) + 0.2}]
}

# spines
foreach net {vss vbn vcn vdd out busa busb} {
    if {$net eq "vss"} {set half 1.0} else {set half 0.2}
    if {$net eq "vbn"} {
        set y1 [expr {[tile_y 0] + 1.4}]
        set y2 [expr {[tile_y [expr {$rows - 1}]] + 1.9}]
    } else {
        set y1 [expr {$bottom_edge + 0.5}]
        set y2 [expr {$top_edge - 0.5}]
    }
    r metal3 [expr {$spine($net) - $half}] $y1 [expr {$spine($net) + $half}] $y2
    set spine_rect($net) [list metal3 [expr {$spine($net) - $half}] $y1 [expr {$spine($net) + $half}] $y2]
}

# ports, in the order of the subcircuit
set ports {vdd vss vbn vbq vcn out busa busb}
for {set n 1} {$n <= 16} {incr n} {lappend ports u${n}_o u${n}_a}
foreach cell {l0 l1} {lappend ports ${cell}_o ${cell}_b}
foreach cell {l2 l3 l4 l5} {lappend ports ${cell}_o ${cell}_a ${cell}_b}
lappend ports dm_b
for {set k 0} {$k <= 6} {incr k} {lappend ports c${k}_o c${k}_a c${k}_b}

set number 1
foreach net $ports {
    if {[info exists spine_rect($net)]} {
        set rect $spine_rect($net)
    } elseif {$net eq "vbq"} {
        set rect [concat metal3 $vbq_label]
    } else {
        set rect [lindex $band_labels($net) 0]
    }
    lassign $rect layer x1 y1 x2 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make $number
    incr number
}

select top cell
puts "scitrim_array bounding box [box values]"
save scitrim_array
gds write scitrim_array.gds
quit -noprompt
