# Drawing helpers shared by the block scripts: kit transistors in guard-ringed rows, their
# strips and gates brought to metal2 lanes, and the lanes joined to metal3 risers in a channel
# on the left. Coordinates are in Magic's internal units of 5 nm. A script sets `risers`
# (nets in channel order) before it calls rows.

proc um {value} { return [expr {int(round($value * 200))}] }
proc rect {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; paint $layer }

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

# DEVICES
# Every transistor is a kit cell with its own guard ring, contacted on its left and right
# sides. Source and drain strips are brought down, and gate contacts up, to horizontal
# metal2 lanes above and below each row.
proc mos {inst model w l nf left y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 1 topc 1 botc 0 \
        full_metal 1 viagl 100 viagr 100 viagb 0 viagt 0
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to $left [expr {$y - $height / 2}]
    set x [expr {$left + $width / 2}]
    set pitch [expr {[um $l] + 58}]
    set pmos [string match p* $model]
    set half [expr {[um $w] / 2}]
    set shift [expr {$pmos ? 36 : 31}]
    set ::dev($inst) [dict create x $x y $y nf $nf pitch $pitch \
        bottom [expr {$y - $half - $shift}] \
        gate [expr {$y + $half - $shift + ($pmos ? 41 : 32)}] \
        ring [expr {$nf * $pitch / 2 + 29 + 85}] \
        ringlow [expr {$y - $half - ($pmos ? 61 : 57) - 64}] \
        cellbottom [expr {$y - $height / 2}] celltop [expr {$y + $height / 2}]]
    return [expr {$left + $width}]
}
proc stripe {inst i} {
    set d $::dev($inst)
    return [expr {[dict get $d x] + ($i * 2 - [dict get $d nf]) * [dict get $d pitch] / 2}]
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
    set d $::dev($inst)
    set fingers {}
    for {set k 0} {$k < [dict get $d nf]} {incr k} {
        set x [expr {([stripe $inst $k] + [stripe $inst [expr {$k + 1}]]) / 2}]
        rect metal1 [expr {$x - 23}] [dict get $d gate] [expr {$x + 23}] [expr {$lane + 32}]
        via 1 $x $lane
        lappend fingers $x
    }
    return $fingers
}
# Guard ring, left side, down to a lane
proc bulk {inst lane} {
    set d $::dev($inst)
    set x [expr {[dict get $d x] - [dict get $d ring]}]
    rect metal1 [expr {$x - 23}] [expr {$lane - 32}] [expr {$x + 23}] [expr {[dict get $d ringlow] + 40}]
    via 1 $x $lane
}

# LANES
proc byrisers {a b} {
    set i [lsearch $::risers $a]
    set j [lsearch $::risers $b]
    if {$i < 0} { set i 8 }
    if {$j < 0} { set j 8 }
    return [expr {$i - $j}]
}
proc lane {net y x1 x2} {
    if {[info exists ::riserx($net)]} {
        set x1 $::riserx($net)
        via 2 $x1 $y
    }
    rect metal2 [expr {$x1 - 40}] [expr {$y - 30}] [expr {$x2 + 40}] [expr {$y + 30}]
}

# ROWS
# Each row: the gap between cells, and entries of instance, model, W, L, fingers,
# nets of the strips from left to right, gate net, bulk net. Dummies have every terminal on
# their bulk, so LVS drops them. Returns the top of the last row's lanes.
proc rows {rows rowbase left} {
    set highest 0
    foreach row $rows {
        lassign $row gap devices

        # Place the row on a common centre line
        set tallest 0
        set nets {}
        foreach entry $devices {
            set tallest [expr {max($tallest, [um [lindex $entry 2]])}]
            foreach net [concat [lindex $entry 5] [lindex $entry 7]] { if {$net ni $nets} { lappend nets $net } }
        }
        set y [expr {$rowbase + 450 + [llength $nets] * 120 + $tallest / 2 + 700}]
        set x $left
        foreach entry $devices {
            lassign $entry inst model w l nf
            set x [expr {[mos $inst $model $w $l $nf $x $y] + $gap}]
        }
        set bottom [tcl::mathfunc::min {*}[lmap e $devices {dict get $::dev([lindex $e 0]) cellbottom}]]
        set top [tcl::mathfunc::max {*}[lmap e $devices {dict get $::dev([lindex $e 0]) celltop}]]

        # Lanes below for strips and rings, above for gates
        set below {}
        set above {}
        foreach entry $devices {
            foreach net [concat [lindex $entry 5] [lindex $entry 7]] { if {$net ni $below} { lappend below $net } }
            if {[lindex $entry 6] ni $above} { lappend above [lindex $entry 6] }
        }
        set below [lsort -command byrisers $below]
        set above [lsort -command byrisers $above]
        foreach net $below { set below_y($net) [expr {$bottom - 150 - [lsearch $below $net] * 120}] }
        foreach net $above { set above_y($net) [expr {$top + 150 + [lsearch $above $net] * 120}] }

        # Terminals
        array unset span
        foreach entry $devices {
            lassign $entry inst model w l nf strips gate body
            set i 0
            foreach net $strips {
                down $inst $i $below_y($net)
                lappend span(b,$net) [stripe $inst $i]
                incr i
            }
            lappend span(a,$gate) {*}[up $inst $above_y($gate)]
            bulk $inst $below_y($body)
            lappend span(b,$body) [expr {[dict get $::dev($inst) x] - [dict get $::dev($inst) ring]}]
        }
        foreach key [array names span] {
            lassign [split $key ,] side net
            set xs [lsort -integer $span($key)]
            set ylane [expr {$side eq "b" ? $below_y($net) : $above_y($net)}]
            lane $net $ylane [lindex $xs 0] [lindex $xs end]
        }
        set highest [expr {$top + 150 + [llength $above] * 120}]
        set rowbase $highest
        array unset below_y
        array unset above_y
    }
    return $highest
}

# CAPACITOR UNITS
# A 22 x 22 um MIM unit centred on (x, y); a dummy has its top plate shorted onto its own
# bottom plate, and its bottom plate taken sideways to the VSS column at xs.
proc mim {name x y} {
    box [expr {$x - 2386}] [expr {$y - 2240}] [expr {$x - 2386}] [expr {$y - 2240}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22 nx 1 ny 1
}
proc dummy {x y xs} {
    rect metal4 [expr {$x + 2000}] [expr {$y - 200}] [expr {$x + 2300}] [expr {$y + 200}]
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
