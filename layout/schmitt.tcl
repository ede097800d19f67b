source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
# A device of several fingers is drawn as that many fingers of w/fingers.
#   name  device          w     l     fingers
set sizes {
    XM1   nfet_01v8_lvt   1.32  0.65  2
    XM3   nfet_01v8_lvt   1.32  0.65  2
    XM2   pfet_01v8_lvt   1.88  0.65  2
    XM4   pfet_01v8_lvt   1.88  0.65  2
    XM7   pfet_01v8_lvt   10    0.35  1
    XM7B  pfet_01v8_lvt   1     0.35  1
    XM8   nfet_01v8       4.5   0.5   1
    XM5   pfet_01v8_lvt   6     0.35  1
    XM6   pfet_01v8_lvt   6     0.35  1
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
    XP14  pfet_01v8_lvt   16    1     2
    XP13  pfet_01v8_lvt   12    2     1
    XD1   pfet_01v8_lvt   0.5   0.35  1
    XD2   pfet_01v8_lvt   0.5   0.35  1
    XD3   nfet_01v8       0.5   0.5   1
    XD4   nfet_01v8       0.5   0.5   1
    XM9   nfet_01v8       0.42  0.15  1
    XM10  pfet_01v8       0.84  0.15  1
}
set resistor_length 42                 ;# each of XRH1-4 and XRL1-4

# PROCEDURES
# Gate type, finger width and l of a device
proc size {name} {
    foreach {n device w l fingers} $::sizes {
        if {$n eq $name} {
            set kind [string map {_01v8 "" _lvt lvt} $device]
            return [list $kind [expr {$w / $fingers}] $l]
        }
    }
    error "no size for $name"
}

# Poly contact centred at x y with a 0.33 um poly head; the li pad lies along x or y.
proc gate_contact {x y {along x}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# Diffusion strip from its lower left corner, one gate for each entry of sides: b or t puts a
# gate contact below or above, an empty entry none. Spans limit contacts, by index, to pieces
# {from to} measured up from the lower edge. Returns the x of contacts (c) and gates (g).
proc strip {name x0 y0 sides {spans {}}} {
    lassign [size $name] kind w l
    set type [string index $kind 0]
    set reach [dict get {n 0.275 p 0.32} $type]
    set count [llength $sides]
    set x1 [expr {$x0 + ($count + 1) * 0.29 + $count * $l}]
    set y1 [expr {$y0 + $w}]
    rect ${type}diff $x0 $y0 $x1 $y1
    set found [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 below [expr {$y0 - $reach}] above [expr {$y1 + $reach}]]
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x0 + 0.145 + $i * ($l + 0.29)}]
        set pieces [expr {[dict exists $spans $i] ? [dict get $spans $i] : [list [list 0 $w]]}]
        foreach piece $pieces {
            lassign $piece from to
            set cy0 [expr {$y0 + max($from, 0.06)}]
            set cy1 [expr {$y0 + min($to, $w - 0.06)}]
            rect ${type}dc [expr {$cx - 0.085}] $cy0 [expr {$cx + 0.085}] $cy1
            rect li [expr {$cx - 0.085}] [expr {$cy0 - 0.08}] [expr {$cx + 0.085}] [expr {$cy1 + 0.08}]
        }
        dict lappend found c $cx
    }
    set i 0
    foreach side $sides {
        set gx [expr {$x0 + 0.29 + $i * ($l + 0.29) + $l / 2.0}]
        set bottom [expr {$y0 - 0.13}]
        set top [expr {$y1 + 0.13}]
        if {"b" in $side} {
            set bottom [expr {$y0 - $reach}]
            gate_contact $gx $bottom
        }
        if {"t" in $side} {
            set top [expr {$y1 + $reach}]
            gate_contact $gx $top
        }
        rect poly [expr {$gx - $l / 2.0}] $bottom [expr {$gx + $l / 2.0}] $top
        rect $kind [expr {$gx - $l / 2.0}] $y0 [expr {$gx + $l / 2.0}] $y1
        dict lappend found g $gx
        incr i
    }
    return $found
}

proc at {found key index} {
    lindex [dict get $found $key] $index
}

# mcon and m1 over a diffusion contact from y0 to y1
proc contact_m1 {x y0 y1} {
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# mcon with its m1 pad on li at x y
proc mcon_at {x y {along y}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# via1 with its m1 pad stretched along x or y, and its m2 pad along the same axis or another
proc via1_at {x y {along y} {along2 ""}} {
    if {$along2 eq ""} {
        set along2 $along
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} axis [list $along $along2] {
        if {$axis eq "y"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
}

# via2 with its m2 and m3 pads
proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Tap strip from x0 y0 to x1 y1 with li, mcon and m1 over it
proc tap {net x0 y0 x1 y1} {
    lassign [dict get {VDD {nsd nsc} VSS {psd psc}} $net] diff contact
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

proc port {net layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
}

proc middle {found} {
    expr {([dict get $found y0] + [dict get $found y1]) / 2.0}
}

proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1)}] [expr {$x0 + $h}] [expr {max($y0, $y1)}]
    } else {
        rect $layer [expr {min($x0, $x1)}] [expr {$y0 - $h}] [expr {max($x0, $x1)}] [expr {$y0 + $h}]
    }
}

load schmitt -silent

# INPUT QUADS
# Each row is one diffusion around the shared VP or VN contact. The inner rows share their gate
# poly across the well gap and the outer rows are the crossed halves, so B and TG change
# columns from row to row.
set n_width [lindex [size XM1] 1]
set p_width [lindex [size XM2] 1]
set well_gap 1.06
set row_gap 0.825                      ;# rows of one quad, gate contacts between them

set n_inner [strip XM1 0 [expr {-$n_width}] {{} {}}]
set p_inner [strip XM2 0 $well_gap {{} {}}]
set p_outer [strip XM2 0 [expr {$well_gap + $p_width + $row_gap}] {b b}]
set n_outer [strip XM1 0 [expr {-2 * $n_width - 0.78}] {t t}]
lassign [dict get $n_inner c] x_left x_mid x_right
lassign [dict get $n_inner g] x_gate1 x_gate2

# shared gates of the inner rows
set y_inp [expr {$well_gap - 0.32}]
set y_inn 0.275
foreach x [list $x_gate1 $x_gate2] {
    rect poly [expr {$x - 0.325}] 0 [expr {$x + 0.325}] $well_gap
}
gate_contact $x_gate1 $y_inp y
gate_contact $x_gate2 $y_inn y

# middle columns
foreach {top bottom} [list $p_outer $p_inner $n_inner $n_outer] {
    rect li [expr {$x_mid - 0.085}] [dict get $bottom y1] [expr {$x_mid + 0.085}] [dict get $top y0]
}

# B and TG across the well gap
rect li [expr {$x_left - 0.085}] 0 [expr {$x_left + 0.085}] $well_gap
rect li [expr {$x_right - 0.085}] 0 [expr {$x_right + 0.085}] $well_gap

# input lines
foreach {row y} [list $p_outer [dict get $p_outer below] $n_outer [dict get $n_outer above]] {
    foreach x [list $x_gate1 $x_gate2] {
        mcon_at $x $y
        via1_at $x $y
    }
}
mcon_at $x_gate1 $y_inp
wire m1 0.26 $x_gate1 $y_inp $x_gate2 $y_inp
via1_at $x_gate2 $y_inp
mcon_at $x_gate2 $y_inn
wire m1 0.26 $x_gate2 $y_inn $x_gate1 $y_inn
via1_at $x_gate1 $y_inn
foreach x [list $x_gate1 $x_gate2] {
    wire m2 0.2 $x [dict get $p_outer below] $x [dict get $n_outer above]
}

# DUMMIES
# dummy columns tied in li
set dummy_space 0.55                   ;# room for the B and TG lines beside the quads
set dummies {}
foreach {name top bottom} [list XM2 $p_outer $p_inner XM1 $n_inner $n_outer] {
    set width [expr {2 * 0.29 + [lindex [size $name] 2]}]
    foreach x0 [list [expr {-$dummy_space - $width}] [expr {$x_right + 0.145 + $dummy_space}]] {
        if {$name eq "XM2"} {
            set upper [strip $name $x0 [dict get $top y0] b]
            set lower [strip $name $x0 [dict get $bottom y0] {{}}]
            set y [dict get $upper below]
        } else {
            set upper [strip $name $x0 [dict get $top y0] {{}}]
            set lower [strip $name $x0 [dict get $bottom y0] t]
            set y [dict get $lower above]
        }
        set gx [at $upper g 0]
        set l [lindex [size $name] 2]
        rect poly [expr {$gx - $l / 2.0}] [dict get $lower y1] [expr {$gx + $l / 2.0}] [dict get $upper y0]
        foreach cx [dict get $upper c] {
            rect li [expr {$cx - 0.085}] [dict get $lower y0] [expr {$cx + 0.085}] [dict get $upper y1]
        }
        rect li [at $upper c 0] [expr {$y - 0.085}] [at $upper c 1] [expr {$y + 0.085}]
        lappend dummies [list $name $upper $lower]
    }
}
lassign [lmap entry $dummies {lindex $entry 1}] dummy_p_left dummy_p_right dummy_n_left dummy_n_right

# B AND TG LINES
# TG left of the quads and B right, each with a branch over an inner row
set x_tg -0.29
set x_b [expr {$x_right + 0.435}]
foreach {row x line} [list $p_outer $x_left $x_tg $n_outer $x_left $x_tg $p_outer $x_right $x_b $n_outer $x_right $x_b] {
    contact_m1 $x [dict get $row y0] [dict get $row y1]
    wire m1 0.3 $x [middle $row] $line [middle $row]
}
wire m1 0.14 $x_b [middle $p_outer] $x_b [middle $n_outer]
contact_m1 $x_left [dict get $p_inner y0] [dict get $p_inner y1]
wire m1 0.14 $x_left [middle $p_inner] $x_b [middle $p_inner]
contact_m1 $x_right [dict get $n_inner y0] [dict get $n_inner y1]
wire m1 0.14 $x_right [middle $n_inner] $x_tg [middle $n_inner]

# TAIL AND HYSTERESIS PAIR
# XM7 and XM8 sit on the middle column so that VP and VN stay short. XM8's gate is on the TG
# strap of the outer row, and XM7's takes SH from above. XM7B sits left of XM7, its gate on the
# INN line. XM5 and XM6 share their IH contact.
set band 0.825                         ;# gate contacts between a quad and its tail
set xm7 [strip XM7 [expr {$x_mid - 0.785}] [expr {[dict get $p_outer y1] + $band}] t]
set xm7b [strip XM7B [expr {[dict get $xm7 x0] - 0.27 - 0.93}] [dict get $xm7 y0] b]
set xm8 [strip XM8 [expr {$x_mid - 0.145}] [expr {[dict get $n_outer y0] - $band - [lindex [size XM8] 1]}] t]

# The pair's B and TG columns are contacted only at their ends, to keep their li short beside
# the other net's gate; the diffusion carries the few microamps in between.
set w [lindex [size XM5] 1]
set ends [list [list 0 0.6] [list [expr {$w - 0.6}] $w]]
set pair [strip XM5 [expr {[dict get $xm7 x1] + 0.27}] [dict get $xm7 y0] {b t} [dict create 0 $ends 2 $ends]]
lassign [dict get $pair c] pair_b pair_ih pair_tg

# TG straps
set y [dict get $xm7 below]
rect li [expr {$x_left - 0.085}] [dict get $p_outer y1] [expr {$x_left + 0.085}] $y
rect li [expr {$x_left - 0.085}] [expr {$y - 0.085}] [expr {$pair_tg + 0.085}] [expr {$y + 0.085}]
rect li [expr {$pair_tg - 0.085}] $y [expr {$pair_tg + 0.085}] [dict get $pair y0]
set y [dict get $xm8 above]
rect li [expr {$x_left - 0.085}] $y [expr {$x_left + 0.085}] [dict get $n_outer y0]
rect li [expr {$x_left - 0.085}] [expr {$y - 0.085}] [expr {[at $xm8 g 0] + 0.165}] [expr {$y + 0.085}]

# VP and VN, in m1 only at the tails' ends to keep VP away from the pair's B contact
contact_m1 $x_mid [dict get $p_outer y0] [dict get $p_outer y1]
contact_m1 $x_mid [dict get $xm7 y0] [expr {[dict get $xm7 y0] + 0.5}]
wire m1 0.23 $x_mid [dict get $p_outer y1] $x_mid [dict get $xm7 y0]
set y_vp [middle $xm7b]
contact_m1 [at $xm7b c 1] [dict get $xm7b y0] [dict get $xm7b y1]
via1_at [at $xm7b c 1] $y_vp
via1_at $x_mid $y_vp
wire m2 0.26 [at $xm7b c 1] $y_vp $x_mid $y_vp
contact_m1 $x_mid [dict get $n_outer y0] [dict get $n_outer y1]
contact_m1 $x_mid [expr {[dict get $xm8 y1] - 0.5}] [dict get $xm8 y1]
wire m1 0.23 $x_mid [dict get $xm8 y1] $x_mid [dict get $n_outer y0]

# INN up to XM7B, round the TG strap rather than along it
set x [at $xm7b g 0]
set y [dict get $xm7b below]
set y_turn [expr {[dict get $p_outer y1] + 0.19}]
wire m2 0.26 $x_gate1 [dict get $p_outer below] $x_gate1 [expr {$y_turn + 0.13}]
wire m2 0.26 [expr {$x_gate1 + 0.13}] $y_turn [expr {$x - 0.13}] $y_turn
wire m2 0.26 $x [expr {$y_turn - 0.13}] $x $y
mcon_at $x $y x
via1_at $x $y

# B from the pair to the quad and XMCH
set xmch [strip XMCH [expr {[dict get $pair x1] + 0.27}] [dict get $pair y0] t]
set y_b [expr {[dict get $p_outer y1] + 0.14}]
contact_m1 $pair_b [dict get $pair y0] [expr {[dict get $pair y0] + 0.6}]
wire m1 0.14 $pair_b [dict get $pair y0] $pair_b [expr {$y_b - 0.07}]
wire m1 0.14 [expr {$pair_b - 0.07}] $y_b [expr {[at $xmch c 0] + 0.07}] $y_b
wire m1 0.23 $x_right [dict get $p_outer y1] $x_right [expr {$y_b + 0.07}]
contact_m1 [at $xmch c 0] [dict get $xmch y0] [dict get $xmch y1]
wire m1 0.14 [at $xmch c 0] [dict get $xmch y0] [at $xmch c 0] [expr {$y_b - 0.07}]

# B strap above the pair
set y [dict get $pair above]
rect li [expr {$pair_b - 0.085}] [expr {$y - 0.085}] [expr {[at $pair g 1] + 0.165}] [expr {$y + 0.085}]
rect li [expr {$pair_b - 0.085}] [dict get $pair y1] [expr {$pair_b + 0.085}] $y

# IH across the pair
set y_ih [middle $pair]
contact_m1 $pair_ih [expr {$y_ih - 0.3}] [expr {$y_ih + 0.3}]
via1_at $pair_ih $y_ih
wire m2 0.26 $pair_ih $y_ih [expr {$pair_tg + 0.6}] $y_ih

# XMCL on the B line
set xmcl [strip XMCL [expr {[dict get $xm8 x1] + 0.27}] [expr {[dict get $xm8 y1] - [lindex [size XMCL] 1]}] b]
wire m1 0.14 $x_b [middle $n_outer] $x_b [expr {[dict get $xmcl y1] - 0.3}]
contact_m1 [at $xmcl c 0] [dict get $xmcl y0] [dict get $xmcl y1]

# RESTORING STAGE
# XD1 takes the poly of the pair's B gate straight up
set xd12 [strip XD1 [expr {[at $pair g 1] - 0.465}] [expr {[dict get $pair above] + 0.32}] {{} b}]
lassign [dict get $xd12 c] x_da x_st x_do
rect poly [expr {[at $pair g 1] - 0.175}] [dict get $pair above] [expr {[at $pair g 1] + 0.175}] [dict get $xd12 y0]
contact_m1 $pair_tg [expr {[dict get $pair y1] - 0.6}] [dict get $pair y1]
set y [dict get $xd12 below]
wire m1 0.23 $pair_tg [dict get $pair y1] $pair_tg [expr {$y + 0.115}]
wire m1 0.23 $pair_tg $y [at $xd12 g 1] $y
mcon_at [at $xd12 g 1] $y x

# XD3 and XD4 across the well edge
set xd34 [strip XD3 [dict get $xd12 x0] [expr {[dict get $xd12 y1] + 0.7}] {t t}]
lassign [dict get $xd34 c] x_da34 x_vss34 x_do34
set y [dict get $xd34 above]
rect li [expr {$x_da34 - 0.085}] [expr {$y - 0.085}] [expr {[at $xd34 g 1] + 0.165}] [expr {$y + 0.085}]
rect li [expr {$x_da34 - 0.085}] [dict get $xd34 y1] [expr {$x_da34 + 0.085}] $y
rect li [expr {$x_da - 0.085}] [dict get $xd12 y1] [expr {$x_da + 0.085}] [dict get $xd34 y0]

# DO to the output inverter, Q over it in m2
set y_do [expr {[dict get $xd12 y1] + 0.35}]
contact_m1 $x_do [dict get $xd12 y0] [dict get $xd12 y1]
contact_m1 $x_do34 [dict get $xd34 y0] [dict get $xd34 y1]
wire m1 0.14 $x_do [dict get $xd12 y1] $x_do [expr {$y_do + 0.07}]
wire m1 0.14 $x_do34 [dict get $xd34 y0] $x_do34 [expr {$y_do - 0.07}]
set xm10 [strip XM10 [expr {[dict get $xd34 x1] + 0.47}] [expr {[dict get $xd12 y1] - [lindex [size XM10] 1]}] {{}}]
set xm9 [strip XM9 [dict get $xm10 x0] [dict get $xd34 y0] {{}}]
set x [at $xm10 g 0]
rect poly [expr {$x - 0.075}] [dict get $xm10 y1] [expr {$x + 0.075}] [dict get $xm9 y0]
gate_contact $x $y_do
mcon_at $x $y_do x
wire m1 0.23 $x_do $y_do $x $y_do
foreach device [list $xm10 $xm9] {
    contact_m1 [at $device c 1] [dict get $device y0] [dict get $device y1]
    via1_at [at $device c 1] [middle $device]
}
wire m2 0.26 [at $xm10 c 1] [middle $xm10] [at $xm9 c 1] [middle $xm9]

# BIAS DEVICES
# XP13 beside XM7 from just above XM7B, its PR strap clear of XM7's end; the bias column over
# the restoring stage
set xp13 [strip XP13 -2.55 [expr {[dict get $xm7b y1] + 1.4}] t]
set xp10 [strip XP10 [dict get $xp13 x0] [expr {[dict get $xp13 above] + 0.32}] b]
set y_vss_top [expr {max([dict get $xd34 above], [dict get $xm7 above]) + 0.6}]
set xn12 [strip XN12 0.6 [expr {$y_vss_top + 0.6}] {{}}]
set xn10 [strip XN10 0.6 [expr {[dict get $xn12 y1] + 0.3}] {{}}]
set xn11 [strip XN11 0.6 [expr {[dict get $xn10 y1] + 0.3}] t]
rect poly [expr {[at $xn12 g 0] - 1.0}] [dict get $xn12 y1] [expr {[at $xn12 g 0] + 1.0}] [dict get $xn11 y0]
set xmrl [strip XMRL [expr {[dict get $xn11 x1] + 0.27}] [dict get $xn11 y0] t]
set xp12 [strip XP12 0.6 [expr {[dict get $xn11 above] + 0.87}] b]
set xp11 [strip XP11 0.6 [expr {[dict get $xp12 y1] + 0.3}] {{}}]
rect poly [expr {[at $xp12 g 0] - 1.0}] [dict get $xp12 y1] [expr {[at $xp12 g 0] + 1.0}] [dict get $xp11 y0]
set xmrh [strip XMRH [dict get $xmrl x0] [dict get $xp11 y0] t]

# XP14 level with XP12, so its gates take the PR line, and clear of the GH turn past XMRH
set xp14 [strip XP14 [expr {[dict get $xmrh x1] + 1.02}] [dict get $xp12 y0] {b b}]

# WELL
set nwell_x0 -2.75
rect nwell $nwell_x0 [expr {[dict get $p_inner y0] - 0.18}] [expr {[dict get $xm10 x1] + 0.18}] [expr {[dict get $xd12 y1] + 0.18}]
set y_upper_well [expr {[dict get $xp12 y0] - 0.41}]
rect nwell $nwell_x0 [expr {[dict get $xd12 y1] + 0.18}] [expr {[dict get $xm7 x1] + 0.18}] [expr {[dict get $xm7 y1] + 0.18}]
rect nwell $nwell_x0 [expr {[dict get $xd12 y1] + 0.18}] [expr {[dict get $xp13 x1] + 0.18}] $y_upper_well
set y_vdd_top [expr {[dict get $xp11 y1] + 0.55}]
rect nwell $nwell_x0 $y_upper_well [expr {[dict get $xmrh x1] + 0.18}] [expr {$y_vdd_top + 0.42}]
set y_xp14_tap [expr {[dict get $xp14 y1] + 0.54}]
rect nwell [expr {[dict get $xmrh x1] + 0.18}] $y_upper_well [expr {[dict get $xp14 x1] + 0.18}] [expr {$y_xp14_tap + 0.42}]

# SUPPLIES
# VSS along the bottom and up the right edge, VDD up the left edge and across the top
set y_vss [expr {[dict get $xm8 y0] - 0.6}]
set x_vss [expr {[dict get $xm10 x1] + 0.79}]
tap VSS [expr {$nwell_x0 + 0.2}] [expr {$y_vss - 0.24}] [expr {$x_vss + 0.24}] [expr {$y_vss + 0.24}]
tap VSS [expr {[dict get $xn12 x0] - 0.1}] [expr {$y_vss_top - 0.24}] [expr {$x_vss + 0.24}] [expr {$y_vss_top + 0.24}]
wire m1 0.2 $x_vss $y_vss $x_vss $y_vss_top
contact_m1 [at $xm8 c 1] [dict get $xm8 y0] [dict get $xm8 y1]
wire m1 0.23 [at $xm8 c 1] $y_vss [at $xm8 c 1] [dict get $xm8 y0]
foreach device [list $xd34 $xm9] x [list $x_vss34 [at $xm9 c 0]] {
    contact_m1 $x [dict get $device y0] [dict get $device y1]
    wire m1 0.23 $x [dict get $device y1] $x $y_vss_top
}
foreach dummy [list $dummy_n_left $dummy_n_right] x [list [at $dummy_n_left c 0] [at $dummy_n_right c 1]] {
    rect li [expr {$x - 0.085}] $y_vss [expr {$x + 0.085}] [dict get $dummy y0]
}
set x [at $xn12 c 0]
rect li [expr {$x - 0.085}] $y_vss_top [expr {$x + 0.085}] [dict get $xn11 y1]
set y [middle $xmch]
contact_m1 [at $xmch c 1] [dict get $xmch y0] [dict get $xmch y1]
wire m1 0.23 [at $xmch c 1] $y $x_vss $y

# left edge VDD
set x_vdd [expr {$nwell_x0 + 0.43}]
tap VDD [expr {$x_vdd - 0.25}] [dict get $p_inner y0] [expr {$x_vdd + 0.25}] [expr {[dict get $xp13 y0] - 0.3}]
tap VDD [expr {$x_vdd - 0.25}] [expr {$y_vdd_top - 0.24}] [expr {[dict get $xp11 x1] + 0.3}] [expr {$y_vdd_top + 0.24}]
rect m1 [expr {$x_vdd - 0.19}] [dict get $p_inner y0] [expr {[at $xp13 c 0] + 0.115}] $y_vdd_top
foreach device [list $xp13 $xp10 $xp12 $xp11] {
    contact_m1 [at $device c 0] [dict get $device y0] [dict get $device y1]
}
wire m1 0.23 [at $xp11 c 0] [dict get $xp12 y0] [at $xp11 c 0] $y_vdd_top
set y_row_gap [dict get $dummy_p_left below]
mcon_at [at $dummy_p_left c 0] $y_row_gap x
wire m1 0.23 $x_vdd $y_row_gap [at $dummy_p_left c 0] $y_row_gap
contact_m1 [at $xm7 c 0] [dict get $xm7 y0] [dict get $xm7 y1]
set y [expr {[dict get $xm7b y1] + 1.0}]
wire m1 0.23 $x_vdd $y [at $xm7 c 0] $y
contact_m1 [at $xm7b c 0] [dict get $xm7b y0] [dict get $xm7b y1]
wire m1 0.23 $x_vdd $y_vp [at $xm7b c 0] $y_vp

# XP14 sources and tap, joined to the top tap
tap VDD [dict get $xp14 x0] [expr {$y_xp14_tap - 0.24}] [dict get $xp14 x1] [expr {$y_xp14_tap + 0.24}]
foreach x [list [at $xp14 c 0] [at $xp14 c 2]] {
    contact_m1 $x [dict get $xp14 y0] [dict get $xp14 y1]
    wire m1 0.23 $x [dict get $xp14 y1] $x $y_xp14_tap
}
wire m1 0.23 [expr {[dict get $xp11 x1] + 0.2}] $y_vdd_top [at $xp14 c 0] $y_vdd_top

# right side VDD, joined to the left edge in m3
set x [at $dummy_p_right g 0]
set x_vdd_right [expr {[dict get $xm10 x1] + 0.34}]
mcon_at $x $y_row_gap x
via1_at $x $y_row_gap x
wire m2 0.26 $x $y_row_gap $x_vdd_right $y_row_gap
via2_at $x $y_row_gap
via1_at $x_vdd $y_row_gap x
via2_at $x_vdd $y_row_gap
wire m3 0.3 $x_vdd $y_row_gap $x $y_row_gap
set y [expr {[dict get $xm10 y0] - 0.35}]
contact_m1 [at $xm10 c 0] [dict get $xm10 y0] [dict get $xm10 y1]
wire m1 0.23 [at $xm10 c 0] [dict get $xm10 y0] [at $xm10 c 0] [expr {$y - 0.115}]
wire m1 0.23 [at $xm10 c 0] $y $x_vdd_right $y
via1_at $x_vdd_right $y
wire m2 0.26 $x_vdd_right $y_row_gap $x_vdd_right $y

# ST
set y [expr {[dict get $xd12 y1] - 0.1}]
contact_m1 [at $xp13 c 1] [expr {$y - 0.3}] [expr {$y + 0.3}]
via1_at [at $xp13 c 1] $y x
contact_m1 $x_st [dict get $xd12 y0] [dict get $xd12 y1]
via1_at $x_st $y
wire m2 0.26 [at $xp13 c 1] $y $x_st $y

# CL
# CL runs down in m2 outside the VSS line, which keeps it clear of Q and DO.
set x_cl [at $xp14 c 1]
set y_cl [middle $xmcl]
set y [expr {[dict get $xp14 y0] + 0.3}]
contact_m1 $x_cl [dict get $xp14 y0] [dict get $xp14 y1]
via1_at $x_cl $y
wire m2 0.26 $x_cl $y $x_cl [expr {$y_cl - 0.13}]
wire m2 0.26 $x_cl $y_cl [at $xmcl c 1] $y_cl
contact_m1 [at $xmcl c 1] [dict get $xmcl y0] [dict get $xmcl y1]
via1_at [at $xmcl c 1] $y_cl

# BIAS NETS
# NB
set y [dict get $xn11 above]
mcon_at [at $xn11 g 0] $y x
wire m1 0.23 [expr {[at $xn11 g 0] - 0.25}] $y [expr {[at $xn11 g 0] + 0.25}] $y
set nb_pad [list [at $xn11 g 0] $y]

# PR
set y_strap [dict get $xp13 above]
set x_pr [expr {([dict get $xp13 x1] + [dict get $xn12 x0]) / 2.0}]
rect li [expr {[at $xp13 g 0] - 0.165}] [expr {$y_strap - 0.085}] [expr {$x_pr + 0.085}] [expr {$y_strap + 0.085}]
rect li [expr {[at $xp10 c 1] - 0.085}] $y_strap [expr {[at $xp10 c 1] + 0.085}] [dict get $xp10 y0]
mcon_at $x_pr $y_strap
set y_mirror [middle $xn10]
contact_m1 [at $xn10 c 1] [dict get $xn10 y0] [dict get $xn10 y1]
via1_at [at $xn10 c 1] $y_mirror x
via1_at $x_pr $y_mirror
wire m2 0.26 $x_pr $y_mirror [at $xn10 c 1] $y_mirror
wire m1 0.14 $x_pr [expr {min($y_strap, $y_mirror)}] $x_pr [dict get $xp12 below]
set x [at $xp12 g 0]
mcon_at $x [dict get $xp12 below] x
wire m1 0.23 [expr {$x_pr - 0.07}] [dict get $xp12 below] [at $xp14 g 1] [dict get $xp12 below]
foreach x [dict get $xp14 g] {
    mcon_at $x [dict get $xp14 below] x
}

# GH down the right side
set y [dict get $xmrh above]
rect li [expr {[at $xmrh g 0] - 0.165}] [expr {$y - 0.085}] [expr {[at $xmrh c 1] + 0.085}] [expr {$y + 0.085}]
rect li [expr {[at $xmrh c 1] - 0.085}] [dict get $xmrh y1] [expr {[at $xmrh c 1] + 0.085}] $y
set x_gh [expr {[dict get $xm10 x1] - 0.21}]
set y [expr {[dict get $xmrh y0] + 0.25}]
contact_m1 [at $xmrh c 1] [dict get $xmrh y0] [dict get $xmrh y1]
via1_at [at $xmrh c 1] $y
via2_at [at $xmrh c 1] $y
wire m3 0.3 [at $xmrh c 1] $y [expr {$x_gh + 0.15}] $y
set y_top $y
set y [middle $xn12]
contact_m1 [at $xn12 c 1] [dict get $xn12 y0] [dict get $xn12 y1]
via1_at [at $xn12 c 1] $y x
wire m2 0.26 [at $xn12 c 1] $y $x_gh $y
via2_at $x_gh $y
set y [dict get $xmch above]
wire m3 0.3 $x_gh $y $x_gh $y_top
via2_at $x_gh $y
via1_at $x_gh $y x
set x [at $xmch g 0]
wire m1 0.23 $x $y $x_gh $y
mcon_at $x $y x

# GL down the right side
set y [dict get $xmrl above]
rect li [expr {[at $xmrl g 0] - 0.165}] [expr {$y - 0.085}] [expr {[at $xmrl c 1] + 0.085}] [expr {$y + 0.085}]
rect li [expr {[at $xmrl c 1] - 0.085}] [dict get $xmrl y1] [expr {[at $xmrl c 1] + 0.085}] $y
set x_gl [expr {([dict get $xd34 x1] + [dict get $xm10 x0]) / 2.0}]
set y_top [middle $xmrl]
contact_m1 [at $xmrl c 1] [dict get $xmrl y0] [dict get $xmrl y1]
via1_at [at $xmrl c 1] $y_top
via2_at [at $xmrl c 1] $y_top
rect m3 [expr {$x_gl - 0.15}] [expr {$y_top - 0.15}] [expr {[at $xmrl c 1] + 0.165}] [expr {$y_top + 0.15}]
set y [middle $xp12]
contact_m1 [at $xp12 c 1] [dict get $xp12 y0] [dict get $xp12 y1]
via1_at [at $xp12 c 1] $y x
wire m2 0.26 [at $xp12 c 1] $y [at $xmrl c 1] $y
wire m2 0.26 [at $xmrl c 1] $y [at $xmrl c 1] $y_top
set y [dict get $xmcl below]
wire m3 0.3 $x_gl $y $x_gl $y_top
via2_at $x_gl $y
via1_at $x_gl $y x
wire m1 0.23 [at $xmcl g 0] $y $x_gl $y
mcon_at [at $xmcl g 0] $y x

# SH and SL drains
set y_sh [expr {[dict get $xmrh y0] + 0.5}]
contact_m1 [at $xmrh c 0] [dict get $xmrh y0] [dict get $xmrh y1]
contact_m1 [at $xp11 c 1] [dict get $xp11 y0] [dict get $xp11 y1]
wire m1 0.23 [at $xp11 c 1] $y_sh [at $xmrh c 0] $y_sh
set y_sl [expr {[dict get $xn11 y0] + 0.5}]
contact_m1 [at $xmrl c 0] [dict get $xmrl y0] [dict get $xmrl y1]
contact_m1 [at $xn11 c 1] [dict get $xn11 y0] [dict get $xn11 y1]
wire m1 0.23 [at $xn11 c 1] $y_sl [at $xmrl c 0] $y_sl

# RESISTOR BARS
# TG joins the two bars nearest the core, so it reaches them straight from its line. The RH3
# joint therefore skips four bars, in m2 at the top, far from every fast node. The bars stand
# with their TG ends level with TG's branch over the outer NMOS row, so TG needs no line
# below the quads.
set bar_cell schmitt_res_high_po_0p35_l[string map {. p} $resistor_length]
load $bar_cell -silent
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $resistor_length guard 0]]
lassign [extent m1 -1 -100 1 0] - bottom_m1 - -
lassign [extent m1 -1 0 1 100] - - - top_m1
lassign [extent xpolycontact -1 -100 1 0] - bar_bottom
load schmitt -silent

# nets at the lower and upper ends, from the core outwards
set bars {
    {TG  RH3}
    {TG  RL1}
    {RL2 RL1}
    {RL2 RL3}
    {SL  RL3}
    {RH2 RH3}
    {RH2 RH1}
    {SH  RH1}
}
set bar_pitch 0.83
set bar_x1 -3.6
set y_tg_bar [middle $n_outer]
set bar_y [expr {$y_tg_bar - 1.2 - $bottom_m1}]
set previous {}
set k 0
foreach bar $bars {
    set bx [expr {$bar_x1 - $k * $bar_pitch}]
    lappend bar_xs $bx
    getcell $bar_cell child 0um 0um parent [um $bx] [um $bar_y]
    if {$previous ne ""} {
        lassign $previous lower upper
        if {[lindex $bar 0] eq $lower} {
            rect m1 [expr {$bx - 0.125}] [expr {$bar_y + $bottom_m1}] [expr {$bx + $bar_pitch + 0.125}] [expr {$bar_y + $bottom_m1 + 0.4}]
        }
        if {[lindex $bar 1] eq $upper} {
            rect m1 [expr {$bx - 0.125}] [expr {$bar_y + $top_m1 - 0.4}] [expr {$bx + $bar_pitch + 0.125}] [expr {$bar_y + $top_m1}]
        }
    }
    set previous $bar
    incr k
}
set y [expr {$bar_y + $top_m1 - 0.8}]
foreach x [list [lindex $bar_xs 0] [lindex $bar_xs 5]] {
    via1_at $x $y
}
wire m2 0.26 [lindex $bar_xs 0] $y [lindex $bar_xs 5] $y

# TG to the nearest bars
wire m1 0.14 $x_tg [middle $p_outer] $x_tg [expr {$y_tg_bar - 0.07}]
wire m1 0.14 $x_tg $y_tg_bar [lindex $bar_xs 0] $y_tg_bar

# SH and SL to the outer bars
foreach {net device x_bar y} [list SL $xn11 [lindex $bar_xs 4] [expr {[dict get $xn11 y1] - 0.4}] SH $xp11 [lindex $bar_xs 7] [expr {[dict get $xp11 y1] - 0.4}]] {
    set x [at $device c 1]
    via1_at $x $y x
    wire m2 0.14 $x $y [expr {$x_bar - 0.07}] $y
    set y_end [expr {$bar_y + $bottom_m1 + 0.6}]
    wire m2 0.14 $x_bar $y_end $x_bar $y
    via1_at $x_bar $y_end
}

# SH down to XM7 in m3, over the bias column and away from B
set x [at $xm7 g 0]
set y [dict get $xm7 above]
set y_sh_line [expr {[dict get $xp11 y1] - 0.4}]
mcon_at $x $y x
via1_at $x $y x
via2_at $x $y
via2_at $x $y_sh_line
wire m3 0.3 $x $y $x $y_sh_line

# LABELS
port VDD m1 [expr {$x_vdd - 0.19}] [dict get $xm7 y0] [expr {[at $xp13 c 0] + 0.115}] [dict get $xm7 y1]
port VSS m1 0 [expr {$y_vss - 0.18}] 1 [expr {$y_vss + 0.18}]
port INN m2 [expr {$x_gate1 - 0.1}] [dict get $p_inner y0] [expr {$x_gate1 + 0.1}] [dict get $p_inner y1]
port INP m2 [expr {$x_gate2 - 0.1}] [dict get $p_inner y0] [expr {$x_gate2 + 0.1}] [dict get $p_inner y1]
port IH m2 [expr {$pair_tg + 0.2}] [expr {$y_ih - 0.13}] [expr {$pair_tg + 0.6}] [expr {$y_ih + 0.13}]
lassign $nb_pad x y
port NB m1 [expr {$x - 0.14}] [expr {$y - 0.11}] [expr {$x + 0.14}] [expr {$y + 0.11}]
port Q m2 [expr {[at $xm10 c 1] - 0.13}] [dict get $xm10 y1] [expr {[at $xm10 c 1] + 0.13}] [dict get $xm9 y0]
port TG m1 [expr {$x_tg - 0.07}] [dict get $n_inner y0] [expr {$x_tg + 0.07}] [dict get $n_inner y1]
port SH m1 [at $xp11 c 1] [expr {$y_sh - 0.115}] [at $xmrh c 0] [expr {$y_sh + 0.115}]

# OUTPUT
file mkdir build/gds
gds write build/gds/schmitt.gds
quit -noprompt
