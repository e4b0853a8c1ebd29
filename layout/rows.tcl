# Coordinates are in Magic's internal units of 5 nm.

proc um {value} { return [expr {int(round($value * 200))}] }
proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }
proc lowest {values} { return [tcl::mathfunc::min {*}$values] }
proc highest {values} { return [tcl::mathfunc::max {*}$values] }

# VIAS
# Each via gets landing pads on both metals, sized for the kit's enclosure rules.
array set viaspec {1 {via1 metal1 metal2 52 64} 2 {via2 metal2 metal3 56 80} 3 {via3 metal3 metal4 64 90} 4 {via4 metal4 metal5 236 320}}
proc via {level x y} {
    lassign $::viaspec($level) cut low high size pad
    set p [expr {$pad / 2}]
    set c [expr {$size / 2}]
    rect $low [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $high [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# HALVES
# The block is drawn about the vertical line x = axis. Each net of the left half has a
# partner in the right half at the mirrored place; nets without one are shared.
proc halves {pairs} {
    foreach {left right} $pairs {
        set ::partner($left) $right
        set ::partner($right) $left
        set ::half($left) left
        set ::half($right) right
    }
}
proc partner {net} {
    if {[info exists ::partner($net)]} { return $::partner($net) }
    return $net
}
proc mirror {x} { return [expr {2 * $::axis - $x}] }

# CHANNELS
# The left channel lists its risers from the outside in, at a pitch of 1 um; the right
# channel holds their partners at the mirrored places, so a shared net climbs on both
# sides. A riser runs from the lowest to the highest point that reaches it, and a port's
# riser on to the top edge.
proc channel {nets inner} {
    set x [expr {$inner - ([llength $nets] - 1) * 200}]
    foreach net $nets {
        lappend ::risers($net) $x
        lappend ::risers([partner $net]) [mirror $x]
        incr x 200
    }
}
proc reach {net x y} { lappend ::reach($net,$x) $y }
proc risers {top ports} {
    foreach key [array names ::reach] {
        lassign [split $key ,] net x
        set y1 [lowest $::reach($key)]
        set y2 [expr {$net in $ports ? $top : [highest $::reach($key)]}]
        rect metal3 [expr {$x - 40}] [expr {$y1 - 40}] [expr {$x + 40}] [expr {$y2 + 40}]
    }
}

# DEVICES
# Every transistor is a kit cell with its own guard ring, contacted on both sides. Source
# and drain strips are brought down, and gate contacts up, to horizontal metal2 lanes
# below and above each row. An antenna diode's cathode goes up like a gate.
# Cells are made apart from each other, since Magic refuses a cell placed exactly on a copy
# of itself, and moved into their rows later.
set spare 0
proc make {inst model w l nf} {
    box $::spare -200000 $::spare -200000
    incr ::spare 20000
    if {$model eq "diode"} {
        magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 $inst w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 1 topc 1 botc 0 \
            full_metal 1 viagl 100 viagr 100 viagb 0 viagt 0
    }
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set ::size($inst) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc place {inst model w l nf left y} {
    lassign $::size($inst) width height
    select cell $inst
    move to $left [expr {$y - $height / 2}]
    set x [expr {$left + $width / 2}]
    set d [dict create x $x y $y nf $nf model $model \
        cellbottom [expr {$y - $height / 2}] celltop [expr {$y + $height / 2}]]
    if {$model eq "diode"} {
        dict set d gate $y
    } else {
        set pmos [string match p* $model]
        set half [expr {[um $w] / 2}]
        set shift [expr {$pmos ? 36 : 31}]
        set ring [expr {$nf * ([um $l] + 58) / 2 + 29 + 85}]
        dict set d pitch [expr {[um $l] + 58}]
        dict set d bottom [expr {$y - $half - $shift}]
        dict set d gate [expr {$y + $half - $shift + ($pmos ? 41 : 32)}]
        dict set d ringx [expr {$x > $::axis ? $x + $ring : $x - $ring}]
        dict set d ringlow [expr {$y - $half - ($pmos ? 61 : 57) - 64}]
    }
    set ::dev($inst) $d
}
proc stripe {inst i} {
    set d $::dev($inst)
    return [expr {[dict get $d x] + ($i * 2 - [dict get $d nf]) * [dict get $d pitch] / 2}]
}
proc fingers {inst} {
    set d $::dev($inst)
    if {[dict get $d model] eq "diode"} { return [list [dict get $d x]] }
    set xs {}
    for {set k 0} {$k < [dict get $d nf]} {incr k} {
        lappend xs [expr {([stripe $inst $k] + [stripe $inst [expr {$k + 1}]]) / 2}]
    }
    return $xs
}

# Source or drain strip i down to a lane
proc down {inst i lane} {
    set x [stripe $inst $i]
    set y [dict get $::dev($inst) bottom]
    rect metal1 [expr {$x - 23}] [expr {$lane - 32}] [expr {$x + 23}] [expr {$y + 40}]
    via 1 $x $lane
}
# Gate contact of every finger up to a lane
proc up {inst lane} {
    foreach x [fingers $inst] {
        rect metal1 [expr {$x - 23}] [dict get $::dev($inst) gate] [expr {$x + 23}] [expr {$lane + 32}]
        via 1 $x $lane
    }
}
# Guard ring, on the side away from the axis, down to a lane
proc bulk {inst lane} {
    set d $::dev($inst)
    set x [dict get $d ringx]
    rect metal1 [expr {$x - 23}] [expr {$lane - 32}] [expr {$x + 23}] [expr {[dict get $d ringlow] + 40}]
    via 1 $x $lane
}

# LANES
# A lane is a metal2 strip at one height of a row's stack, joined to every riser of its
# net that it crosses. Spans are made mirror images: a shared net's about the axis, a
# partner pair's of each other. A pair that does not overlap shares one height; one that
# does takes two, between VSS lanes, so both nets have the same neighbours.
proc rank {net} {
    set i [lsearch $::lanes [expr {[info exists ::half($net)] && $::half($net) eq "right" ? [partner $net] : $net}]]
    return [expr {$i < 0 ? [llength $::lanes] : $i}]
}
proc extent {net xs} {
    if {[info exists ::risers($net)]} { lappend xs {*}$::risers($net) }
    return [list [lowest $xs] [highest $xs]]
}
proc stack {terminals} {
    array set term $terminals
    set nets [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} [array names term]]
    set slots {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        set other [partner $net]
        lappend done $net $other
        lassign [extent $net $term($net)] lo hi
        if {$other eq $net} {
            set span($net) [list [expr {min($lo, [mirror $hi])}] [expr {max($hi, [mirror $lo])}]]
            set group [list $net]
        } elseif {![info exists term($other)]} {
            set span($net) [list $lo $hi]
            set group [list $net]
        } else {
            if {$::half($net) eq "right"} { lassign [list $other $net] net other }
            lassign [extent $net $term($net)] lo hi
            lassign [extent $other $term($other)] olo ohi
            set lo [expr {min($lo, [mirror $ohi])}]
            set hi [expr {max($hi, [mirror $olo])}]
            set span($net) [list $lo $hi]
            set span($other) [list [mirror $hi] [mirror $lo]]
            if {$hi + 100 < $::axis} {
                set group [list [list $net $other]]
            } else {
                set group [list VSS $net $other VSS]
            }
        }
        # A switch line gets VSS lanes on both sides
        if {$net in $::switches} { set group [list VSS {*}$group VSS] }
        foreach slot $group {
            if {$slot eq "VSS" && [lindex $slots end] eq "VSS"} continue
            lappend slots $slot
        }
    }
    if {"VSS" in [concat {*}$slots] && ![info exists span(VSS)]} {
        lassign [extent VSS {}] lo hi
        set span(VSS) [list [expr {min($lo, [mirror $hi])}] [expr {max($hi, [mirror $lo])}]]
    }
    return [list $slots [array get span]]
}
proc lane {net y span} {
    lassign $span x1 x2
    rect metal2 [expr {$x1 - 40}] [expr {$y - 30}] [expr {$x2 + 40}] [expr {$y + 30}]
    if {![info exists ::risers($net)]} return
    foreach x $::risers($net) {
        if {$x < $x1 || $x > $x2} continue
        via 2 $x $y
        reach $net $x $y
    }
}

# ROWS
# Each row: the gap between cells, and entries of instance, model, W, L, fingers, nets of
# the strips from left to right, gate net, bulk net. A row is centred on the axis, and
# its entries must mirror each other with partner nets. Dummies have every terminal on
# their bulk, so LVS drops them. measure makes the cells and returns the widest half row;
# rows places them and returns the top of the last row's lanes.
proc measure {rows} {
    set widest 0
    foreach row $rows {
        lassign $row gap devices
        set width [expr {-$gap}]
        foreach entry $devices {
            lassign $entry inst model w l nf
            make $inst $model $w $l $nf
            incr width [expr {[lindex $::size($inst) 0] + $gap}]
        }
        set widest [expr {max($widest, $width / 2)}]
    }
    return $widest
}
proc rows {rows rowbase} {
    set top $rowbase
    foreach row $rows {
        lassign $row gap devices

        # Along the row, centred on the axis
        set width [expr {-$gap}]
        foreach entry $devices { incr width [expr {[lindex $::size([lindex $entry 0]) 0] + $gap}] }
        set x [expr {$::axis - $width / 2}]
        set left {}
        foreach entry $devices {
            lassign $entry inst model w l nf
            lappend left $x
            place $inst $model $w $l $nf $x 0
            incr x [expr {[lindex $::size($inst) 0] + $gap}]
        }

        # Lane stacks: strips and rings below, gates above
        set below {}
        set above {}
        foreach entry $devices {
            lassign $entry inst model w l nf strips gate body
            set i 0
            foreach net $strips { dict lappend below $net [stripe $inst $i]; incr i }
            dict lappend above $gate {*}[fingers $inst]
            if {$model ne "diode"} { dict lappend below $body [dict get $::dev($inst) ringx] }
        }
        foreach side {below above} {
            lassign [stack [set $side]] slots($side) spans
            foreach {net extent} $spans { set span($side,$net) $extent }
        }

        # Up to the row's centre line
        set tallest 0
        foreach entry $devices { set tallest [expr {max($tallest, [lindex $::size([lindex $entry 0]) 1])}] }
        set y [expr {$top + 450 + [llength $slots(below)] * 120 + $tallest / 2 + 700}]
        foreach entry $devices x $left {
            lassign $entry inst model w l nf
            place $inst $model $w $l $nf $x $y
        }
        set bottom [lowest [lmap e $devices {dict get $::dev([lindex $e 0]) cellbottom}]]
        set ceiling [highest [lmap e $devices {dict get $::dev([lindex $e 0]) celltop}]]
        array unset height
        foreach side {below above} {
            set i 0
            foreach slot $slots($side) {
                set level [expr {$side eq "below" ? $bottom - 150 - $i * 120 : $ceiling + 150 + $i * 120}]
                foreach net $slot { lappend height($side,$net) $level }
                incr i
            }
        }

        # Terminals and lanes
        # A net with several lanes in a stack takes its terminals to the nearest
        foreach entry $devices {
            lassign $entry inst model w l nf strips gate body
            set i 0
            foreach net $strips { down $inst $i [lindex $height(below,$net) 0]; incr i }
            up $inst [lindex $height(above,$gate) 0]
            if {$model ne "diode"} { bulk $inst [lindex $height(below,$body) 0] }
        }
        foreach key [array names height] {
            foreach level $height($key) { lane [lindex [split $key ,] 1] $level $span($key) }
        }
        set top [expr {$ceiling + 150 + [llength $slots(above)] * 120}]
        array unset span
    }
    return $top
}

# CAPACITOR UNITS
# A 22 x 22 um MIM unit centred on (x, y). Units right of the axis are flipped, so that
# every bottom-plate contact faces the axis.
# VSS columns at x1 and x2 from ybase up to yjoin, joined across at ybase and ycap
proc vss_frame {x1 x2 ybase ycap yjoin} {
    rect metal3 [expr {$x1 - 100}] $ybase [expr {$x1 + 100}] [expr {$yjoin + 100}]
    rect metal3 [expr {$x2 - 100}] $ybase [expr {$x2 + 100}] [expr {$yjoin + 100}]
    foreach y [list $ybase $ycap] {
        rect metal3 [expr {$x1 - 100}] [expr {$y - 100}] [expr {$x2 + 100}] [expr {$y + 100}]
    }
}

# Metal2 strap at yjoin from both VSS columns to every VSS riser
proc vss_strap {x1 x2 yjoin} {
    rect metal2 [expr {$x1 - 50}] [expr {$yjoin - 50}] [expr {$x2 + 50}] [expr {$yjoin + 50}]
    via 2 $x1 $yjoin
    via 2 $x2 $yjoin
    foreach x $::risers(VSS) {
        via 2 $x $yjoin
        reach VSS $x $yjoin
    }
}

proc mim {name x y} {
    box [expr {$x - 2386}] [expr {$y - 2240}] [expr {$x - 2386}] [expr {$y - 2240}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22 nx 1 ny 1
    if {$x > $::axis} {
        select cell $name
        sideways
    }
}
# Top plate tap at height y: a metal4 tab off the plate's outer side with the via 4 on
# it, because Magic's rules do not let a via 4 stand on the MIM contact.
proc tap {x y} {
    set out [expr {$x > $::axis ? 1 : -1}]
    set xv [expr {$x + $out * 2507}]
    rect metal4 [expr {min($x + $out * 2290, $xv)}] [expr {$y - 160}] [expr {max($x + $out * 2290, $xv)}] [expr {$y + 160}]
    via 4 $xv $y
    return $xv
}
# A dummy has its top plate shorted onto its bottom-plate contact, and its bottom plate
# taken sideways to the VSS column at xs.
proc dummy {x y xs} {
    set in [expr {$x > $::axis ? -1 : 1}]
    rect metal4 [expr {min($x + $in * 2000, $x + $in * 2300)}] [expr {$y - 200}] [expr {max($x + $in * 2000, $x + $in * 2300)}] [expr {$y + 200}]
    set edge [expr {$xs < $x ? $x - 2386 : $x + 2386}]
    rect metal3 [expr {min($xs, $edge)}] [expr {$y - 1000}] [expr {max($xs, $edge)}] [expr {$y + 1000}]
}

# PORTS AND OUTPUT
proc pin {net number x y layer halfx halfy} {
    box [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
    label $net c $layer
    port make $number
}
proc finish {block} {
    select top cell
    cd build/layout
    save $block
    gds write $block.gds
    quit -noprompt
}
