# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/virlo_oa.tcl
# Writes build/layout/virlo_oa.gds. Coordinates are in Magic's internal units of 5 nm.

set block virlo_oa
file mkdir build/layout
load $block -silent
snap internal
drc off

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

# LANES AND RISERS
# A lane is a metal2 strip across a row; a riser is a metal3 column in the channel on the
# left, one for each net that leaves a row. The VSS riser carries on down beside the
# capacitor array. The gates and the outputs are kept at opposite ends of every lane stack
# and of the channel, because their coupling is multiplied by the OA's gain.
set risers {GA GB VSS VDD VFOOT VTOP VTC VX VCMFB VBN VBP VCM SW_OA SW_OAB OUTN OUTP}
foreach net $risers { set riserx($net) [expr {100 + [lsearch $risers $net] * 200}] }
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
# Each entry: instance, model, W, L, fingers, nets of the strips from left to right,
# gate net, bulk net. Dummies have every terminal on their bulk, so LVS drops them.
set rows {
    {0 120 {
        {MF nfet_01v8 2 1 1 {VSS VFOOT} VCMFB VSS}
        {MDX nfet_01v8 0.5 4 1 {VX VSS} VX VSS}
        {MDY nfet_01v8 0.5 4 1 {VSS VCMFB} VCMFB VSS}
        {MSAN nfet_01v8 0.42 0.15 1 {GA OUTN} SW_OA VSS}
        {MSBN nfet_01v8 0.42 0.15 1 {OUTP GB} SW_OA VSS}
        {MDS10 nfet_01v8 0.5 4 1 {VD VS10} VBN VSS}
        {MDS20 nfet_01v8 0.5 4 1 {VS10 VS20} VBN VSS}
        {MDS30 nfet_01v8 0.5 4 1 {VS20 VSS} VBN VSS}
        {MDS31 nfet_01v8 0.5 4 1 {VSS VS21} VBN VSS}
        {MDS21 nfet_01v8 0.5 4 1 {VS21 VS11} VBN VSS}
        {MDS11 nfet_01v8 0.5 4 1 {VS11 VD} VBN VSS}
        {MDA nfet_01v8_lvt 1 4 1 {OUTN VD} OUTN VSS}
        {MDB nfet_01v8_lvt 1 4 1 {VD OUTP} OUTP VSS}
    }}
    {0 120 {
        {DNL nfet_01v8_lvt 8 2 2 {VSS VSS VSS} VSS VSS}
        {NA1 nfet_01v8_lvt 8 2 2 {VFOOT OUTN VFOOT} GA VSS}
        {NB1 nfet_01v8_lvt 8 2 2 {VFOOT OUTP VFOOT} GB VSS}
        {NB2 nfet_01v8_lvt 8 2 2 {VFOOT OUTP VFOOT} GB VSS}
        {NA2 nfet_01v8_lvt 8 2 2 {VFOOT OUTN VFOOT} GA VSS}
        {DNR nfet_01v8_lvt 8 2 2 {VSS VSS VSS} VSS VSS}
    }}
    {1 300 {
        {DPL pfet_01v8_lvt 12 3 2 {VTOP VTOP VTOP} VTOP VTOP}
        {PA1 pfet_01v8_lvt 12 3 2 {VTOP OUTN VTOP} GA VTOP}
        {PB1 pfet_01v8_lvt 12 3 2 {VTOP OUTP VTOP} GB VTOP}
        {PB2 pfet_01v8_lvt 12 3 2 {VTOP OUTP VTOP} GB VTOP}
        {PA2 pfet_01v8_lvt 12 3 2 {VTOP OUTN VTOP} GA VTOP}
        {DPR pfet_01v8_lvt 12 3 2 {VTOP VTOP VTOP} VTOP VTOP}
    }}
    {1 300 {
        {MT pfet_01v8_lvt 0.5 4 16 {VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD} VBP VDD}
        {MTC pfet_01v8_lvt 0.5 4 2 {VDD VTC VDD} VBP VDD}
        {MSAP pfet_01v8 0.42 0.15 1 {GA OUTN} SW_OAB VDD}
        {MSBP pfet_01v8 0.42 0.15 1 {OUTP GB} SW_OAB VDD}
    }}
    {1 300 {
        {MC1 pfet_01v8_lvt 1 2 1 {VTC VX} OUTP VTC}
        {MC2 pfet_01v8_lvt 1 2 1 {VX VTC} OUTN VTC}
        {MC3 pfet_01v8_lvt 1 2 1 {VTC VCMFB} VCM VTC}
        {MC4 pfet_01v8_lvt 1 2 1 {VCMFB VTC} VCM VTC}
        {MRA1 pfet_01v8 0.5 2 1 {GA OUTN} GA OUTN}
        {MRA2 pfet_01v8 0.5 2 1 {OUTN GA} OUTN OUTN}
        {MRB2 pfet_01v8 0.5 2 1 {GB OUTP} OUTP OUTP}
        {MRB1 pfet_01v8 0.5 2 1 {OUTP GB} GB OUTP}
    }}
}

set rowbase 24500
set left 4000
set lowest ""
set highest 0
foreach row $rows {
    lassign $row pmos gap devices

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
    foreach net $below { set lanebelow($net) [expr {$bottom - 150 - [lsearch $below $net] * 120}] }
    foreach net $above { set laneabove($net) [expr {$top + 150 + [lsearch $above $net] * 120}] }

    # Terminals
    array unset span
    foreach entry $devices {
        lassign $entry inst model w l nf strips gate body
        foreach net $strips i [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 $nf] {
            down $inst $i $lanebelow($net)
            lappend span(b,$net) [stripe $inst $i]
        }
        lappend span(a,$gate) {*}[up $inst $laneabove($gate)]
        bulk $inst $lanebelow($body)
        lappend span(b,$body) [expr {[dict get $::dev($inst) x] - [dict get $::dev($inst) ring]}]
    }
    foreach key [array names span] {
        lassign [split $key ,] side net
        set xs [lsort -integer $span($key)]
        set ylane [expr {$side eq "b" ? $lanebelow($net) : $laneabove($net)}]
        lane $net $ylane [lindex $xs 0] [lindex $xs end]
    }
    if {$lowest eq ""} { set lowest [expr {$bottom - 150 - [llength $below] * 120}] }
    set highest [expr {$top + 150 + [llength $above] * 120}]
    set rowbase $highest
    array unset lanebelow
    array unset laneabove
}

# CAPACITOR ARRAY
# Four rows of four 0.98 pF units in common centroid (CA on A, CB on B), a dummy column at
# each end. Top plates go up to metal5 straps, one for GA and one for GB in every row;
# bottom plates go to metal3 tracks in the gaps, IN and REF in turn, so that every unit
# reaches its track without crossing another.
set pattern {{A B B A} {B A A B} {B A A B} {A B B A}}
set pitchx 5072
set pitchy 5480
set xvss $riserx(VSS)
set xin [expr {$xvss + 700}]
set ax [expr {$xin + 700 + 2386 + 300}]
set ay 3000
set xref [expr {$ax + 5 * $pitchx + 2386 + 700}]
set xvssr [expr {$xref + 700}]
set xga [expr {$xin + 350}]
set xgb [expr {$xref - 350}]

for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$ay + $r * $pitchy}]
    for {set c 0} {$c < 6} {incr c} {
        set xc [expr {$ax + $c * $pitchx}]
        box [expr {$xc - 2386}] [expr {$yc - 2240}] [expr {$xc - 2386}] [expr {$yc - 2240}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C${r}${c} w 22 l 22 nx 1 ny 1
        if {$c == 0 || $c == 5} {
            # dummy: top plate onto its own bottom plate, bottom plate to VSS
            rect metal4 [expr {$xc + 2000}] [expr {$yc - 200}] [expr {$xc + 2300}] [expr {$yc + 200}]
            set xs [expr {$c == 0 ? $xvss : $xvssr}]
            set edge [expr {$c == 0 ? $xc - 2386 : $xc + 2386}]
            rect metal3 [expr {min($xs, $edge)}] [expr {$yc - 1000}] [expr {max($xs, $edge)}] [expr {$yc + 1000}]
            continue
        }
        set kind [lindex $pattern $r [expr {$c - 1}]]
        set strap [expr {$kind eq "A" ? $yc + 1000 : $yc - 1000}]
        via 4 [expr {$xc - 146}] $strap
        # A units take the gap below in even rows, B units the gap below in odd rows
        set downward [expr {($kind eq "A") == ($r % 2 == 0)}]
        if {$downward} {
            rect metal3 [expr {$xc - 1000}] [expr {$yc - 2740}] [expr {$xc + 1000}] [expr {$yc - 2240}]
        } else {
            rect metal3 [expr {$xc - 1000}] [expr {$yc + 2240}] [expr {$xc + 1000}] [expr {$yc + 2740}]
        }
    }
    # metal5 straps across the row
    rect metal5 [expr {$xga - 160}] [expr {$yc + 1000 - 160}] [expr {$ax + 4 * $pitchx}] [expr {$yc + 1000 + 160}]
    rect metal5 [expr {$ax + $pitchx}] [expr {$yc - 1000 - 160}] [expr {$xgb + 160}] [expr {$yc - 1000 + 160}]
}

# Bottom plate tracks in the five gaps: IN, REF, IN, REF, IN
for {set g 0} {$g < 5} {incr g} {
    set yt [expr {$ay + $g * $pitchy - $pitchy / 2}]
    if {$g % 2 == 0} {
        rect metal3 [expr {$xin - 100}] [expr {$yt - 100}] [expr {$ax + 4 * $pitchx + 1000}] [expr {$yt + 100}]
        via 3 $xin $yt
    } else {
        rect metal3 [expr {$ax + $pitchx - 1000}] [expr {$yt - 100}] [expr {$xref + 100}] [expr {$yt + 100}]
        via 3 $xref $yt
    }
}
set ylow [expr {$ay - $pitchy / 2}]
set yhigh [expr {$ay + 4 * $pitchy - $pitchy / 2}]
rect metal4 [expr {$xin - 100}] [expr {$ylow - 100}] [expr {$xin + 100}] [expr {$yhigh + 100}]
rect metal4 [expr {$xref - 100}] [expr {$ylow + $pitchy - 100}] [expr {$xref + 100}] [expr {$yhigh - $pitchy + 100}]

# VSS columns on both sides, joined under the array
set ybase [expr {$ylow - 800}]
rect metal3 [expr {$xvssr - 100}] $ybase [expr {$xvssr + 100}] [expr {$ay + 3 * $pitchy + 1000}]
rect metal3 [expr {$xvss - 100}] [expr {$ybase - 100}] [expr {$xvssr + 100}] [expr {$ybase + 100}]

# GA and GB up to their risers
set ytop [expr {$yhigh + 600}]
rect metal5 [expr {$xga - 160}] [expr {$ay + 1000 - 160}] [expr {$xga + 160}] [expr {$ytop + 160}]
rect metal5 [expr {$xga - 160}] [expr {$ytop - 160}] [expr {$riserx(GA) + 160}] [expr {$ytop + 160}]
rect metal5 [expr {$xgb - 160}] [expr {$ay - 1000 - 160}] [expr {$xgb + 160}] [expr {$ytop + 900}]
rect metal5 [expr {$riserx(GB) - 160}] [expr {$ytop + 900 - 320}] [expr {$xgb + 160}] [expr {$ytop + 900}]
foreach {net yv} [list GA $ytop GB [expr {$ytop + 740}]] {
    via 4 $riserx($net) $yv
    via 3 $riserx($net) $yv
    via 2 $riserx($net) $yv
}
set riserlow [expr {$ytop - 200}]

# RISERS
foreach net $risers {
    set y1 [expr {$net eq "VSS" ? $ybase - 100 : $riserlow}]
    rect metal3 [expr {$riserx($net) - 40}] $y1 [expr {$riserx($net) + 40}] [expr {$highest + 100}]
}

# PORTS
set order {VDD VSS IN REF OUTP OUTN VBP VBN VCM SW_OA SW_OAB}
foreach net $order {
    switch $net {
        IN { box [expr {$xin - 100}] [expr {$yhigh - 100}] [expr {$xin + 100}] [expr {$yhigh + 100}]; set layer metal4 }
        REF { box [expr {$xref - 100}] [expr {$yhigh - $pitchy - 100}] [expr {$xref + 100}] [expr {$yhigh - $pitchy + 100}]; set layer metal4 }
        default { box [expr {$riserx($net) - 40}] [expr {$highest - 100}] [expr {$riserx($net) + 40}] [expr {$highest + 100}]; set layer metal3 }
    }
    label $net c $layer
    port make [expr {[lsearch $order $net] + 1}]
}

# OUTPUT
select top cell
cd build/layout
save $block
gds write $block.gds
quit -noprompt
