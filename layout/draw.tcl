
# drawing frame
set origin_x 0
set origin_y 0
set flip 1

proc frame {x y {sign 1}} {
    set ::origin_x $x
    set ::origin_y $y
    set ::flip $sign
}

proc local {y} {
    expr {($y - $::origin_y) / $::flip}
}

proc um {value} {
    format %.3fum $value
}

proc area {x1 y1 x2 y2} {
    set ya [expr {$::origin_y + $::flip * $y1}]
    set yb [expr {$::origin_y + $::flip * $y2}]
    box values [um [expr {$::origin_x + min($x1, $x2)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {$::origin_x + max($x1, $x2)}]] [um [expr {max($ya, $yb)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc column {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# diffusion strip
# a gate is {net side}: side t or b places its poly contact above or below the
# strip, and any other side leaves the gate without one
set devices {
    n    {ndiff ndc nfet 0.275}
    nlvt {ndiff ndc nfetlvt 0.275}
    p    {pdiff pdc pfet 0.32}
}

proc fingers {device x0 w lengths gates nets} {
    lassign [dict get $::devices $device] diffusion contact channel offset
    if {[llength $lengths] == 1} {
        set lengths [lrepeat [llength $gates] $lengths]
    }
    set ::region {}
    set ::gate {}
    set ::strip_w $w
    set ::pad_y [list [expr {-$offset}] [expr {$w + $offset}]]
    set x $x0
    foreach net $nets length [concat $lengths 0] spec [concat $gates {{}}] {
        lappend ::region [expr {$x + 0.145}]
        if {$net ne "-"} {
            rect $contact [expr {$x + 0.06}] 0.06 [expr {$x + 0.23}] [expr {$w - 0.06}]
            rect li [expr {$x + 0.06}] -0.02 [expr {$x + 0.23}] [expr {$w + 0.02}]
            rect mcon [expr {$x + 0.06}] 0.06 [expr {$x + 0.23}] [expr {$w - 0.06}]
            rect m1 [expr {$x + 0.03}] 0 [expr {$x + 0.26}] $w
        }
        if {$spec eq ""} {
            set x [expr {$x + 0.29}]
            break
        }
        set left [expr {$x + 0.29}]
        set right [expr {$left + $length}]
        set center [expr {($left + $right) / 2}]
        lappend ::gate $center
        lassign $spec net side
        set low -0.13
        set high [expr {$w + 0.13}]
        set pad [expr {max($length, 0.33) / 2}]
        switch $side {
            t {
                set high [expr {$w + $offset + 0.165}]
                rect poly [expr {$center - $pad}] [expr {$high - 0.33}] [expr {$center + $pad}] $high
                rect pc [expr {$center - 0.085}] [expr {$high - 0.25}] [expr {$center + 0.085}] [expr {$high - 0.08}]
                rect li [expr {$center - 0.165}] [expr {$high - 0.25}] [expr {$center + 0.165}] [expr {$high - 0.08}]
            }
            b {
                set low [expr {-$offset - 0.165}]
                rect poly [expr {$center - $pad}] $low [expr {$center + $pad}] [expr {$low + 0.33}]
                rect pc [expr {$center - 0.085}] [expr {$low + 0.08}] [expr {$center + 0.085}] [expr {$low + 0.25}]
                rect li [expr {$center - 0.165}] [expr {$low + 0.08}] [expr {$center + 0.165}] [expr {$low + 0.25}]
            }
        }
        rect poly $left $low $right $high
        rect $channel $left 0 $right $w
        set x $right
    }
    rect $diffusion $x0 0 $x $w
    set ::strip_right $x
}

# li from a poly contact of gate to the contact of region
proc gate_to_region {gate region {side b}} {
    set y [lindex $::pad_y [expr {$side eq "t"}]]
    set edge [expr {$side eq "t" ? $::strip_w : 0}]
    set center [lindex $::gate $gate]
    set x [lindex $::region $region]
    rect li [expr {min($center, $x) - 0.085}] [expr {$y - 0.085}] [expr {max($center, $x) + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $edge
}

proc tap {kind x1 x2 y} {
    lassign [dict get {p {psd psc} n {nsd nsc}} $kind] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
