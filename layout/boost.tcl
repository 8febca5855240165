namespace eval boost {
    variable net
    variable gnet
}

# row helpers
proc boost::width {nf l} {
    return [expr {1.14 + $nf * ($l + 0.29)}]
}

proc boost::row {name device x y w l nets gates args} {
    variable net
    variable gnet
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} {error "$name: [llength $nets] stripes for $nf fingers"}
    draw::mos $name $device $x $y w $w l $l nf $nf {*}$args
    set net($name) $nets
    set gnet($name) $gates
}

proc boost::xs {name which} {
    variable net
    set out {}
    foreach x $draw::stripe($name) n $net($name) {
        if {$n eq $which} {lappend out $x}
    }
    return $out
}

# gate contacts of fingers on one net, along the top or bottom side
proc boost::pads {name which side} {
    variable gnet
    lassign $draw::frame($name) x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set row {}
    foreach point $draw::gate($name) {
        if {($side eq "top") == ([lindex $point 1] > $middle)} {lappend row $point}
    }
    set out {}
    foreach point [lsort -real -index 0 $row] g $gnet($name) {
        if {$g eq $which} {lappend out $point}
    }
    return $out
}

proc boost::pad_y {name side} {
    return [lindex $draw::gate($name) [expr {$side eq "top" ? 0 : "end"}] 1]
}

# centres on the 10 nm grid, so that a via's edges stay on Magic's grid and its cut is drawn
proc boost::snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

# strap lanes spread over the contact span, lowest first
proc boost::lanes {name {count 2}} {
    lassign $draw::span($name) low high
    set inset [expr {max(0.18, ($high - $low) / 4.0 - 0.05)}]
    set pitch [expr {($high - $low - 2 * $inset) / ($count - 1)}]
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [snap [expr {$low + $inset + $i * $pitch}]]
    }
    return $out
}

# m2 strap over every stripe of one net, with via2 up to the given tracks
proc boost::strap {name which y {tracks {}}} {
    set xs [xs $name $which]
    foreach x $xs {
        draw::via1 $x $y
    }
    set ends [concat $xs $tracks]
    draw::wire m2 0.3 [expr {[tcl::mathfunc::min {*}$ends] - 0.19}] $y \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.19}] $y
    foreach x $tracks {
        draw::via2 $x $y h
    }
}

proc boost::track {x y1 y2} {
    draw::wire m3 0.4 $x [expr {min($y1, $y2) - 0.19}] $x [expr {max($y1, $y2) + 0.19}]
}

# gates of one net joined in m1 over their contacts, across abutting rows; the pads
# must be neighbours
proc boost::gate_m1 {names which side {reach {}}} {
    set pads [concat {*}[lmap name $names {pads $name $which $side}]]
    lassign $draw::stripe([lindex $names 0]) s0 s1
    set half [expr {($s1 - $s0) / 2.0 - 0.165}]
    set xs [lmap point $pads {lindex $point 0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    foreach x $reach {
        set x1 [expr {min($x1, $x - 0.2)}]
        set x2 [expr {max($x2, $x + 0.2)}]
    }
    set y [lindex $pads 0 1]
    draw::wire m1 0.23 $x1 $y $x2 $y
    return $y
}

# a gate strap or ring in m1 taken up to an m3 track, the via2 placed dy away
proc boost::rise {x y dy} {
    draw::via1 $x $y h
    draw::wire m2 0.28 $x $y $x [expr {$y + $dy}]
    draw::via2 $x [expr {$y + $dy}] v
}

# drain stripes of a diode carried in m1 to their own gate contact
proc boost::diode {name which side} {
    lassign $draw::span($name) low high
    set end [expr {$side eq "top" ? $high : $low}]
    set pads [pads $name $which $side]
    foreach x [xs $name $which] {
        set near [lindex [lsort -real -index 0 [lmap p $pads {list [expr {abs([lindex $p 0] - $x)}] {*}$p}]] 0]
        lassign $near - px py
        draw::rect m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $py
        draw::wire m1 0.23 [expr {min($x, $px) - 0.115}] $py [expr {max($x, $px) + 0.115}] $py
    }
}

# end dummies: gate and both stripes on the outer stripe's net, so that LVS drops them
proc boost::dummy {name side} {
    variable gnet
    set xs $draw::stripe($name)
    set half [expr {([lindex $xs 1] - [lindex $xs 0]) / 2.0 - 0.165}]
    lassign $draw::span($name) low high
    set end [expr {$side eq "top" ? $high : $low}]
    set row [concat {*}[lmap g [lsort -unique $gnet($name)] {pads $name $g $side}]]
    set row [lsort -real -index 0 $row]
    set y [lindex $row 0 1]
    foreach x [list [lindex $xs 0] [lindex $xs end]] pad [list [lindex $row 0 0] [lindex $row end 0]] step {1 -1} {
        draw::rect m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $y
        draw::wire m1 0.23 [expr {$x - $step * 0.115}] $y [expr {$pad + $step * $half}] $y
    }
}

# stripes of one net carried in m1 to the guard ring
proc boost::extend {name which side} {
    lassign $draw::frame($name) x1 y1 x2 y2
    lassign $draw::span($name) low high
    foreach x [xs $name $which] {
        if {$side eq "top"} {
            draw::rect m1 [expr {$x - 0.115}] $high [expr {$x + 0.115}] $y2
        } else {
            draw::rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $low
        }
    }
}

# poly resistor legs from the generator, placed like draw::mos; returns the legs' x and
# the bottom and top contact spans
proc boost::resistor {name x y args} {
    magic::box [draw::fmt $x] [draw::fmt $y] [draw::fmt $x] [draw::fmt $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$args
    set cell [instance list celldef $name]
    set here [pwd]
    cd $draw::work
    writeall force $cell
    cd $here
    magic::select cell $name
    set frame [lmap value [instance list abutment] {expr {$value * $draw::unit}}]
    magic::select clear
    lassign $frame x1 y1 x2 y2
    set xo [expr {($x1 + $x2) / 2.0}]
    set yo [expr {($y1 + $y2) / 2.0}]
    set legs {}
    foreach r [lsort -real -index 0 [draw::layer_rects [file join $draw::work $cell.mag] xpolycontact]] {
        lassign $r a b c d
        if {$b > 0} {
            lappend legs [expr {$xo + ($a + $c) / 2.0}]
            set top [list [expr {$yo + $b}] [expr {$yo + $d}]]
        } else {
            set bottom [list [expr {$yo + $b}] [expr {$yo + $d}]]
        }
    }
    return [list $frame $legs $bottom $top]
}

# three contacts down a ring side that carries no metal of its own
proc boost::ring_tap {x y} {
    foreach dy {-0.4 0 0.4} {
        draw::mcon $x [expr {$y + $dy}]
    }
    draw::wire m1 0.29 $x [expr {$y - 0.5}] $x [expr {$y + 0.5}]
}
