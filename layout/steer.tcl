source [file join [file dirname [info script]] common.tcl]

# DEVICES
# Pfets take their gate contact below and nfets above, so both face the routing channel.
set pside {guard 0 topc 0 botc 1}
set nside {guard 0 topc 1 botc 0}
set dev(pw1) [device steer_pfet_w1 sky130_fd_pr__pfet_01v8 pfet [dict merge $pside {w 1 l 0.15}]]
set dev(pw2) [device steer_pfet_w2 sky130_fd_pr__pfet_01v8 pfet [dict merge $pside {w 2 l 0.15}]]
set dev(nw) [device steer_nfet_w0p5 sky130_fd_pr__nfet_01v8 nfet [dict merge $nside {w 0.5 l 0.15}]]
set dev(sw) [device steer_pfet_lvt_w0p5 sky130_fd_pr__pfet_01v8_lvt pfetlvt [dict merge $pside {w 0.5 l 0.35}]]
set cellname(pw1) steer_pfet_w1
set cellname(pw2) steer_pfet_w2
set cellname(nw) steer_nfet_w0p5
set cellname(sw) steer_pfet_lvt_w0p5

load steer -silent

# FLOORPLAN
set pitch 1.1
set ntop -2.6                          ;# nfet gate top; pfet gate bottom is y = 0
set track {QB 0 PH2 0 GX 0 QD 1 P1M 1 PH1 2 P2M 2 GP 2 P2D 3 P1D 4}
proc tracky {net} {expr {-0.6 - 0.4 * [dict get $::track $net]}}
set rail(VDD) 2.7
set rail(VSS) -3.8

# column: pfet, gate, pfet drain, nfet drain, pfet source
set columns {
    {pw1 Q   QB  QB  VDD}
    {pw1 QB  QD  QD  VDD}
    {pw2 P2D PH1 PH1 N1}
    {pw2 QB  N1  PH1 VDD}
    {pw2 P1D PH2 PH2 N2}
    {pw2 QD  N2  PH2 VDD}
    {pw1 PH1 P1M P1M VDD}
    {pw1 P1M P1D P1D VDD}
    {pw1 PH2 P2M P2M VDD}
    {pw1 P2M P2D P2D VDD}
    {pw1 P2M GX  GX  VDD}
    {pw1 P1M GP  GP  VDD}
}

# INVERTER AND NOR COLUMNS
set vias {}
set x 0.0
set bar {}
foreach column $columns {
    lassign $column pkey gate pdrain ndrain psource
    set p [place $pkey $x 0]
    set n [place nw $x $ntop]
    lassign [dict get $p contact] px0 py0 px1 py1
    lassign [dict get $n contact] nx0 ny0 nx1 ny1
    lassign [dict get $p drain] pdx0 pdy0 pdx1 pdy1
    lassign [dict get $n drain] ndx0 ndy0 ndx1 ndy1

    # gate line joins both gate contacts
    rect m1 $px0 $ny0 $px1 $py1
    if {[dict exists $track $gate]} {
        via1 $x [tracky $gate]
        dict lappend vias $gate $x
    }

    # drain line runs left of the gate line at minimum spacing
    set dx1 [expr {$px0 - 0.14}]
    set dx0 [expr {$dx1 - 0.26}]
    set dx [expr {($dx0 + $dx1) / 2.0}]
    if {$pdrain eq $ndrain} {
        rect m1 $dx0 $ndy0 $dx1 $pdy1
    } else {
        rect m1 $dx0 $ndy0 $dx1 [expr {[tracky $ndrain] + 0.18}]
    }
    via1 $dx [tracky $ndrain]
    dict lappend vias $ndrain $dx

    # series node of a NOR: pfet drain joins the source on its left
    if {$bar ne ""} {
        rect m1 $bar $pdy0 $pdx1 $pdy1
        set bar {}
    }
    lassign [dict get $p source] sx0 sy0 sx1 sy1
    if {$psource eq "VDD"} {
        rect m1 $sx0 $sy1 $sx1 $rail(VDD)
    } else {
        set bar $sx0
    }
    lassign [dict get $n source] sx0 sy0 sx1 sy1
    rect m1 $sx0 $rail(VSS) $sx1 $sy0
    set x [expr {$x + $pitch}]
}

# SWITCH PAIR
# XM2 is XM1 mirrored about their shared IFB contact, so IFB sees the same load in both states.
set xlast [expr {$x - $pitch}]
set xswitch [expr {$xlast + 1.6}]
set xm1 [place sw $xswitch 0]
set xm2 [place sw [expr {$xswitch + 0.64}] 0 h]
set top 3.0
foreach {pads gate} [list $xm1 GX $xm2 GP] {
    lassign [dict get $pads contact] gx0 gy0 gx1 gy1
    set gx [expr {($gx0 + $gx1) / 2.0}]
    rect m1 $gx0 [expr {[tracky $gate] - 0.18}] $gx1 $gy1
    via1 $gx [tracky $gate]
    dict lappend vias $gate $gx
}
foreach {pads side net} [list $xm1 drain X $xm1 source IFB $xm2 drain PARK] {
    lassign [dict get $pads $side] x0 y0 x1 y1
    rect m1 $x0 $y0 $x1 $top
    box values [um $x0] [um [expr {$top - 0.2}]] [um $x1] [um $top]
    label $net c m1
}

# TRACKS
dict for {net places} $vias {
    set places [lsort -real $places]
    set y [tracky $net]
    rect m2 [expr {[lindex $places 0] - 0.18}] [expr {$y - 0.13}] [expr {[lindex $places end] + 0.18}] [expr {$y + 0.13}]
}

# RAILS AND TAPS
# The rails stop short of the switch pair, whose outputs leave upwards.
foreach {net diff contact} {VDD nsd nsc VSS psd psc} {
    set y $rail($net)
    rect $diff -0.62 [expr {$y - 0.205}] [expr {$xlast + 0.52}] [expr {$y + 0.205}]
    rect li -0.58 [expr {$y - 0.085}] [expr {$xlast + 0.48}] [expr {$y + 0.085}]
    rect $contact -0.5 [expr {$y - 0.085}] [expr {$xlast + 0.4}] [expr {$y + 0.085}]
    rect mcon -0.5 [expr {$y - 0.085}] [expr {$xlast + 0.4}] [expr {$y + 0.085}]
    rect m1 -0.8 [expr {$y - 0.24}] [expr {$xlast + 0.7}] [expr {$y + 0.24}]
    box values [um -0.8] [um [expr {$y - 0.24}]] [um -0.4] [um [expr {$y + 0.24}]]
    label $net c m1
}
rect nwell -1.0 -0.7 [expr {$xswitch + 1.6}] 3.1

# INPUT LABEL
box values [um -0.1] [um -1.5] [um 0.1] [um -1.3]
label Q c m1

# OUTPUT
file mkdir build/gds
gds write build/gds/steer.gds
quit -noprompt
