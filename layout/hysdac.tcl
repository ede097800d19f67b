source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
set size {
    string_n   {w 1    l 2}
    string_p   {w 4    l 4}
    replica_n  {w 1.26 l 3.9}
    replica_p  {w 1.8  l 3.9}
    tail_n     {w 2.4  l 1.5}
    tail_p     {w 5.1  l 1.05}
    switch_n   {w 0.42 l 0.15}
    switch_p0  {w 1    l 0.15}
    switch_p1  {w 2    l 0.15}
    inverter_p {w 0.84 l 0.15}
    unit       {w 2.5  l 2}
}
set resistor_l 29

# DEVICES
# Nfet keys begin with n, which place uses to align them by their gate's upper edge.
set pside {guard 0 topc 0 botc 1}
set nside {guard 0 topc 1 botc 0}
set devices {
    nstring   nfet_01v8     nfet    string_n   nside
    pstring   pfet_01v8_lvt pfetlvt string_p   pside
    nreplica  nfet_01v8_lvt nfetlvt replica_n  nside
    preplica  pfet_01v8_lvt pfetlvt replica_p  pside
    ntail     nfet_01v8_lvt nfetlvt tail_n     nside
    ptail     pfet_01v8_lvt pfetlvt tail_p     pside
    nswitch   nfet_01v8     nfet    switch_n   nside
    pswitch0  pfet_01v8     pfet    switch_p0  pside
    pswitch1  pfet_01v8     pfet    switch_p1  pside
    pinverter pfet_01v8     pfet    inverter_p pside
    punit     pfet_01v8     pfet    unit       pside
}
foreach {key kind gatetype part side} $devices {
    set cellname($key) hysdac_$key
    set params [dict merge [set $side] [dict get $size $part]]
    set dev($key) [device $cellname($key) sky130_fd_pr__$kind $gatetype $params]
    lassign [dict get $dev($key) gate] gx0 gy0 gx1 gy1
    lassign [extent * -20 -20 20 20] bx0 by0 bx1 by1
    lassign [dict get $dev($key) contact] cx0 cy0 cx1 cy1
    set xc [expr {($gx0 + $gx1) / 2.0}]
    set half($key) [expr {max($xc - $bx0, $bx1 - $xc, $xc - $cx0 + 0.4, $cx1 - $xc + 0.4)}]
}

# UNIT DRAIN CONTACTS
# A unit's drain keeps its contacts only over the top 0.6 um, so an IH drain
# rises to its track with little metal beside the gate. The drain carries about
# 1 uA, so the spreading resistance in the diffusion is of no consequence. A
# column that routes its drain down draws metal 1 over the whole pad again.
load hysdac_punit -silent
lassign [dict get $dev(punit) drain] x0 y0 x1 y1
set ycut [expr {$y1 - 0.6}]
box values [um $x0] [um [expr {$y0 - 0.13}]] [um $x1] [um [expr {$ycut + 0.1}]]
erase mcon
erase pdiffc
box values [um $x0] [um $y0] [um $x1] [um [expr {$ycut + 0.1}]]
paint pdiff
box values [um [expr {$x0 - 0.05}]] [um [expr {$y0 - 0.13}]] [um [expr {$x1 + 0.02}]] [um $ycut]
erase m1
erase li
box values [um $x0] [um $ycut] [um $x1] [um $y1]
paint m1

# RESISTOR CELL
# Four parallel bars, joined in series at their heads in the top cell. The probes
# find each bar's centre and the y range of its upper head.
load hysdac_string -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list l $resistor_l guard 0 nx 4]]
set stringhalf [lindex [extent * -5 -40 5 40] 2]
set barx {}
foreach probe {-1.245 -0.415 0.415 1.245} {
    lassign [extent m1 [expr {$probe - 0.05}] 0 [expr {$probe + 0.05}] 40] x0 headin x1 headout
    lappend barx [expr {($x0 + $x1) / 2.0}]
}

load hysdac -silent

# FLOORPLAN
# Pfets hang from y = 0 with their gate contacts below; nfets stand on ntop with
# theirs above. Every net of the channel between them has one m2 row. The units
# form two rows: the lower one hangs from y = 0 like the other pfets, with its
# sources dropped to a VDD track in the channel, and the upper one is hung upside
# down from yupper with its gate contacts on top. IH and D0 run between the rows
# on narrow tracks of their own, well away from BR, and the drains reach them at
# their contact end.
set ntop -3.7
set trackgap 0.5     ;# from a unit row's end to the nearest track between the rows
set trackpitch 0.5   ;# from the D0 track to the IH track
set row {
    PS 0 VPR 0 VDD 0
    GHI 1
    BR 2
    TGR 3
    D1 4
    NH 5 VNR 5 HYS0 5 HYS1 5 HYS0B 5 HYS1B 5
    GLO 6
}
set untapped {HYS0 HYS1}   ;# one gate each, labelled on its m1 line
set overhead {D0 IH}        ;# nets on tracks between the unit rows, from below
set channelvdd {punit}      ;# pfets whose sources drop to a VDD track in the channel
proc rowy {net} {
    if {$net in $::overhead} {return [dict get $::overheady $net]}
    expr {-0.6 - 0.4 * [dict get $::row $net]}
}

set ptop 0
foreach key [array names dev p*] {
    lassign [dict get $dev($key) gate] gx0 gy0 gx1 gy1
    lassign [dict get $dev($key) source] sx0 sy0 sx1 sy1
    set ptop [expr {max($ptop, $sy1 - $gy0)}]
}
set nbottom 0
foreach key [array names dev n*] {
    lassign [dict get $dev($key) gate] gx0 gy0 gx1 gy1
    lassign [dict get $dev($key) source] sx0 sy0 sx1 sy1
    set nbottom [expr {min($nbottom, $sy0 - $gy1)}]
}
lassign [dict get $dev(punit) gate] gx0 gy0 gx1 gy1
set overheady {}
set y [expr {$gy1 - $gy0}]
foreach net $overhead {
    set y [expr {$y + ($net eq [lindex $overhead 0] ? $trackgap : $trackpitch)}]
    dict set overheady $net $y
}
set yoverhead [dict get $overheady IH]
set yupper [expr {$yoverhead + $trackgap + $gy1 - $gy0}]
set ybrupper [expr {$yupper + 0.6}]
set rail(VDD) [expr {max($ptop + 0.6, $yupper + 1.2)}]
set rail(VSS) [expr {$ntop + $nbottom - 0.6}]

# ROUTING HELPERS
set vias {}

proc line {x0 y0 x1 y1} {
    rect m1 [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Via1 with the metal ends that a narrow line or track needs
proc via1pad {x y} {
    via1 $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc tap {net x} {
    global vias untapped overhead
    if {$net in $untapped} return
    if {$net in $overhead} {
        via1pad $x [rowy $net]
    } else {
        via1 $x [rowy $net]
    }
    dict lappend vias $net $x
}

# Pad joined at its channel end to a vertical line whose x range is given
# The join covers only the end of the pad, to keep the line away from the rest of
# the pad's neighbours.
proc stub {pad lx0 lx1 end} {
    lassign $pad x0 y0 x1 y1
    rect m1 $x0 $y0 $x1 $y1
    if {$end eq "bottom"} {
        set y1 [expr {$y0 + 0.3}]
    } else {
        set y0 [expr {$y1 - 0.3}]
    }
    rect m1 [expr {min($x0, $lx0)}] $y0 [expr {max($x1, $lx1)}] $y1
}

# Column of a pfet over an optional nfet, both flipped or not
# Terminal nets are given as {drain gate source}. A drain or source line runs
# beside the gate contacts at minimum spacing and down (pfet) or up (nfet) to its
# row; a pfet and an nfet on the same net share one line.
proc column {x pkey pnets nkey nnets {flip ""}} {
    global ntop rail overhead channelvdd
    set parts {}
    if {$pkey ne ""} {lappend parts p [place $pkey $x 0 $flip] $pnets}
    if {$nkey ne ""} {lappend parts n [place $nkey $x $ntop $flip] $nnets}

    set cx0 $x
    set cx1 $x
    foreach {type pads nets} $parts {
        lassign [dict get $pads contact] x0 y0 x1 y1
        set cx0 [expr {min($cx0, $x0)}]
        set cx1 [expr {max($cx1, $x1)}]
    }
    set side(left) [list [expr {$cx0 - 0.4}] [expr {$cx0 - 0.14}]]
    set side(right) [list [expr {$cx1 + 0.14}] [expr {$cx1 + 0.4}]]

    # drains and sources
    set ends {left {} right {}}
    foreach {type pads nets} $parts {
        foreach terminal {drain source} net [list [lindex $nets 0] [lindex $nets 2]] {
            set pad [dict get $pads $terminal]
            lassign $pad x0 y0 x1 y1
            if {$net eq "VDD" && $pkey ni $channelvdd} {
                rect m1 $x0 $y0 $x1 $rail(VDD)
                continue
            }
            set shared [expr {$nkey ne "" && $net in [list [lindex $nnets 0] [lindex $nnets 2]]}]
            if {$type eq "p" && $net in $overhead && !$shared} {
                set px [expr {($x0 + $x1) / 2.0}]
                rect m1 [expr {$px - 0.07}] [expr {$y1 - 0.2}] [expr {$px + 0.07}] [rowy $net]
                tap $net $px
                continue
            }
            if {$net eq "VSS"} {
                rect m1 $x0 $rail(VSS) $x1 $y1
                continue
            }
            set where [expr {($x0 + $x1) / 2.0 < $x ? "left" : "right"}]
            dict lappend ends $where $type $net $pad
        }
    }
    foreach where {left right} {
        lassign $side($where) lx0 lx1
        set lx [expr {($lx0 + $lx1) / 2.0}]
        set found [dict get $ends $where]
        if {[llength $found] == 6 && [lindex $found 1] eq [lindex $found 4]} {
            lassign $found - net ppad - - npad
            stub $ppad $lx0 $lx1 bottom
            stub $npad $lx0 $lx1 top
            set ytop [expr {$net in $overhead ? [rowy $net] : [lindex $ppad 1] + 0.3}]
            line $lx0 [expr {[lindex $npad 3] - 0.3}] $lx1 $ytop
            tap $net $lx
            continue
        }
        foreach {type net pad} $found {
            if {$type eq "p"} {
                stub $pad $lx0 $lx1 bottom
                line $lx0 [expr {[lindex $pad 1] + 0.3}] $lx1 [expr {[rowy $net] - 0.18}]
            } else {
                stub $pad $lx0 $lx1 top
                line $lx0 [expr {[lindex $pad 3] - 0.3}] $lx1 [expr {[rowy $net] + 0.18}]
            }
            tap $net $lx
        }
    }

    # gates
    set gates {}
    foreach {type pads nets} $parts {
        lappend gates $type [lindex $nets 1] [dict get $pads contact]
    }
    if {[llength $gates] == 6 && [lindex $gates 1] eq [lindex $gates 4]} {
        lassign $gates - net pcontact - - ncontact
        line [expr {$x - 0.13}] [lindex $ncontact 1] [expr {$x + 0.13}] [lindex $pcontact 3]
        tap $net $x
        return
    }
    foreach {type net contact} $gates {
        lassign $contact x0 y0 x1 y1
        if {$type eq "p"} {
            line [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {[rowy $net] - 0.18}]
        } else {
            line [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {[rowy $net] + 0.18}]
        }
        tap $net $x
    }
}

# Pfet of the lower unit row tied to VDD on all three terminals
proc dummy {x key {flip ""}} {
    set pads [place $key $x 0 $flip]
    lassign [dict get $pads contact] cx0 cy0 cx1 cy1
    lassign [dict get $pads drain] dx0 dy0 dx1 dy1
    lassign [dict get $pads source] sx0 sy0 sx1 sy1
    rect m1 [expr {min($dx0, $sx0)}] $cy0 [expr {max($dx1, $sx1)}] [expr {max($dy1, $sy1)}]
    line [expr {$x - 0.13}] $cy0 [expr {$x + 0.13}] [expr {[rowy VDD] - 0.18}]
    tap VDD $x
    return $pads
}

# Unit of the upper row, hung upside down with its gate's upper edge at yupper
proc placeupper {x flip} {
    global dev cellname yupper
    lassign [dict get $dev(punit) gate] gx0 gy0 gx1 gy1
    set rx [expr {($gx0 + $gx1) / 2.0}]
    set sign [expr {$flip eq "h" ? -1 : 1}]
    getcell $cellname(punit) [expr {$flip eq "h" ? "180" : "v"}] child [um $rx] [um $gy0] parent [um $x] [um $yupper]
    set pads {}
    dict for {name box} $dev(punit) {
        lassign $box x0 y0 x1 y1
        set ax0 [expr {$x + $sign * ($x0 - $rx)}]
        set ax1 [expr {$x + $sign * ($x1 - $rx)}]
        if {$ax0 > $ax1} {lassign [list $ax0 $ax1] ax1 ax0}
        dict set pads $name [list $ax0 [expr {$yupper - ($y1 - $gy0)}] $ax1 [expr {$yupper - ($y0 - $gy0)}]]
    }
    return $pads
}

# Upper unit with its drain on IH, its gate on the upper BR track and its source
# beside the gate contact up to the rail
proc upper {x nets flip} {
    global rail yoverhead ybrupper brupper
    set drain [lindex $nets 0]
    set pads [placeupper $x $flip]
    lassign [dict get $pads contact] cx0 cy0 cx1 cy1

    lassign [dict get $pads drain] x0 y0 x1 y1
    set px [expr {($x0 + $x1) / 2.0}]
    rect m1 [expr {$px - 0.07}] $yoverhead [expr {$px + 0.07}] [expr {$y0 + 0.2}]
    tap $drain $px

    lassign [dict get $pads source] x0 y0 x1 y1
    if {($x0 + $x1) / 2.0 < $x} {
        set lx0 [expr {$cx0 - 0.4}]
        set lx1 [expr {$cx0 - 0.14}]
    } else {
        set lx0 [expr {$cx1 + 0.14}]
        set lx1 [expr {$cx1 + 0.4}]
    }
    stub [dict get $pads source] $lx0 $lx1 top
    line $lx0 [expr {$y1 - 0.3}] $lx1 $rail(VDD)

    line [expr {$x - 0.13}] $cy1 [expr {$x + 0.13}] [expr {$ybrupper + 0.18}]
    via1 $x $ybrupper
    lappend brupper $x
}

# Upper unit tied to VDD on all three terminals
proc upperdummy {x flip} {
    global rail
    set pads [placeupper $x $flip]
    lassign [dict get $pads drain] dx0 dy0 dx1 dy1
    lassign [dict get $pads source] sx0 sy0 sx1 sy1
    rect m1 [expr {min($dx0, $sx0)}] [expr {min($dy0, $sy0)}] [expr {max($dx1, $sx1)}] $rail(VDD)
    return $pads
}

proc pin {net x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c m1
}

# COLUMNS
# Each entry: pfet, its {drain gate source} or DUMMY for one tied to VDD, nfet, its nets, flip.
# Both unit rows are mirrored about their middle, with dummies at their ends. The
# lower row holds every unit whose drain is not IH: XM19A in the middle, the diode
# fingers beside it and the two HYS1 units opposite each other.
set sections {
    string {
        {pstring {PS PS VDD}     nstring {PS NH VSS}   ""}
        {pstring {GHI PS VDD}    nstring {GLO NH VSS}  ""}
    }
    replica {
        {preplica {BR GHI VPR}   nreplica {BR GHI VNR}  ""}
        {preplica {TGR GLO VPR}  nreplica {TGR GLO VNR} h}
        {ptail {VPR TGR VDD}     ntail {VNR TGR VSS}    ""}
    }
    switches {
        {pinverter {HYS0B HYS0 VDD} nswitch {HYS0B HYS0 VSS} ""}
        {pswitch0 {IH HYS0B D0}     nswitch {VSS HYS0B D0}   ""}
        {pinverter {HYS1B HYS1 VDD} nswitch {HYS1B HYS1 VSS} ""}
        {pswitch1 {IH HYS1B D1}     nswitch {VSS HYS1B D1}   ""}
    }
    units {
        {punit DUMMY "" {} ""}
        {punit {IH BR VDD} "" {} ""}
        {punit {D1 BR VDD} "" {} ""}
        {punit {BR BR VDD} "" {} ""}
        {punit {D0 BR VDD} "" {} ""}
        {punit {BR BR VDD} "" {} h}
        {punit {D1 BR VDD} "" {} h}
        {punit {IH BR VDD} "" {} h}
        {punit DUMMY "" {} h}
    }
}

# The upper row stands over the lower one, column for column, with a second
# dummy at each end over the lower row's base units.
set upperrow {
    {punit DUMMY "" {} ""}
    {punit DUMMY "" {} ""}
    {punit {IH BR VDD} "" {} ""}
    {punit {IH BR VDD} "" {} ""}
    {punit {IH BR VDD} "" {} ""}
    {punit {IH BR VDD} "" {} h}
    {punit {IH BR VDD} "" {} h}
    {punit DUMMY "" {} h}
    {punit DUMMY "" {} h}
}

set gap 0.3

# Units sit as close as the side lines of neighbouring columns allow.
lassign [dict get $dev(punit) contact] cx0 cy0 cx1 cy1
set half(punit) [expr {($cx1 - $cx0) / 2.0 + 0.4 + 0.14 / 2.0 - $gap / 2.0}]
set sectiongap 1.0
set xright 0.0
set xcolumn {}
foreach {section entries} $sections {
    # Widen the gap before the units, since the string's left heads reach into it
    # and must keep clear of the last switch column's nfet.
    if {$section eq "units"} {set xright [expr {$xright + 0.8}]}
    foreach entry $entries {
        lassign $entry pkey pnets nkey nnets flip
        set width $half($pkey)
        if {$nkey ne ""} {set width [expr {max($width, $half($nkey))}]}
        set x [expr {$xright + $gap + $width}]
        if {$pnets eq "DUMMY"} {
            set lastdummy [dummy $x $pkey $flip]
        } else {
            column $x $pkey $pnets $nkey $nnets $flip
        }
        dict lappend xcolumn $section $x
        set xright [expr {$x + $width}]
    }
    set xright [expr {$xright + $sectiongap - $gap}]
}
set xend [expr {$xright - $sectiongap + $gap}]

set brupper {}
foreach entry $upperrow x [dict get $xcolumn units] {
    lassign $entry pkey pnets nkey nnets flip
    if {$pnets eq "DUMMY"} {
        set lastupper [upperdummy $x $flip]
    } else {
        upper $x $pnets $flip
    }
}

# BR LINK
# The upper BR track meets the channel's BR row beyond the end of the rows.
set xlink [expr {$xend + 0.6}]
line [expr {$xlink - 0.13}] [expr {[rowy BR] - 0.18}] [expr {$xlink + 0.13}] [expr {$ybrupper + 0.18}]
tap BR $xlink
via1 $xlink $ybrupper
lappend brupper $xlink

# TRACKS
# The VDD track also takes row 1, which is free under the units.
set trackspan {D0 {-0.07 0.07} IH {-0.07 0.07} VDD {-0.53 0.13}}
dict for {net places} $vias {
    set places [lsort -real $places]
    set y [rowy $net]
    lassign [expr {[dict exists $trackspan $net] ? [dict get $trackspan $net] : {-0.13 0.13}}] below above
    rect m2 [expr {[lindex $places 0] - 0.18}] [expr {$y + $below}] [expr {[lindex $places end] + 0.18}] [expr {$y + $above}]
}

set brupper [lsort -real $brupper]
rect m2 [expr {[lindex $brupper 0] - 0.18}] [expr {$ybrupper - 0.13}] [expr {[lindex $brupper end] + 0.18}] [expr {$ybrupper + 0.13}]

# The channel's VDD track meets the rail through the last dummies, beyond the end
# of the IH track.
lassign [dict get $lastdummy drain] x0 y0 x1 y1
rect m1 $x0 $y0 $x1 [lindex [dict get $lastupper drain] 1]

# RAILS AND TAPS
set xfirst [expr {[lindex [dict get $xcolumn string] 0] - $half(pstring)}]
set xlastn [expr {[lindex [dict get $xcolumn switches] end] + $half(nswitch)}]
foreach {net diff contact x0 x1} [list VDD nsd nsc $xfirst $xend VSS psd psc $xfirst $xlastn] {
    set y $rail($net)
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.18}] [expr {$y - 0.24}] [expr {$x1 + 0.18}] [expr {$y + 0.24}]
    pin $net [expr {$x0 - 0.18}] [expr {$y - 0.24}] [expr {$x0 + 0.1}] [expr {$y + 0.24}]
}
rect nwell [expr {$xfirst - 0.2}] -0.6 [expr {$xend + 0.2}] [expr {$rail(VDD) + 0.4}]

# RESISTOR STRING
# A quarter turn takes a point (x, y) of the string's cell to (X - y, Y + x), so the
# bars lie along x, the top bar first, with their upper heads on the left. The
# string lies under the lower unit row, where the channel holds rows 0 to 4 only,
# and runs on past the row's end. Its left heads reach into the gap before the
# units.
set xunits [expr {[lindex [dict get $xcolumn units] 0] - $half(punit)}]
set xghi [expr {$xunits - $sectiongap / 2.0}]
set xglo [expr {$xghi + 0.6}]
set xstring [expr {$xghi - 0.3 + $headout}]
set ystring [expr {[rowy D1] - 0.6 - $stringhalf - 0.46}]   ;# the implant reaches 0.46 um past the poly
getcell hysdac_string 90 child 0 0 parent [um $xstring] [um $ystring]
lassign [lmap bx [lsort -real -decreasing $barx] {expr {$ystring + $bx}}] ya yb yc yd
set left [list [expr {$xstring - $headout}] [expr {$xstring - $headin}]]
set right [list [expr {$xstring + $headin}] [expr {$xstring + $headout}]]

# joins: RA at the right of the top pair, VCM at the left of the middle pair, RB at the right of the bottom pair
lassign $right hx0 hx1
rect m1 [expr {$hx1 - 0.6}] [expr {$yb - 0.125}] [expr {$hx1 - 0.2}] [expr {$ya + 0.125}]
rect m1 [expr {$hx1 - 0.6}] [expr {$yd - 0.125}] [expr {$hx1 - 0.2}] [expr {$yc + 0.125}]
lassign $left hx0 hx1
rect m1 [expr {$hx1 - 0.6}] [expr {$yc - 0.125}] [expr {$hx1 - 0.2}] [expr {$yb + 0.125}]
pin VCM [expr {$hx1 - 0.6}] [expr {$yc + 0.125}] [expr {$hx1 - 0.2}] [expr {$yb - 0.125}]

# GHI and GLO rows run on to the gap. GHI drops in m1 across rows 2 to 4 onto the
# top head; GLO drops in m2 over the other heads onto the bottom one.
foreach net {GHI GLO} xl [list $xghi $xglo] {
    set y [rowy $net]
    set first [lindex [lsort -real [dict get $vias $net]] 0]
    rect m2 [expr {$first - 0.18}] [expr {$y - 0.13}] [expr {$xl + 0.18}] [expr {$y + 0.13}]
}
via1 $xghi [rowy GHI]
rect m1 [expr {$xghi - 0.13}] [expr {$ya - 0.125}] [expr {$xghi + 0.13}] [expr {[rowy GHI] + 0.18}]
rect m2 [expr {$xglo - 0.13}] [expr {$yd - 0.18}] [expr {$xglo + 0.13}] [expr {[rowy GLO] + 0.13}]
rect m1 [expr {$xglo - 0.18}] [expr {$yd - 0.16}] [expr {$xglo + 0.18}] [expr {$yd + 0.16}]
via1 $xglo $yd

# PORT LABELS
# Each on the m1 line of a gate or drain of its net, beside the line's via
proc linepin {net x above} {
    set y [expr {[rowy $net] + ($above ? 0.25 : -0.4)}]
    pin $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.15}]
}
lassign [dict get $xcolumn string] xs1
lassign [dict get $xcolumn switches] xw1 - xw3 -
linepin NH $xs1 0
linepin HYS0 $xw1 0
linepin HYS1 $xw3 0
set xih [lindex [lsort -real [dict get $vias IH]] 0]
pin IH [expr {$xih - 0.05}] [expr {$yoverhead - 0.5}] [expr {$xih + 0.05}] [expr {$yoverhead - 0.3}]

# OUTPUT
file mkdir build/gds
gds write build/gds/hysdac.gds
quit -noprompt
