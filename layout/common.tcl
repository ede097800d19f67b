proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc extent {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layer
    set found [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $found
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Device in a cell of its own, with its gate and pads in um
proc device {cell kind gatetype params} {
    load $cell -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    lassign [extent $gatetype -20 -20 20 20] gx0 gy0 gx1 gy1
    set pads [dict create gate [list $gx0 $gy0 $gx1 $gy1]]
    dict set pads drain [extent m1 -20 $gy0 $gx0 $gy1]
    dict set pads source [extent m1 $gx1 $gy0 20 $gy1]
    if {[dict get $params topc]} {
        dict set pads contact [extent m1 -20 $gy1 20 20]
    } else {
        dict set pads contact [extent m1 -20 -20 20 $gy0]
    }
    return $pads
}

# Device instance with its pads in the top cell
# A pfet is placed by its gate's lower edge and an nfet by its upper edge, so rows of mixed widths
# keep their gate contacts in line.
proc place {key x y {flip ""}} {
    global dev cellname
    lassign [dict get $dev($key) gate] gx0 gy0 gx1 gy1
    set rx [expr {($gx0 + $gx1) / 2.0}]
    set ry [expr {[string match n* $key] ? $gy1 : $gy0}]
    getcell $cellname($key) {*}$flip child [um $rx] [um $ry] parent [um $x] [um $y]
    set sign [expr {$flip eq "h" ? -1 : 1}]
    set pads {}
    dict for {name box} $dev($key) {
        lassign $box x0 y0 x1 y1
        set ax0 [expr {$x + $sign * ($x0 - $rx)}]
        set ax1 [expr {$x + $sign * ($x1 - $rx)}]
        if {$ax0 > $ax1} {lassign [list $ax0 $ax1] ax1 ax0}
        dict set pads $name [list $ax0 [expr {$y + $y0 - $ry}] $ax1 [expr {$y + $y1 - $ry}]]
    }
    return $pads
}
