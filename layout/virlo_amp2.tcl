# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/virlo_amp2.tcl
# Writes build/layout/virlo_amp2.gds. Coordinates are in Magic's internal units of 5 nm.

set block virlo_amp2
file mkdir build/layout
load $block -silent
snap internal
drc off

source [file join [file dirname [info script]] rows.tcl]

# HALVES, LANES AND RISERS
# The left half holds SN with the outputs that feed back to it (OUTP) and X1, which drives
# OUTP; the right half mirrors it. The summing nodes take the near end of every lane stack
# and the outputs the far end, because stray coupling from SN to OUTN or from X1 to OUTN
# works against Cf and the Miller capacitors. VDD parts SN from X1 in the channel, since
# coupling from X1 into SN is positive feedback.
halves {SN SP X1 X2 OUTP OUTN INN INP RN RP KA KB CTA CTB}
set switches {SW_AMP2 SW_AMP2B}
set lanes {SN VDD X1 CMD CMFB TAIL CTA KA RN VBN VCM SW_AMP2 SW_AMP2B VSS OUTP}
set channel {SN VDD X1 CMD CMFB VBN VCM VSS SW_AMP2 VSS SW_AMP2B VSS OUTP}

# ROWS
# The lowest row holds the second-stage sinks and the CMFB sense pairs, with the NMOS
# switches at its ends. The input pair sits in the middle row in common centroid with
# dummies, its tail split to both ends and the start-up sinks outside. Every PMOS is in
# the top row, mirrored about the CMFB diodes. Each switch has an antenna diode beside it.
set rows {
    {120 {
        {MSN nfet_01v8 0.42 0.15 1 {OUTP SN} SW_AMP2 VSS}
        {DSN diode 0.45 0.45 1 {} SW_AMP2 VSS}
        {M7 nfet_01v8 0.5 4 4 {VSS OUTP VSS OUTP VSS} VBN VSS}
        {M17 nfet_01v8 0.5 4 1 {VSS CTA} VBN VSS}
        {M14 nfet_01v8 2 2 1 {CMD CTA} VCM VSS}
        {M13 nfet_01v8 2 2 1 {CTA CMFB} OUTP VSS}
        {M15 nfet_01v8 2 2 1 {CMFB CTB} OUTN VSS}
        {M16 nfet_01v8 2 2 1 {CTB CMD} VCM VSS}
        {M18 nfet_01v8 0.5 4 1 {CTB VSS} VBN VSS}
        {M8 nfet_01v8 0.5 4 4 {VSS OUTN VSS OUTN VSS} VBN VSS}
        {DSP diode 0.45 0.45 1 {} SW_AMP2 VSS}
        {MSP nfet_01v8 0.42 0.15 1 {SP OUTN} SW_AMP2 VSS}
    }}
    {120 {
        {MKSA nfet_01v8 0.5 20 1 {VSS KA} VBN VSS}
        {MKA nfet_01v8 0.42 0.15 1 {KA X1} SW_AMP2 VSS}
        {DKA diode 0.45 0.45 1 {} SW_AMP2 VSS}
        {M0A nfet_01v8 0.5 4 1 {VSS TAIL} VBN VSS}
        {DL nfet_01v8 4 4 1 {VSS VSS} VSS VSS}
        {M1A nfet_01v8 4 4 1 {X1 TAIL} SP VSS}
        {M2A nfet_01v8 4 4 1 {TAIL X2} SN VSS}
        {M2B nfet_01v8 4 4 1 {X2 TAIL} SN VSS}
        {M1B nfet_01v8 4 4 1 {TAIL X1} SP VSS}
        {DR nfet_01v8 4 4 1 {VSS VSS} VSS VSS}
        {M0B nfet_01v8 0.5 4 1 {TAIL VSS} VBN VSS}
        {DKB diode 0.45 0.45 1 {} SW_AMP2 VSS}
        {MKB nfet_01v8 0.42 0.15 1 {X2 KB} SW_AMP2 VSS}
        {MKSB nfet_01v8 0.5 20 1 {KB VSS} VBN VSS}
    }}
    {300 {
        {MRN1 pfet_01v8 0.42 1 1 {RN SN} SN SN}
        {MRN2 pfet_01v8 0.42 1 1 {OUTP RN} OUTP OUTP}
        {MSNB pfet_01v8 0.42 0.15 1 {OUTP SN} SW_AMP2B VDD}
        {DSNB diode 0.45 0.45 1 {} SW_AMP2B VSS}
        {M5 pfet_01v8 4 1 1 {VDD OUTP} X1 VDD}
        {M3 pfet_01v8 1 8 1 {VDD X1} CMFB VDD}
        {M11 pfet_01v8 1 8 1 {VDD CMFB} CMFB VDD}
        {M12 pfet_01v8 1 8 1 {CMD VDD} CMD VDD}
        {M4 pfet_01v8 1 8 1 {X2 VDD} CMFB VDD}
        {M6 pfet_01v8 4 1 1 {OUTN VDD} X2 VDD}
        {DSPB diode 0.45 0.45 1 {} SW_AMP2B VSS}
        {MSPB pfet_01v8 0.42 0.15 1 {SP OUTN} SW_AMP2B VDD}
        {MRP2 pfet_01v8 0.42 1 1 {RP OUTN} OUTN OUTN}
        {MRP1 pfet_01v8 0.42 1 1 {SP RP} SP SP}
    }}
}

# CAPACITOR ARRAY
# Two rows of six 0.98 pF units and a dummy column at each end. Cin is four units on each
# side (IP, IN), Cf one (FP, FN), the Miller capacitors one (CP, CN). The pattern mirrors
# onto itself with the halves swapped, and Cin is common centroid. Top plates go to metal5
# straps, SN below and SP above the middle of each row. The bottom plates of Cin reach
# tracks below and above the array, and those of Cf and the Miller capacitors join
# through the middle gap.
set pattern {{IP IN FN FP IP IN} {IN IP CP CN IN IP}}
array set topnet {IP SP IN SN FP SP FN SN CP X1 CN X2}
array set bottomnet {IP INP IN INN}
array set strapdy {SP 1000 SN -1000}
set pitchx 5200
set pitchy 5480
set axis [expr {3386 + 900 + 7 * $pitchx / 2}]
proc column {k} { return [expr {$::axis + (2 * $k - 7) * $::pitchx / 2}] }
set xinn [expr {[column 0] - 3386}]
set xsn [expr {$xinn + 350}]
set xvss [expr {$xinn - 700}]
set xinp [mirror $xinn]
set xsp [mirror $xsn]
set xvssr [mirror $xvss]
set ay 4000
set edge0 [expr {$ay - 2240}]
set edge1 [expr {$ay + $pitchy + 2240}]
set ynear(0) [expr {$edge0 - 300}]
set yfar(0) [expr {$edge0 - 800}]
set ynear(1) [expr {$edge1 + 300}]
set yfar(1) [expr {$edge1 + 800}]

for {set r 0} {$r < 2} {incr r} {
    set yc [expr {$ay + $r * $pitchy}]
    set taps(SN) {}
    set taps(SP) {}
    set plates(INN) {}
    set plates(INP) {}
    for {set k 0} {$k < 8} {incr k} {
        set xc [column $k]
        mim C${r}${k} $xc $yc
        if {$k == 0 || $k == 7} {
            dummy $xc $yc [expr {$k == 0 ? $xvss : $xvssr}]
            continue
        }
        set unit [lindex $pattern $r [expr {$k - 1}]]
        set net $topnet($unit)
        if {$net in {X1 X2}} {
            set xtap($net) [tap $xc [expr {$yc + 1800}]]
            set ytap($net) [expr {$yc + 1800}]
        } else {
            lappend taps($net) [tap $xc [expr {$yc + $strapdy($net)}]]
        }
        if {[info exists bottomnet($unit)]} { lappend plates($bottomnet($unit)) $xc }
    }
    set ys [expr {$yc + $strapdy(SN)}]
    rect metal5 [expr {$xsn - 160}] [expr {$ys - 160}] [expr {[highest $taps(SN)] + 160}] [expr {$ys + 160}]
    set ys [expr {$yc + $strapdy(SP)}]
    rect metal5 [expr {[lowest $taps(SP)] - 160}] [expr {$ys - 160}] [expr {$xsp + 160}] [expr {$ys + 160}]

    # Bottom plates of Cin: the left net takes the near track on metal4 below the array and
    # the far one on metal3 above it, and the right net the other way round, so both
    # tracks cross the other net's stubs.
    set near [expr {$r == 0 ? "INN" : "INP"}]
    set far [expr {$r == 0 ? "INP" : "INN"}]
    set edge [expr {$r == 0 ? $edge0 : $edge1}]
    set out [expr {$r == 0 ? -1 : 1}]
    foreach net [list $near $far] y [list $ynear($r) $yfar($r)] {
        foreach xc $plates($net) {
            rect metal3 [expr {$xc - 1000}] [expr {min($edge, $y + $out * 100)}] [expr {$xc + 1000}] [expr {max($edge, $y + $out * 100)}]
            if {$net eq $near} { via 3 $xc $y }
        }
        set layer [expr {$net eq $near ? "metal4" : "metal3"}]
        if {$net eq "INN"} {
            rect $layer [expr {$xinn - 100}] [expr {$y - 100}] [expr {[highest $plates($net)] + 1000}] [expr {$y + 100}]
            if {$net eq $far} { via 3 $xinn $y }
        } else {
            rect $layer [expr {[lowest $plates($net)] - 1000}] [expr {$y - 100}] [expr {$xinp + 100}] [expr {$y + 100}]
            if {$net eq $far} { via 3 $xinp $y }
        }
    }
}
rect metal4 [expr {$xinn - 100}] [expr {$ynear(0) - 100}] [expr {$xinn + 100}] [expr {$yfar(1) + 100}]
rect metal4 [expr {$xinp - 100}] [expr {$yfar(0) - 100}] [expr {$xinp + 100}] [expr {$ynear(1) + 100}]

# Bottom plates of Cf and the Miller capacitors: column 3 joins FN and CP on OUTP, column 4
# FP and CN on OUTN, and each leaves upwards on metal2 under its own Miller capacitor.
set ygap [expr {$edge1 + 1900}]
foreach {k net} {3 OUTP 4 OUTN} {
    set xc [column $k]
    rect metal3 [expr {$xc - 1000}] [expr {$ay + 2240}] [expr {$xc + 1000}] [expr {$ay + $pitchy - 2240}]
    rect metal3 [expr {$xc - 100}] $edge1 [expr {$xc + 100}] [expr {$edge1 + 200}]
    via 2 $xc [expr {$edge1 + 120}]
}

# VSS columns on both sides, joined under and over the array, so that the far tracks of
# INN and INP have the same neighbours
set ybase [expr {$yfar(0) - 500}]
set ycap [expr {$yfar(1) + 500}]
set ylevel [expr {$ygap + 600}]
set yjoin [expr {$ylevel + 1400}]
vss_frame $xvss $xvssr $ybase $ycap $yjoin

# CHANNELS
# Each channel stands just outside the widest row. The top-plate nets hop over on metal5,
# SN and SP from the outer columns one level below X1 and X2 from the middle, and the
# output pair on metal2 from under its Miller capacitors. A metal2 strap joins the array's
# VSS columns to every VSS riser.
set halfrow [measure $rows]
channel $channel [expr {$axis - $halfrow - 400}]
if {[lindex $risers(X1) 0] >= $xtap(X1)} { error "X1's riser is not outside its column" }
foreach {net x1 y1 y2} [list SN $xsn [expr {$ay - 1000}] $ylevel SP $xsp [expr {$ay - 1000}] $ylevel \
                            X1 $xtap(X1) $ytap(X1) [expr {$ylevel + 700}] X2 $xtap(X2) $ytap(X2) [expr {$ylevel + 700}]] {
    set xr [lindex $risers($net) 0]
    rect metal5 [expr {$x1 - 160}] [expr {$y1 - 160}] [expr {$x1 + 160}] [expr {$y2 + 160}]
    rect metal5 [expr {min($x1, $xr) - 160}] [expr {$y2 - 160}] [expr {max($x1, $xr) + 160}] [expr {$y2 + 160}]
    via 4 $xr $y2
    via 3 $xr $y2
    reach $net $xr $y2
}
foreach {k net} {3 OUTP 4 OUTN} {
    set xc [column $k]
    set xr [lindex $risers($net) 0]
    rect metal2 [expr {$xc - 40}] [expr {$edge1 + 80}] [expr {$xc + 40}] [expr {$ygap + 40}]
    rect metal2 [expr {min($xc, $xr) - 40}] [expr {$ygap - 40}] [expr {max($xc, $xr) + 40}] [expr {$ygap + 40}]
    via 2 $xr $ygap
    reach $net $xr $ygap
}
vss_strap $xvss $xvssr $yjoin

# DEVICES
set highest [rows $rows [expr {$yjoin + 400}]]

# RISERS AND PORTS
# VBP reaches no device in this cell, so its pin is a short stub outside the left channel.
set order {VDD VSS INP INN OUTP OUTN VBP VBN VCM SW_AMP2 SW_AMP2B}
set top [expr {$highest + 100}]
risers $top $order
set xvbp [expr {[lowest [concat {*}[lmap net $channel {set risers($net)}]]] - 400}]
rect metal3 [expr {$xvbp - 40}] [expr {$top - 100}] [expr {$xvbp + 40}] [expr {$top + 40}]
foreach net $order {
    set number [expr {[lsearch $order $net] + 1}]
    switch $net {
        INP { pin $net $number $xinp $ynear(1) metal4 100 100 }
        INN { pin $net $number $xinn $yfar(1) metal4 100 100 }
        VBP { pin $net $number $xvbp $top metal3 40 100 }
        default { pin $net $number [lindex $risers($net) 0] $top metal3 40 100 }
    }
}

finish $block
