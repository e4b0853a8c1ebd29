# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/virlo_amp2.tcl
# Writes build/layout/virlo_amp2.gds. Coordinates are in Magic's internal units of 5 nm.

set block virlo_amp2
file mkdir build/layout
load $block -silent
snap internal
drc off

source [file join [file dirname [info script]] rows.tcl]

# LANES AND RISERS
# The summing nodes and the first-stage outputs take the left of the channel and the near
# end of every lane stack, the outputs the far end, because stray coupling from SP (SN)
# to OUTP (OUTN) works against Cf and from X1 (X2) to the outputs against the Miller
# capacitors. X1 and X2 flank SP and SN on their own sides, so no crossed pair (SP with
# X2, SN with X1) runs side by side. VSS is last and carries on down beside the array.
set risers {X1 SP SN X2 VDD CMD CMFB VBN VCM SW_AMP2 SW_AMP2B VBP OUTP OUTN VSS}
foreach net $risers { set riserx($net) [expr {100 + [lsearch $risers $net] * 200}] }

# CAPACITOR ARRAY
# Two rows of six 0.98 pF units in common centroid, a dummy column at each end. Cin is
# four units on each side (IP, IN), Cf one (FP, FN), the Miller capacitors one (CP, CN).
# Top plates go to metal5 straps. The bottom plates of Cin reach tracks below and above
# the array, and those of Cf and the Miller capacitors leave through the middle gap.
set pattern {{IP IN FN FP IN IP} {IN IP CP CN IP IN}}
array set topnet {IP SP IN SN FP SP FN SN CP X1 CN X2}
array set strapdy {SP 1000 SN -1000 X1 1800 X2 1800}
set pitchx 5072
set pitchy 5480
set xvss $riserx(VSS)
set xinp [expr {$xvss + 700}]
set xsp [expr {$xinp + 350}]
set ax [expr {$xinp + 700 + 2386 + 300}]
set ay 4000
set xinn [expr {$ax + 7 * $pitchx + 2386 + 700}]
set xsn [expr {$xinn - 350}]
set xvssr [expr {$xinn + 700}]
proc column {k} { return [expr {$::ax + $k * $::pitchx}] }

for {set r 0} {$r < 2} {incr r} {
    set yc [expr {$ay + $r * $pitchy}]
    for {set k 0} {$k < 8} {incr k} {
        set xc [column $k]
        mim C${r}${k} $xc $yc
        if {$k == 0 || $k == 7} {
            dummy $xc $yc [expr {$k == 0 ? $xvss : $xvssr}]
            continue
        }
        set unit [lindex $pattern $r [expr {$k - 1}]]
        set net $topnet($unit)
        set strap [expr {$yc + $strapdy($net)}]
        via 4 [expr {$xc - 146}] $strap
        lappend taps($net,$r) [expr {$xc - 146}]
    }
}

# Top plate straps: SP out to the left column, SN out to the right one
for {set r 0} {$r < 2} {incr r} {
    set yc [expr {$ay + $r * $pitchy}]
    set ys [expr {$yc + $strapdy(SP)}]
    rect metal5 [expr {$xsp - 160}] [expr {$ys - 160}] [expr {[lindex $taps(SP,$r) end] + 160}] [expr {$ys + 160}]
    set ys [expr {$yc + $strapdy(SN)}]
    rect metal5 [expr {[lindex $taps(SN,$r) 0] - 160}] [expr {$ys - 160}] [expr {$xsn + 160}] [expr {$ys + 160}]
}

# Bottom plates of Cin. Below the array INN takes the near track on metal4 and INP the far
# one on metal3; above it the two swap. Far units reach their track beside the near one.
set edge0 [expr {$ay - 2240}]
set edge1 [expr {$ay + $pitchy + 2240}]
set yinn0 [expr {$edge0 - 300}]
set yinp0 [expr {$edge0 - 800}]
set yinp1 [expr {$edge1 + 300}]
set yinn1 [expr {$edge1 + 800}]
foreach k {2 5} {
    set xc [column $k]
    rect metal3 [expr {$xc - 1000}] [expr {$yinn0 - 100}] [expr {$xc + 1000}] $edge0
    via 3 $xc $yinn0
    rect metal3 [expr {$xc - 1000}] $edge1 [expr {$xc + 1000}] [expr {$yinp1 + 100}]
    via 3 $xc $yinp1
}
foreach k {1 6} {
    set xc [column $k]
    rect metal3 [expr {$xc - 1000}] [expr {$yinp0 - 100}] [expr {$xc + 1000}] $edge0
    rect metal3 [expr {$xc - 1000}] $edge1 [expr {$xc + 1000}] [expr {$yinn1 + 100}]
}
rect metal4 [expr {[column 2] - 1000}] [expr {$yinn0 - 100}] [expr {$xinn + 100}] [expr {$yinn0 + 100}]
rect metal3 [expr {$xinp - 100}] [expr {$yinp0 - 100}] [expr {[column 6] + 1000}] [expr {$yinp0 + 100}]
rect metal4 [expr {$xinp - 100}] [expr {$yinp1 - 100}] [expr {[column 5] + 1000}] [expr {$yinp1 + 100}]
rect metal3 [expr {[column 1] - 1000}] [expr {$yinn1 - 100}] [expr {$xinn + 100}] [expr {$yinn1 + 100}]
via 3 $xinp $yinp0
via 3 $xinn $yinn1
rect metal4 [expr {$xinp - 100}] [expr {$yinp0 - 100}] [expr {$xinp + 100}] [expr {$yinp1 + 100}]
rect metal4 [expr {$xinn - 100}] [expr {$yinn0 - 100}] [expr {$xinn + 100}] [expr {$yinn1 + 100}]

# Bottom plates of Cf and the Miller capacitors. Column 3 joins FN and CP on OUTP, column
# 4 joins FP and CN on OUTN, and both leave through the middle gap on metal2.
set gaplow [expr {$ay + 2240}]
set gaphigh [expr {$ay + $pitchy - 2240}]
set youtn [expr {($gaplow + $gaphigh) / 2 - 200}]
set youtp [expr {($gaplow + $gaphigh) / 2 + 200}]
foreach {k net y} [list 3 OUTP $youtp 4 OUTN $youtn] {
    set xc [column $k]
    rect metal3 [expr {$xc - 1000}] $gaplow [expr {$xc + 1000}] $gaphigh
    via 2 $xc $y
    rect metal2 [expr {$riserx($net) - 40}] [expr {$y - 50}] [expr {$xc + 40}] [expr {$y + 50}]
    via 2 $riserx($net) $y
    set riserlow($net) [expr {$y - 40}]
}

# VSS columns on both sides, joined under the array
set ybase [expr {$yinp0 - 500}]
rect metal3 [expr {$xvssr - 100}] $ybase [expr {$xvssr + 100}] [expr {$ay + $pitchy + 1000}]
rect metal3 [expr {$xvss - 100}] [expr {$ybase - 100}] [expr {$xvssr + 100}] [expr {$ybase + 100}]
set riserlow(VSS) [expr {$ybase - 100}]

# Top plate nets up and over to their risers. Each level lies above every column that
# it crosses: SP from the left column lowest, then X1, X2, and SN from the right column.
# Neighbouring levels are on the same side of the amplifier.
set ylevel [expr {$yinn1 + 800}]
set xcolumn(SP) $xsp
set xcolumn(X1) [expr {[column 3] - 146}]
set xcolumn(X2) [expr {[column 4] - 146}]
set xcolumn(SN) $xsn
set ycolumn(SP) [expr {$ay + $strapdy(SP)}]
set ycolumn(SN) [expr {$ay + $strapdy(SN)}]
set ycolumn(X1) [expr {$ay + $pitchy + $strapdy(X1)}]
set ycolumn(X2) $ycolumn(X1)
foreach net {SP X1 X2 SN} {
    set x $xcolumn($net)
    rect metal5 [expr {$x - 160}] [expr {$ycolumn($net) - 160}] [expr {$x + 160}] [expr {$ylevel + 160}]
    rect metal5 [expr {$riserx($net) - 160}] [expr {$ylevel - 160}] [expr {$x + 160}] [expr {$ylevel + 160}]
    via 4 $riserx($net) $ylevel
    via 3 $riserx($net) $ylevel
    set riserlow($net) [expr {$ylevel - 100}]
    incr ylevel 700
}

# ROWS
# The lowest row holds the second-stage sinks and the CMFB sense pairs, with the NMOS
# switches at its ends. The input pair sits in the middle row in common centroid with
# dummies, its tail split to both ends and the start-up sinks outside. Every PMOS is in
# the top row, mirrored about the load diodes.
set rows {
    {120 {
        {MSN nfet_01v8 0.42 0.15 1 {OUTP SN} SW_AMP2 VSS}
        {M7 nfet_01v8 0.5 4 4 {VSS OUTP VSS OUTP VSS} VBN VSS}
        {M17 nfet_01v8 0.5 4 1 {VSS CTA} VBN VSS}
        {M14 nfet_01v8 2 2 1 {CMD CTA} VCM VSS}
        {M13 nfet_01v8 2 2 1 {CTA CMFB} OUTP VSS}
        {M15 nfet_01v8 2 2 1 {CMFB CTB} OUTN VSS}
        {M16 nfet_01v8 2 2 1 {CTB CMD} VCM VSS}
        {M18 nfet_01v8 0.5 4 1 {CTB VSS} VBN VSS}
        {M8 nfet_01v8 0.5 4 4 {VSS OUTN VSS OUTN VSS} VBN VSS}
        {MSP nfet_01v8 0.42 0.15 1 {SP OUTN} SW_AMP2 VSS}
    }}
    {120 {
        {MKSA nfet_01v8 0.5 20 1 {VSS KA} VBN VSS}
        {MKA nfet_01v8 0.42 0.15 1 {KA X1} SW_AMP2 VSS}
        {M0A nfet_01v8 0.5 4 1 {VSS TAIL} VBN VSS}
        {DL nfet_01v8 4 4 1 {VSS VSS} VSS VSS}
        {M1A nfet_01v8 4 4 1 {X1 TAIL} SP VSS}
        {M2A nfet_01v8 4 4 1 {TAIL X2} SN VSS}
        {M2B nfet_01v8 4 4 1 {X2 TAIL} SN VSS}
        {M1B nfet_01v8 4 4 1 {TAIL X1} SP VSS}
        {DR nfet_01v8 4 4 1 {VSS VSS} VSS VSS}
        {M0B nfet_01v8 0.5 4 1 {TAIL VSS} VBN VSS}
        {MKB nfet_01v8 0.42 0.15 1 {X2 KB} SW_AMP2 VSS}
        {MKSB nfet_01v8 0.5 20 1 {KB VSS} VBN VSS}
    }}
    {300 {
        {MRP1 pfet_01v8 0.42 1 1 {SP RP} SP SP}
        {MRP2 pfet_01v8 0.42 1 1 {RP OUTN} OUTN OUTN}
        {MSPB pfet_01v8 0.42 0.15 1 {SP OUTN} SW_AMP2B VDD}
        {M6 pfet_01v8 4 1 1 {OUTN VDD} X2 VDD}
        {M4 pfet_01v8 1 8 1 {X2 VDD} CMFB VDD}
        {M12 pfet_01v8 1 8 1 {CMD VDD} CMD VDD}
        {M11 pfet_01v8 1 8 1 {VDD CMFB} CMFB VDD}
        {M3 pfet_01v8 1 8 1 {VDD X1} CMFB VDD}
        {M5 pfet_01v8 4 1 1 {VDD OUTP} X1 VDD}
        {MSNB pfet_01v8 0.42 0.15 1 {OUTP SN} SW_AMP2B VDD}
        {MRN2 pfet_01v8 0.42 1 1 {OUTP RN} OUTP OUTP}
        {MRN1 pfet_01v8 0.42 1 1 {RN SN} SN SN}
    }}
}

set rowbase [expr {$ylevel - 400}]
set highest [rows $rows $rowbase [expr {$riserx(VSS) + 1100}]]

# RISERS
# VBP reaches no device in this cell, so its riser only carries the port label.
foreach net $risers {
    set y1 [expr {[info exists riserlow($net)] ? $riserlow($net) : $rowbase}]
    rect metal3 [expr {$riserx($net) - 40}] $y1 [expr {$riserx($net) + 40}] [expr {$highest + 100}]
}

# PORTS
set order {VDD VSS INP INN OUTP OUTN VBP VBN VCM SW_AMP2 SW_AMP2B}
foreach net $order {
    set number [expr {[lsearch $order $net] + 1}]
    switch $net {
        INP { pin $net $number $xinp $yinp1 metal4 100 100 }
        INN { pin $net $number $xinn $yinn1 metal4 100 100 }
        default { pin $net $number $riserx($net) $highest metal3 40 100 }
    }
}

finish $block
