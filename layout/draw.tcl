# drawing helpers that every leaf script sources: the kit's generated devices with their
# contact positions, vias, straight wires and port labels, all in um

namespace eval draw {
    variable work .
    variable unit 0.005
}

proc draw::fmt {value} {
    return [format %.3fum $value]
}

proc draw::set_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    magic::box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    draw::set_box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# a straight run from (x1 y1) to (x2 y2), centred on that line, ends flush
proc draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        draw::rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        draw::rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        error "draw::wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# rectangles of one layer in a generated device's .mag, in um about the device's origin
proc draw::layer_rects {file layer} {
    variable unit
    set rects {}
    set inside 0
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * $unit}}]
        }
    }
    close $channel
    return $rects
}

# place a kit device from Magic's generator with the lower left corner of its frame (the
# guard ring's centre line) at (x y), and note where its contacts are:
#   draw::stripe(NAME)  x of each diffusion stripe, left to right
#   draw::span(NAME)    bottom and top of the stripes' contacts
#   draw::gate(NAME)    {x y} of each gate contact, top ones first
#   draw::frame(NAME)   the frame, x1 y1 x2 y2
proc draw::mos {name device x y args} {
    variable work
    variable stripe
    variable span
    variable gate
    variable frame
    magic::box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    set here [pwd]
    cd $work
    writeall force $cell
    cd $here
    magic::select cell $name
    set frame($name) [lmap value [instance list abutment] {expr {$value * $draw::unit}}]
    magic::select clear
    lassign $frame($name) x1 y1 x2 y2
    set xo [expr {($x1 + $x2) / 2.0}]
    set yo [expr {($y1 + $y2) / 2.0}]
    set file [file join $work $cell.mag]
    set contact [expr {[string match n* $device] ? "ndiffc" : "pdiffc"}]
    set stripe($name) {}
    set low 1e9
    set high -1e9
    foreach r [lsort -real -index 0 [layer_rects $file $contact]] {
        lassign $r a b c d
        lappend stripe($name) [expr {$xo + ($a + $c) / 2.0}]
        set low [expr {min($low, $yo + $b)}]
        set high [expr {max($high, $yo + $d)}]
    }
    set span($name) [list $low $high]
    set top {}
    set bottom {}
    foreach r [lsort -real -index 0 [layer_rects $file polycont]] {
        lassign $r a b c d
        set point [list [expr {$xo + ($a + $c) / 2.0}] [expr {$yo + ($b + $d) / 2.0}]]
        if {$b > 0} {lappend top $point} else {lappend bottom $point}
    }
    set gate($name) [concat $top $bottom]
    return $name
}

# vias as Magic draws them, centred on (x y); the lower metal runs along dir (v or h) and the
# upper metal across it
# a cut whose edges fall off the 5 nm grid is rounded down below its size and written as no
# cut at all, so every cut is centred on a 10 nm grid
proc draw::snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc draw::via1 {x y {dir v}} {
    set x [snap $x]
    set y [snap $y]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        draw::rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        draw::rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        draw::rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
}

proc draw::via2 {x y {dir v}} {
    set x [snap $x]
    set y [snap $y]
    draw::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$dir eq "v"} {
        draw::rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        draw::rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    } else {
        draw::rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
        draw::rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    }
}

proc draw::via3 {x y} {
    set x [snap $x]
    set y [snap $y]
    draw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw::rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    draw::rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# li to m1 over a guard ring or other local interconnect
proc draw::mcon {x y} {
    set x [snap $x]
    set y [snap $y]
    draw::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# label a port on metal that is already drawn, in the schematic's order
proc draw::port {name index layer x y} {
    draw::set_box [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port make $index
}
