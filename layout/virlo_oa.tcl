# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/virlo_oa.tcl
# Writes build/layout/virlo_oa.gds. Coordinates are in Magic's internal units of 5 nm.

set block virlo_oa
file mkdir build/layout
load $block -silent
snap internal
drc off

source [file join [file dirname [info script]] rows.tcl]

# HALVES, LANES AND RISERS
# Half A (GA, OUTN) is drawn on the left and half B on the right. The gates and the
# outputs are kept at opposite ends of every lane stack and of each channel, because their
# coupling is multiplied by the OA's gain.
halves {GA GB OUTN OUTP IN REF VS10 VS11 VS20 VS21}
set switches {SW_OA SW_OAB}
set lanes {GA VDD VFOOT VTOP VTC VX VCMFB VD VS10 VS20 VBN VBP VCM SW_OA SW_OAB VSS OUTN}
set channel {VSS GA VDD VFOOT VTOP VTC VX VCMFB VBN VBP VCM VSS SW_OA VSS SW_OAB VSS OUTN}

# ROWS
# Each row mirrors about the axis. The switches sit at the ends next to their antenna
# diodes, the inverters are common-centroid, and the shared CMFB devices are central.
set rows {
    {120 {
        {MSAN nfet_01v8 0.42 0.15 1 {GA OUTN} SW_OA VSS}
        {DSAN diode 0.45 0.45 1 {} SW_OA VSS}
        {MDA nfet_01v8_lvt 1 4 1 {OUTN VD} OUTN VSS}
        {MDS10 nfet_01v8 0.5 4 1 {VD VS10} VBN VSS}
        {MDS20 nfet_01v8 0.5 4 1 {VS10 VS20} VBN VSS}
        {MDS30 nfet_01v8 0.5 4 1 {VS20 VSS} VBN VSS}
        {MDX nfet_01v8 0.5 4 1 {VX VSS} VX VSS}
        {MF nfet_01v8 2 1 1 {VSS VFOOT} VCMFB VSS}
        {MDY nfet_01v8 0.5 4 1 {VSS VCMFB} VCMFB VSS}
        {MDS31 nfet_01v8 0.5 4 1 {VSS VS21} VBN VSS}
        {MDS21 nfet_01v8 0.5 4 1 {VS21 VS11} VBN VSS}
        {MDS11 nfet_01v8 0.5 4 1 {VS11 VD} VBN VSS}
        {MDB nfet_01v8_lvt 1 4 1 {VD OUTP} OUTP VSS}
        {DSBN diode 0.45 0.45 1 {} SW_OA VSS}
        {MSBN nfet_01v8 0.42 0.15 1 {OUTP GB} SW_OA VSS}
    }}
    {120 {
        {DNL nfet_01v8_lvt 8 2 2 {VSS VSS VSS} VSS VSS}
        {NA1 nfet_01v8_lvt 8 2 2 {VFOOT OUTN VFOOT} GA VSS}
        {NB1 nfet_01v8_lvt 8 2 2 {VFOOT OUTP VFOOT} GB VSS}
        {NB2 nfet_01v8_lvt 8 2 2 {VFOOT OUTP VFOOT} GB VSS}
        {NA2 nfet_01v8_lvt 8 2 2 {VFOOT OUTN VFOOT} GA VSS}
        {DNR nfet_01v8_lvt 8 2 2 {VSS VSS VSS} VSS VSS}
    }}
    {300 {
        {DPL pfet_01v8_lvt 12 3 2 {VTOP VTOP VTOP} VTOP VTOP}
        {PA1 pfet_01v8_lvt 12 3 2 {VTOP OUTN VTOP} GA VTOP}
        {PB1 pfet_01v8_lvt 12 3 2 {VTOP OUTP VTOP} GB VTOP}
        {PB2 pfet_01v8_lvt 12 3 2 {VTOP OUTP VTOP} GB VTOP}
        {PA2 pfet_01v8_lvt 12 3 2 {VTOP OUTN VTOP} GA VTOP}
        {DPR pfet_01v8_lvt 12 3 2 {VTOP VTOP VTOP} VTOP VTOP}
    }}
    {300 {
        {MSAP pfet_01v8 0.42 0.15 1 {GA OUTN} SW_OAB VDD}
        {DSAP diode 0.45 0.45 1 {} SW_OAB VSS}
        {MTC0 pfet_01v8_lvt 0.5 4 1 {VDD VTC} VBP VDD}
        {MT pfet_01v8_lvt 0.5 4 16 {VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD} VBP VDD}
        {MTC1 pfet_01v8_lvt 0.5 4 1 {VTC VDD} VBP VDD}
        {DSBP diode 0.45 0.45 1 {} SW_OAB VSS}
        {MSBP pfet_01v8 0.42 0.15 1 {OUTP GB} SW_OAB VDD}
    }}
    {300 {
        {MRA1 pfet_01v8 0.5 2 1 {GA OUTN} GA OUTN}
        {MRA2 pfet_01v8 0.5 2 1 {OUTN GA} OUTN OUTN}
        {MC2 pfet_01v8_lvt 1 2 1 {VX VTC} OUTN VTC}
        {MC4 pfet_01v8_lvt 1 2 1 {VCMFB VTC} VCM VTC}
        {MC3 pfet_01v8_lvt 1 2 1 {VTC VCMFB} VCM VTC}
        {MC1 pfet_01v8_lvt 1 2 1 {VTC VX} OUTP VTC}
        {MRB2 pfet_01v8 0.5 2 1 {GB OUTP} OUTP OUTP}
        {MRB1 pfet_01v8 0.5 2 1 {OUTP GB} GB OUTP}
    }}
}

# CAPACITOR ARRAY
# Four rows of four 0.98 pF units in a checkerboard (CA on A, CB on B), which is common
# centroid and mirrors onto itself with A and B swapped, and a dummy column at each end.
# Top plates go to metal5 straps, GA above and GB below the middle of every row. Bottom
# plates go to metal3 tracks in the gaps: IN units up to the lower track of the gap above,
# REF units down to the upper track of the gap below.
set pattern {{A B A B} {B A B A} {A B A B} {B A B A}}
set pitchx 5200
set pitchy 5800
set axis [expr {3386 + 900 + 5 * $pitchx / 2}]
proc column {c} { return [expr {$::axis + (2 * $c - 5) * $::pitchx / 2}] }
set xin [expr {[column 0] - 3386}]
set xga [expr {$xin + 350}]
set xvss [expr {$xin - 700}]
set xref [mirror $xin]
set xgb [mirror $xga]
set xvssr [mirror $xvss]
set ay 3000
proc gap {g} { return [expr {$::ay + $g * $::pitchy - $::pitchy / 2}] }

for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$ay + $r * $pitchy}]
    set taps(A) {}
    set taps(B) {}
    for {set c 0} {$c < 6} {incr c} {
        set xc [column $c]
        mim C${r}${c} $xc $yc
        if {$c == 0 || $c == 5} {
            dummy $xc $yc [expr {$c == 0 ? $xvss : $xvssr}]
            continue
        }
        set kind [lindex $pattern $r [expr {$c - 1}]]
        if {$kind eq "A"} {
            lappend taps(A) [tap $xc [expr {$yc + 1000}]]
            set track [expr {[gap [expr {$r + 1}]] - 250}]
            rect metal3 [expr {$xc - 1000}] [expr {$yc + 2240}] [expr {$xc + 1000}] [expr {$track + 100}]
            lappend reachin([expr {$r + 1}]) [expr {$xc + 1000}]
        } else {
            lappend taps(B) [tap $xc [expr {$yc - 1000}]]
            set track [expr {[gap $r] + 250}]
            rect metal3 [expr {$xc - 1000}] [expr {$track - 100}] [expr {$xc + 1000}] [expr {$yc - 2240}]
            lappend reachref($r) [expr {$xc - 1000}]
        }
    }
    # metal5 straps across the row
    rect metal5 [expr {$xga - 160}] [expr {$yc + 1000 - 160}] [expr {[highest $taps(A)] + 160}] [expr {$yc + 1000 + 160}]
    rect metal5 [expr {[lowest $taps(B)] - 160}] [expr {$yc - 1000 - 160}] [expr {$xgb + 160}] [expr {$yc - 1000 + 160}]
}

# Bottom plate tracks and their metal4 columns
for {set g 1} {$g <= 4} {incr g} {
    set yt [expr {[gap $g] - 250}]
    rect metal3 [expr {$xin - 100}] [expr {$yt - 100}] [highest $reachin($g)] [expr {$yt + 100}]
    via 3 $xin $yt
}
for {set g 0} {$g <= 3} {incr g} {
    set yt [expr {[gap $g] + 250}]
    rect metal3 [lowest $reachref($g)] [expr {$yt - 100}] [expr {$xref + 100}] [expr {$yt + 100}]
    via 3 $xref $yt
}
set yinlow [expr {[gap 1] - 250}]
set yinhigh [expr {[gap 4] - 250}]
rect metal4 [expr {$xin - 100}] [expr {$yinlow - 100}] [expr {$xin + 100}] [expr {$yinhigh + 100}]
rect metal4 [expr {$xref - 100}] [expr {[gap 0] + 250 - 100}] [expr {$xref + 100}] [expr {[gap 3] + 250 + 100}]

# GA and GB columns at the outer edges, both from the lowest strap
set ytop [expr {[gap 4] + 1100}]
rect metal5 [expr {$xga - 160}] [expr {$ay - 1000 - 160}] [expr {$xga + 160}] [expr {$ytop + 160}]
rect metal5 [expr {$xgb - 160}] [expr {$ay - 1000 - 160}] [expr {$xgb + 160}] [expr {$ytop + 160}]

# VSS columns on both sides, joined under and over the array, so that the outer tracks of
# IN and REF have the same neighbours
set ybase [expr {[gap 0] - 500}]
set ycap [expr {[gap 4] + 500}]
set yjoin [expr {$ytop + 800}]
vss_frame $xvss $xvssr $ybase $ycap $yjoin

# CHANNELS
# Each channel stands just outside the widest row. GA and GB hop over on metal5 from their
# columns, and a metal2 strap joins the array's VSS column to every VSS riser.
set halfrow [measure $rows]
channel $channel [expr {$axis - $halfrow - 400}]
foreach net {GA GB} xcolumn [list $xga $xgb] {
    set xr [lindex $risers($net) 0]
    rect metal5 [expr {min($xcolumn, $xr) - 160}] [expr {$ytop - 160}] [expr {max($xcolumn, $xr) + 160}] [expr {$ytop + 160}]
    via 4 $xr $ytop
    via 3 $xr $ytop
    reach $net $xr $ytop
}
vss_strap $xvss $xvssr $yjoin

# DEVICES
set highest [rows $rows [expr {$yjoin + 400}]]

# RISERS AND PORTS
set order {VDD VSS IN REF OUTP OUTN VBP VBN VCM SW_OA SW_OAB}
risers [expr {$highest + 100}] $order
foreach net $order {
    set number [expr {[lsearch $order $net] + 1}]
    switch $net {
        IN { pin $net $number $xin $yinhigh metal4 100 100 }
        REF { pin $net $number $xref [expr {[gap 3] + 250}] metal4 100 100 }
        default { pin $net $number [lindex $risers($net) 0] [expr {$highest + 100}] metal3 40 100 }
    }
}

finish $block
