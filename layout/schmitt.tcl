source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
# A device of several fingers is drawn as that many parallel devices of w/fingers.
#   name  device          w     l     fingers
set sizes {
    XM1   nfet_01v8_lvt   1.05  0.65  2
    XM3   nfet_01v8_lvt   1.05  0.65  2
    XM2   pfet_01v8_lvt   1.5   0.65  2
    XM4   pfet_01v8_lvt   1.5   0.65  2
    XM7   pfet_01v8_lvt   4.25  0.35  1
    XM8   nfet_01v8_lvt   2     0.5   1
    XM5   pfet_01v8_lvt   5     0.35  1
    XM6   pfet_01v8_lvt   5     0.35  1
    XN10  nfet_01v8       1     2     1
    XP10  pfet_01v8_lvt   2     2     1
    XP11  pfet_01v8_lvt   4     2     1
    XN11  nfet_01v8       2     2     1
    XMRH  pfet_01v8_lvt   1     0.35  1
    XN12  nfet_01v8       0.5   2     1
    XP12  pfet_01v8_lvt   1     2     1
    XMRL  nfet_01v8_lvt   1     0.5   1
    XMCH  pfet_01v8_lvt   1.25  0.35  1
    XMCL  nfet_01v8_lvt   1.25  0.5   1
    XP13  pfet_01v8_lvt   12    2     3
    XD1   pfet_01v8_lvt   0.5   0.35  1
    XD2   pfet_01v8_lvt   0.5   0.35  1
    XD3   nfet_01v8       0.5   0.5   1
    XD4   nfet_01v8       0.5   0.5   1
    XM9   nfet_01v8       0.42  0.15  1
    XM10  pfet_01v8       0.84  0.15  1
}
set resistor_length 40                 ;# each of XRH1-4 and XRL1-4

# CONNECTIONS
#   name  drain gate source
set terminals {
    XM1   {B   INP VN}
    XM3   {TG  INN VN}
    XM2   {B   INP VP}
    XM4   {TG  INN VP}
    XM7   {VP  TG  VDD}
    XM8   {VN  TG  VSS}
    XM5   {B   TG  IH}
    XM6   {TG  B   IH}
    XN10  {PR  NB  VSS}
    XP10  {PR  PR  VDD}
    XP11  {SH  PR  VDD}
    XN11  {SL  NB  VSS}
    XMRH  {SH  GH  GH}
    XN12  {GH  NB  VSS}
    XP12  {GL  PR  VDD}
    XMRL  {GL  GL  SL}
    XMCH  {VSS GH  B}
    XMCL  {VDD GL  B}
    XP13  {ST  PR  VDD}
    XD1   {DA  B   ST}
    XD2   {DO  TG  ST}
    XD3   {DA  DA  VSS}
    XD4   {DO  DA  VSS}
    XM9   {Q   DO  VSS}
    XM10  {Q   DO  VDD}
}

# Resistor bars from left to right: the nets at the bottom and top ends of each bar
set bars {
    {SH  RH1}
    {RH2 RH1}
    {RH2 RH3}
    {TG  RH3}
    {TG  RL1}
    {RL2 RL1}
    {RL2 RL3}
    {SL  RL3}
}

# FLOORPLAN
# Each row has its rail above and its routing channel below, and every device faces the
# channel with its gate contact. The input pairs are cross-quads: the first finger of each
# device in the upper row of its pair of rows, the second in the lower, under the other
# device. DUMMY entries are devices of the quad's size tied off to the row's rail.
set rows {
    p1 VDD {{DUMMY XM2} XM2 XM4 {DUMMY XM2} XM7 {PAIR XM5 XM6} XP10 XP11 XP12}
    p2 VDD {{DUMMY XM2} XM4 XM2 {DUMMY XM2} XP13 XP13 XP13 XMRH XMCH XD1 XD2 XM10}
    n1 VSS {{DUMMY XM1} XM1 XM3 {DUMMY XM1} XM8 XN10 XN11 XN12}
    n2 VSS {{DUMMY XM1} XM3 XM1 {DUMMY XM1} XMRL XMCL XD3 XD4 XM9}
}

set gap 0.14                           ;# metal spacing used throughout
set line 0.26                          ;# width of a vertical m1 line and of via1
set track_pitch 0.44
set track_height 0.28
set m3_pitch 0.7

# CELLS
proc finger_cell {device w l} {
    global pads_of
    set cell [string map {. p} schmitt_${device}_w${w}_l${l}]
    if {![info exists pads_of($cell)]} {
        set gatetype [string map {_01v8 "" _lvt lvt} $device]
        set params [list guard 0 topc 0 botc 1 w $w l $l]
        set pads_of($cell) [device $cell sky130_fd_pr__$device $gatetype $params]
    }
    return $cell
}

proc size_of {name} {
    foreach {n device w l fingers} $::sizes {
        if {$n eq $name} {
            return [list $device [format %g [expr {$w / double($fingers)}]] $l $fingers]
        }
    }
    error "no size for $name"
}

# Pads of an instance placed by the lower edge of its gate, in the top cell's um
proc pads_at {cell x y {flip ""}} {
    global pads_of
    lassign [dict get $pads_of($cell) gate] gx0 gy0 gx1 gy1
    set rx [expr {($gx0 + $gx1) / 2.0}]
    set sign [expr {$flip eq "h" ? -1 : 1}]
    set pads {}
    dict for {name box} $pads_of($cell) {
        lassign $box x0 y0 x1 y1
        set ax0 [expr {$x + $sign * ($x0 - $rx)}]
        set ax1 [expr {$x + $sign * ($x1 - $rx)}]
        if {$ax0 > $ax1} {lassign [list $ax0 $ax1] ax1 ax0}
        dict set pads $name [list $ax0 [expr {$y + $y0 - $gy0}] $ax1 [expr {$y + $y1 - $gy0}]]
    }
    return $pads
}

proc put {cell x y {flip ""}} {
    global pads_of
    lassign [dict get $pads_of($cell) gate] gx0 gy0 gx1 gy1
    getcell $cell {*}$flip child [um [expr {($gx0 + $gx1) / 2.0}]] [um $gy0] parent [um $x] [um $y]
    return [pads_at $cell $x $y $flip]
}

# Left and right reach of a device's lines and diffusion from its gate centre
proc reach {cell} {
    global pads_of gap line
    lassign [dict get $pads_of($cell) gate] gx0 gy0 gx1 gy1
    lassign [dict get $pads_of($cell) contact] cx0 cy0 cx1 cy1
    lassign [dict get $pads_of($cell) drain] dx0
    lassign [dict get $pads_of($cell) source] - - sx1
    set rx [expr {($gx0 + $gx1) / 2.0}]
    set left [expr {$rx - min($dx0 - 0.03, $cx0 - $gap - $line)}]
    set right [expr {max($sx1 + 0.03, $cx1 + $gap + $line) - $rx}]
    return [list $left $right]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap_strip {net y x0 x1} {
    if {$net eq "VDD"} {
        lassign {nsd nsc} diff contact
    } else {
        lassign {psd psc} diff contact
    }
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.18}] [expr {$y - 0.24}] [expr {$x1 + 0.18}] [expr {$y + 0.24}]
}


# ROWS IN X
# Each placed finger is {row cell x flip nets kind}: nets are drain, gate and source, and
# kind is device, dummy or pair.
set row_names {}
set fingers {}
set right_edge 0.0
foreach {row rail entries} $rows {
    lappend row_names $row
    dict set rail_of $row $rail
    set cursor 0.0
    foreach entry $entries {
        switch [lindex $entry 0] {
            DUMMY {
                set cell [finger_cell {*}[lrange [size_of [lindex $entry 1]] 0 2]]
                lassign [reach $cell] left right
                set x [expr {$cursor + $left}]
                lappend fingers [list $row $cell $x "" [list $rail $rail $rail] dummy]
            }
            PAIR {
                # the second device mirrored onto the first one's source
                lassign $entry - first second
                set cell [finger_cell {*}[lrange [size_of $first] 0 2]]
                lassign [reach $cell] left right
                lassign [dict get $pads_of($cell) gate] gx0 - gx1
                lassign [dict get $pads_of($cell) source] sx0 - sx1
                set x [expr {$cursor + $left}]
                lappend fingers [list $row $cell $x "" [dict get $terminals $first] pair]
                set x [expr {$x + $sx0 + $sx1 - $gx0 - $gx1}]
                lappend fingers [list $row $cell $x h [dict get $terminals $second] pair]
            }
            default {
                set cell [finger_cell {*}[lrange [size_of $entry] 0 2]]
                lassign [reach $cell] left right
                set x [expr {$cursor + $left}]
                lappend fingers [list $row $cell $x "" [dict get $terminals $entry] device]
            }
        }
        set cursor [expr {$x + $right + $gap}]
    }
    set right_edge [expr {max($right_edge, $cursor)}]
}

# Lines of a finger into its channel: {terminal net x} for each terminal off the rail
proc lines_of {finger} {
    global gap line rail_of
    lassign $finger row cell x flip nets kind
    if {$kind eq "dummy"} {
        return {}
    }
    set pads [pads_at $cell $x 0 $flip]
    lassign [dict get $pads contact] cx0 - cx1
    set found {}
    foreach terminal {drain gate source} net $nets {
        if {$net eq [dict get $rail_of $row] || ($kind eq "pair" && $terminal eq "source")} {
            continue
        }
        if {$terminal eq "gate"} {
            set at [expr {($cx0 + $cx1) / 2.0}]
        } else {
            lassign [dict get $pads $terminal] px0 - px1
            if {$px0 + $px1 < $cx0 + $cx1} {
                set at [expr {$cx0 - $gap - $line / 2.0}]
            } else {
                set at [expr {$cx1 + $gap + $line / 2.0}]
            }
        }
        lappend found [list $terminal $net $at]
    }
    return $found
}

# CHANNEL POINTS
# points(row) maps each net to the x of its vias in the channel below that row.
foreach row $row_names {
    set points($row) {}
}
foreach finger $fingers {
    foreach found [lines_of $finger] {
        lassign $found terminal net at
        dict lappend points([lindex $finger 0]) $net $at
    }
}

# Resistor bars right of the transistors, their lower ends over the last channel
set bar_cell schmitt_res_high_po_0p35_l[string map {. p} $resistor_length]
load $bar_cell -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $resistor_length guard 0]]
set bar_bottom [extent m1 -1 -100 1 0]
set bar_top [extent m1 -1 0 1 100]
set bar_pitch 1.0
set bar_row [lindex $row_names end]
set bar_x0 [expr {$right_edge + 2.0}]
set wired {}
foreach {name nets} $terminals {
    lappend wired {*}$nets
}
set bar_lines {}
set k 0
foreach bar $bars {
    set net [lindex $bar 0]
    set at [expr {$bar_x0 + $k * $bar_pitch}]
    if {$net in $wired && ![dict exists $bar_lines $net]} {
        dict set bar_lines $net $at
        dict lappend points($bar_row) $net $at
    }
    incr k
}

# RISERS
# A net in more than one channel, or a supply in a channel, gets a vertical m3 riser.
# Levels count down from the top: the rail of row k is 2k and its channel 2k + 1.
proc level {kind row} {
    expr {2 * [lsearch $::row_names $row] + ($kind eq "channel")}
}
set all_nets {}
foreach row $row_names {
    lappend all_nets {*}[dict keys $points($row)]
}
set riser_levels {}
foreach net [lsort -unique $all_nets] {
    set levels {}
    set spans {}
    foreach row $row_names {
        if {[dict exists $points($row) $net]} {
            set xs [dict get $points($row) $net]
            lappend levels [level channel $row]
            lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    if {$net in {VDD VSS}} {
        set nearest {}
        foreach row $row_names {
            if {[dict get $rail_of $row] ne $net} {
                continue
            }
            set here [level rail $row]
            set distance [tcl::mathfunc::min {*}[lmap l $levels {expr {abs($l - $here)}}]]
            if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                set nearest [list $here $distance]
            }
        }
        lappend levels [lindex $nearest 0]
    }
    if {[llength $levels] > 1} {
        dict set riser_levels $net $levels
        dict set riser_spans $net $spans
    }
}

# Longest risers first, each where it lengthens its tracks least and clears the others
set order [lsort -decreasing -command {apply {{a b} {
    set la [dict get $::riser_levels $a]
    set lb [dict get $::riser_levels $b]
    expr {([tcl::mathfunc::max {*}$la] - [tcl::mathfunc::min {*}$la]) - ([tcl::mathfunc::max {*}$lb] - [tcl::mathfunc::min {*}$lb])}
}}} [dict keys $riser_levels]]
set risers {}
foreach net $order {
    set levels [dict get $riser_levels $net]
    set lo [tcl::mathfunc::min {*}$levels]
    set hi [tcl::mathfunc::max {*}$levels]
    set best {}
    for {set i 0} {$i * 0.05 <= $right_edge} {incr i} {
        set x [expr {$i * 0.05}]
        set clear 1
        dict for {other ox} $risers {
            set olevels [dict get $riser_levels $other]
            if {[tcl::mathfunc::min {*}$olevels] <= $hi && $lo <= [tcl::mathfunc::max {*}$olevels] && abs($ox - $x) < $m3_pitch} {
                set clear 0
                break
            }
        }
        if {!$clear} {
            continue
        }
        set cost 0.0
        foreach span [dict get $riser_spans $net] {
            lassign $span a b
            set cost [expr {$cost + max(0.0, $a - $x) + max(0.0, $x - $b)}]
        }
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
            set best [list $x $cost]
        }
    }
    dict set risers $net [lindex $best 0]
    foreach row $row_names {
        if {[dict exists $points($row) $net]} {
            dict lappend points($row) $net [lindex $best 0]
        }
    }
}

# TRACKS
# Left-edge packing: track 0 is the one nearest the row.
foreach row $row_names {
    set spans {}
    dict for {net xs} $points($row) {
        lappend spans [list [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] $net]
    }
    set ends {}
    set track_of($row) {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x0 x1 net
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.3 > $x0} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $k $x1
        }
        dict set track_of($row) $net [list $k $x0 $x1]
    }
    set tracks($row) [llength $ends]
}

# ROWS IN Y
# Each row hangs from its rail; its channel starts below the deepest gate contact.
set y 0.0
foreach row $row_names {
    set width 0.0
    set depth 0.0
    foreach finger $fingers {
        if {[lindex $finger 0] ne $row} {
            continue
        }
        set cell [lindex $finger 1]
        lassign [dict get $pads_of($cell) gate] - gy0 - gy1
        lassign [dict get $pads_of($cell) contact] - cy0
        set width [expr {max($width, $gy1 - $gy0)}]
        set depth [expr {max($depth, $gy0 - $cy0)}]
    }
    set rail_y($row) $y
    set row_y($row) [expr {$y - 0.55 - $width}]
    set first_track($row) [expr {$row_y($row) - $depth - 0.3}]
    set y [expr {$first_track($row) - ($tracks($row) - 1) * $track_pitch - 0.7}]
}
set bottom_edge [expr {$y + 0.3}]
proc track_y {row net} {
    expr {$::first_track($row) - [lindex [dict get $::track_of($row) $net] 0] * $::track_pitch}
}

# DEVICES
load schmitt -silent
foreach finger $fingers {
    lassign $finger row cell x flip nets kind
    set pads [put $cell $x $row_y($row) $flip]
    set rail [dict get $rail_of $row]

    # terminals on the rail
    foreach terminal {drain source} net [list [lindex $nets 0] [lindex $nets 2]] {
        if {$net eq $rail} {
            lassign [dict get $pads $terminal] px0 py0 px1 py1
            rect m1 $px0 [expr {($py0 + $py1) / 2.0}] $px1 $rail_y($row)
        }
    }
    if {$kind eq "dummy"} {
        lassign [dict get $pads contact] cx0 cy0 cx1 cy1
        lassign [dict get $pads source] sx0 sy0 sx1 sy1
        rect m1 $cx0 $cy0 $sx1 $cy1
        rect m1 $sx0 $cy0 $sx1 [expr {$sy0 + 0.1}]
    }

    # lines into the channel
    foreach found [lines_of [list $row $cell $x $flip $nets $kind]] {
        lassign $found terminal net at
        if {$terminal eq "gate"} {
            lassign [dict get $pads contact] - py0 - py1
        } else {
            lassign [dict get $pads $terminal] - py0 - py1
        }
        set top [expr {min(($py0 + $py1) / 2.0, $py0 + 0.4)}]
        set ty [track_y $row $net]
        rect m1 [expr {$at - $line / 2.0}] [expr {$ty - 0.18}] [expr {$at + $line / 2.0}] $top
        via1 $at $ty
    }

    # shared source of the pair leaves upwards on m2 past the rail
    if {$kind eq "pair" && $flip eq ""} {
        lassign [dict get $pads source] sx0 sy0 sx1 sy1
        set sx [expr {($sx0 + $sx1) / 2.0}]
        set vy [expr {$sy1 - 0.3}]
        rect m1 [expr {$sx - 0.13}] [expr {$vy - 0.18}] [expr {$sx + 0.13}] [expr {$vy + 0.18}]
        via1 $sx $vy
        set top_y [expr {$rail_y($row) + 0.8}]
        rect m2 [expr {$sx - 0.14}] [expr {$vy - 0.16}] [expr {$sx + 0.14}] $top_y
        box values [um [expr {$sx - 0.14}]] [um [expr {$top_y - 0.28}]] [um [expr {$sx + 0.14}]] [um $top_y]
        label [lindex $nets 2] c m2
    }
}

# RESISTOR BARS
set bar_y [expr {$row_y($bar_row) - [lindex $bar_bottom 1]}]
lassign $bar_bottom - by0 - by1
lassign $bar_top - ty0 - ty1
set previous {}
set k 0
foreach bar $bars {
    set bx [expr {$bar_x0 + $k * $bar_pitch}]
    getcell $bar_cell child 0um 0um parent [um $bx] [um $bar_y]
    if {$previous ne ""} {
        lassign $previous pbottom ptop
        if {[lindex $bar 0] eq $pbottom} {
            rect m1 [expr {$bx - $bar_pitch - 0.125}] [expr {$bar_y + $by0}] [expr {$bx + 0.125}] [expr {$bar_y + $by0 + 0.4}]
        }
        if {[lindex $bar 1] eq $ptop} {
            rect m1 [expr {$bx - $bar_pitch - 0.125}] [expr {$bar_y + $ty1 - 0.4}] [expr {$bx + 0.125}] [expr {$bar_y + $ty1}]
        }
    }
    set previous $bar
    incr k
}
dict for {net at} $bar_lines {
    set ty [track_y $bar_row $net]
    rect m1 [expr {$at - $line / 2.0}] [expr {$ty - 0.18}] [expr {$at + $line / 2.0}] [expr {$bar_y + $by0 + 0.4}]
    via1 $at $ty
}

# TRACKS AND RISERS
foreach row $row_names {
    dict for {net span} $track_of($row) {
        lassign $span k x0 x1
        set ty [track_y $row $net]
        rect m2 $x0 [expr {$ty - $track_height / 2.0}] $x1 [expr {$ty + $track_height / 2.0}]
    }
}
dict for {net x} $risers {
    set ys {}
    foreach row $row_names {
        if {[dict exists $track_of($row) $net]} {
            set ty [track_y $row $net]
            via2 $x $ty
            lappend ys $ty
        }
        if {[dict get $rail_of $row] eq $net && [level rail $row] in [dict get $riser_levels $net]} {
            via1 $x $rail_y($row)
            via2 $x $rail_y($row)
            lappend ys $rail_y($row)
        }
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.17}] [expr {$y0 - 0.165}] [expr {$x + 0.17}] [expr {$y1 + 0.165}]
    dict set riser_top $net $y1
}

# RAILS AND TAPS
foreach row $row_names {
    set net [dict get $rail_of $row]
    tap_strip $net $rail_y($row) -0.6 [expr {$right_edge - 0.1}]
}
set p_rows [lmap row $row_names {expr {[dict get $rail_of $row] eq "VDD" ? $row : [continue]}}]
rect nwell -1.2 [expr {$rail_y([lindex $p_rows 0]) + 0.6}] [expr {$right_edge + 0.9}] [expr {$row_y([lindex $p_rows end]) - 0.75}]

# LABELS
foreach net {VDD VSS} {
    set row [lindex $row_names [lsearch [dict values $rail_of] $net]]
    box values [um -0.78] [um [expr {$rail_y($row) - 0.24}]] [um -0.4] [um [expr {$rail_y($row) + 0.24}]]
    label $net c m1
}
foreach net {INP INN NB Q TG} {
    if {[dict exists $risers $net]} {
        set x [dict get $risers $net]
        set y [dict get $riser_top $net]
        box values [um [expr {$x - 0.17}]] [um [expr {$y - 0.165}]] [um [expr {$x + 0.17}]] [um [expr {$y + 0.165}]]
        label $net c m3
    } else {
        foreach row $row_names {
            if {[dict exists $track_of($row) $net]} {
                lassign [dict get $track_of($row) $net] k x0 x1
                set ty [track_y $row $net]
                box values [um $x0] [um [expr {$ty - 0.14}]] [um [expr {$x0 + 0.37}]] [um [expr {$ty + 0.14}]]
                label $net c m2
                break
            }
        }
    }
}

# OUTPUT
file mkdir build/gds
gds write build/gds/schmitt.gds
quit -noprompt
