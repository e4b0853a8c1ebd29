# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/virlo_oa.tcl
# Writes build/layout/virlo_oa.gds. Coordinates are in Magic's internal units of 5 nm.

set block virlo_oa
file mkdir build/layout
load $block -silent
snap internal
drc off

source [file join [file dirname [info script]] rows.tcl]

# LANES AND RISERS
# A lane is a metal2 strip across a row; a riser is a metal3 column in the channel on the
# left, one for each net that leaves a row. The VSS riser carries on down beside the
# capacitor array. The gates and the outputs are kept at opposite ends of every lane stack
# and of the channel, because their coupling is multiplied by the OA's gain.
set risers {GA GB VSS VDD VFOOT VTOP VTC VX VCMFB VBN VBP VCM SW_OA SW_OAB OUTN OUTP}
foreach net $risers { set riserx($net) [expr {100 + [lsearch $risers $net] * 200}] }

# ROWS
set rows {
    {120 {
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
        {MT pfet_01v8_lvt 0.5 4 16 {VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD VTOP VDD} VBP VDD}
        {MTC pfet_01v8_lvt 0.5 4 2 {VDD VTC VDD} VBP VDD}
        {MSAP pfet_01v8 0.42 0.15 1 {GA OUTN} SW_OAB VDD}
        {MSBP pfet_01v8 0.42 0.15 1 {OUTP GB} SW_OAB VDD}
    }}
    {300 {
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

set highest [rows $rows 24500 4000]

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
        mim C${r}${c} $xc $yc
        if {$c == 0 || $c == 5} {
            dummy $xc $yc [expr {$c == 0 ? $xvss : $xvssr}]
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
    set number [expr {[lsearch $order $net] + 1}]
    switch $net {
        IN { pin $net $number $xin $yhigh metal4 100 100 }
        REF { pin $net $number $xref [expr {$yhigh - $pitchy}] metal4 100 100 }
        default { pin $net $number $riserx($net) $highest metal3 40 100 }
    }
}

finish $block
