source layout/draw.tcl
set draw::work build/layout/cmfb
file mkdir $draw::work
load cmfb -force

namespace eval cmfb {
    variable net
    variable kind
    variable clock
    variable tie
    variable row
    variable gap 0.6
    variable axis
}

# device helpers
# one finger in its own guard ring, with the gate contact and the ring vias on the clock side
proc cmfb::device {name type w gate x y side nets} {
    variable net
    variable kind
    variable clock
    variable row
    if {$type eq "n"} {
        set device nfet_01v8_lvt
        set l 0.15
    } else {
        set device pfet_01v8_lvt
        set l 0.35
    }
    if {$side eq "top"} {
        set contacts {topc 1 botc 0 viagt 100}
    } else {
        set contacts {topc 0 botc 1 viagb 100}
    }
    draw::mos $name $device $x $y w $w l $l nf 1 guard 1 {*}$contacts
    set net($name) $nets
    set kind($name) $type
    set clock($name) $gate
    lappend row($side) $name
}

# transmission gate: both devices with the same stripe order, ring ties on the outer sides
proc cmfb::pair {x y side left right nets} {
    variable tie
    variable gap
    device {*}$left $x $y $side $nets
    set name [lindex $left 0]
    lassign $draw::frame($name) x1 - x2
    set tie($name) [expr {$x1 + 0.35}]
    device {*}$right [expr {$x2 + $gap}] $y $side $nets
    set name [lindex $right 0]
    lassign $draw::frame($name) x1 - x2
    set tie($name) [expr {$x2 - 0.35}]
}

proc cmfb::mirror {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

proc cmfb::row_top {side} {
    variable row
    set top 0
    foreach name $row($side) {
        set top [expr {max($top, [lindex $draw::frame($name) 3])}]
    }
    return $top
}

proc cmfb::between {left right} {
    return [expr {([lindex $draw::frame($left) 2] + [lindex $draw::frame($right) 0]) / 2.0}]
}

# the generator puts the bottom plate's via3 strip on the right, and flip moves it to the left
proc cmfb::cap {name x y flip} {
    draw::set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l 10
    if {$flip} {
        magic::select cell $name
        magic::sideways
        magic::select clear
    }
}

proc cmfb::xs {name which} {
    variable net
    set out {}
    foreach x $draw::stripe($name) n $net($name) {
        if {$n eq $which} {lappend out $x}
    }
    return $out
}

# m2 link over the stripes of one net in both devices, at the height where their contacts
# overlap, returning the middle of the gap between the devices and that height
proc cmfb::link {left right which} {
    lassign $draw::span($left) low1 high1
    lassign $draw::span($right) low2 high2
    set y [expr {(max($low1, $low2) + min($high1, $high2)) / 2.0}]
    set xs [concat [xs $left $which] [xs $right $which]]
    foreach x $xs {
        draw::via1 $x $y v
    }
    draw::wire m2 0.26 [expr {[lindex $xs 0] - 0.18}] $y [expr {[lindex $xs end] + 0.18}] $y
    return [list [between $left $right] $y]
}

# stripes of one net carried in m1 through the ring to a line at y
proc cmfb::loop {which y names {reach {}}} {
    set xs $reach
    foreach name $names {
        lassign $draw::span($name) low high
        set end [expr {$y < $low ? $low : $high}]
        foreach x [xs $name $which] {
            draw::rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $end
            lappend xs $x
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    draw::wire m1 0.3 $x1 $y $x2 $y
}

# via stack from a metal layer upwards at x, with the next metal between the heights
proc cmfb::climb {x layer ys {end {}}} {
    set widths {1 0.3 2 0.26 3 0.4 4 0.4}
    foreach y $ys next [concat [lrange $ys 1 end] [list $end]] {
        switch $layer {
            1 {draw::via1 $x $y h}
            2 {draw::via2 $x $y}
            3 {draw::via3 $x $y}
        }
        incr layer
        if {$next ne ""} {
            draw::wire m$layer [dict get $widths $layer] $x $y $x $next
        }
    }
}

# gate contact up to its clock bus
proc cmfb::gate {name buses} {
    variable clock
    lassign [lindex $draw::gate($name) 0] x y
    set bus [dict get $buses $clock($name)]
    draw::via1 $x $y h
    draw::wire m2 0.26 $x $y $x $bus
    draw::via2 $x $bus
}

# ring to its rail, in m1 for the substrate rings and in m2 across the vss rail for the wells
proc cmfb::ring {name vss vdd} {
    variable kind
    variable tie
    lassign $draw::frame($name) x1 y1 x2 y2
    set edge [expr {$vss > $y2 ? $y2 : $y1}]
    set x $tie($name)
    if {$kind($name) eq "n"} {
        draw::wire m1 0.3 $x $edge $x $vss
    } else {
        draw::via1 $x $edge h
        draw::wire m2 0.26 $x $edge $x $vdd
        draw::via1 $x $vdd h
    }
}

# floorplan
# clock verticals on the left edge, the four capacitors in one row between the switch rows,
# rails joined on the right edge
set pair_width [expr {1.58 + $cmfb::gap + 1.78}]
set pitch [expr {$pair_width + $cmfb::gap}]
set clocks {p1 p1_b p2 p2_b pre pre_b}
set clock_x {0.5 1.0 1.5 2.0 2.5 3.0}
set cap_left 4.5
set cap_gap 1.2
set strip 1.46
set cap_size 10.4
set cmfb::axis [expr {$cap_left + 2 * ($strip + $cap_size) + 1.5 * $cap_gap}]
set axis $cmfb::axis
set cap_split [expr {$cap_left + $strip + $cap_size + $cap_gap / 2.0}]
set start [expr {$cap_split - $pitch - $pair_width}]
set sense_x [list [expr {$axis - 6}] [expr {$axis + 6}]]

# bottom row levels
set vcmref_y 0.4
set y 1.2
foreach name [lreverse $clocks] {
    dict set bus_low $name $y
    set y [expr {$y + 0.7}]
}
set vdd_low [expr {$y + 0.1}]
set vss_low [expr {$vdd_low + 0.8}]
set row_low [expr {$vss_low + 0.6}]

# bottom row: refresh and sampling switches of rbottom, cmc precharge on the axis
cmfb::pair $start $row_low bottom {mr2p_p p 0.84 p1_b} {mr2n_p n 0.42 p1} {rbottom_p vcmref}
cmfb::pair [expr {$start + $pitch}] $row_low bottom {ms2n_p n 0.42 p2} {ms2p_p p 0.84 p2_b} {rbottom_p cmc}
cmfb::pair [expr {$axis - $cmfb::gap / 2.0 - 1.58}] $row_low bottom \
    {mpre_cmc_n n 0.42 pre} {mpre_cmc_p p 0.84 pre_b} {cmc vcmref}
cmfb::pair [cmfb::mirror $cap_split] $row_low bottom {ms2p_n p 0.84 p2_b} {ms2n_n n 0.42 p2} {cmc rbottom_n}
cmfb::pair [cmfb::mirror [expr {$start + $pair_width}]] $row_low bottom \
    {mr2n_n n 0.42 p1} {mr2p_n p 0.84 p1_b} {vcmref rbottom_n}

set loop_low [expr {[cmfb::row_top bottom] + 0.25}]
set via2_y [expr {$loop_low + 0.6}]
set bar_y [expr {$loop_low + 1.2}]
set cap_bottom [expr {$bar_y + 1.8}]
set cap_top [expr {$cap_bottom + $cap_size}]

# capacitors, the p side flipped so that every via3 strip faces outwards
cmfb::cap crefresh_p $cap_left $cap_bottom 1
cmfb::cap csense_p [expr {$cap_split + $cap_gap / 2.0}] $cap_bottom 1
cmfb::cap csense_n [expr {$axis + $cap_gap / 2.0}] $cap_bottom 0
cmfb::cap crefresh_n [cmfb::mirror [expr {$cap_split - $cap_gap / 2.0}]] $cap_bottom 0

# top row: refresh and sampling switches of rtop, output precharge beside the axis
set loop_high [expr {$cap_top + 1.4}]
set drop_y [expr {$loop_high - 0.6}]
set row_high [expr {$loop_high + 0.3}]
cmfb::pair $start $row_high top {mr1p_p p 0.84 p1_b} {mr1n_p n 0.42 p1} {rtop_p vcm}
cmfb::pair [expr {$start + $pitch}] $row_high top {ms1n_p n 0.42 p2} {ms1p_p p 0.84 p2_b} {rtop_p voutp}
cmfb::pair [expr {$axis - $cmfb::gap / 2.0 - $pair_width}] $row_high top \
    {mpre_outp_n n 0.84 pre} {mpre_outp_p p 1.68 pre_b} {voutp vcm}
cmfb::pair [expr {$axis + $cmfb::gap / 2.0}] $row_high top \
    {mpre_outn_p p 1.68 pre_b} {mpre_outn_n n 0.84 pre} {vcm voutn}
cmfb::pair [cmfb::mirror $cap_split] $row_high top {ms1p_n p 0.84 p2_b} {ms1n_n n 0.42 p2} {voutn rtop_n}
cmfb::pair [cmfb::mirror [expr {$start + $pair_width}]] $row_high top \
    {mr1n_n n 0.42 p1} {mr1p_n p 0.84 p1_b} {vcm rtop_n}

# the two precharge pfets sit closer than the well spacing, so their wells are merged
lassign $draw::frame(mpre_outp_p) - y1 x1 y2
lassign $draw::frame(mpre_outn_p) x2
draw::rect nwell $x1 [expr {$y1 - 0.265}] $x2 [expr {$y2 + 0.265}]

# top row levels
set vss_high [expr {[cmfb::row_top top] + 0.6}]
set vdd_high [expr {$vss_high + 0.8}]
set y [expr {$vdd_high + 0.8}]
foreach name $clocks {
    dict set bus_high $name $y
    set y [expr {$y + 0.7}]
}
set vcm_y [expr {$y + 0.1}]
set top_edge [expr {$vcm_y + 0.4}]

# gates and rings
foreach name $cmfb::row(top) {
    cmfb::gate $name $bus_high
    cmfb::ring $name $vss_high $vdd_high
}
foreach name $cmfb::row(bottom) {
    cmfb::gate $name $bus_low
    cmfb::ring $name $vss_low $vdd_low
}

# clock buses and their verticals on the left edge
set row_right [expr {[lindex $draw::frame(mr1p_n) 2] + 0.5}]
foreach name $clocks x $clock_x {
    set low [dict get $bus_low $name]
    set high [dict get $bus_high $name]
    draw::wire m3 0.4 [expr {$x - 0.25}] $low $row_right $low
    draw::wire m3 0.4 [expr {$x - 0.25}] $high $row_right $high
    draw::wire m2 0.26 $x [expr {$low - 0.2}] $x [expr {$high + 0.2}]
    draw::via2 $x $low
    draw::via2 $x $high
}

# rails
set row_left [expr {[lindex $draw::frame(mr1p_p) 0] - 0.2}]
set vss_x [expr {[cmfb::mirror $cap_left] + 1.5}]
set vdd_x [expr {$vss_x + 0.8}]
foreach y [list $vss_low $vss_high] {
    draw::wire m1 0.4 $row_left $y [expr {$vss_x + 0.2}] $y
}
foreach y [list $vdd_low $vdd_high] {
    draw::wire m1 0.4 $row_left $y [expr {$vdd_x + 0.2}] $y
}
draw::wire m1 0.4 $vss_x [expr {$vss_low - 0.2}] $vss_x [expr {$vss_high + 0.2}]
draw::wire m1 0.4 $vdd_x [expr {$vdd_low - 0.2}] $vdd_x [expr {$vdd_high + 0.2}]

# vcm and the outputs to the top edge
set vcm_links {}
foreach {left right} {mr1p_p mr1n_p mpre_outp_n mpre_outp_p mpre_outn_p mpre_outn_n mr1n_n mr1p_n} {
    lappend vcm_links [cmfb::link $left $right vcm]
}
foreach point $vcm_links {
    lassign $point x y
    draw::wire m2 0.26 $x $y $x $vcm_y
    draw::via2 $x $vcm_y
}
draw::wire m3 0.4 [expr {[lindex $vcm_links 0 0] - 0.25}] $vcm_y [expr {[lindex $vcm_links end 0] + 0.25}] $vcm_y
lassign [cmfb::link ms1n_p ms1p_p voutp] outp_x outp_y
lassign [cmfb::link ms1p_n ms1n_n voutn] outn_x outn_y
foreach x [list $outp_x $outn_x] y [list $outp_y $outn_y] {
    draw::wire m2 0.26 $x $y $x $top_edge
}

# rtop: one m1 line under both switches, down to the refresh capacitor's m3 plate
cmfb::loop rtop_p $loop_high {mr1p_p mr1n_p ms1n_p ms1p_p}
cmfb::loop rtop_n $loop_high {ms1p_n ms1n_n mr1n_n mr1p_n}
foreach x [list [cmfb::between mr1n_p ms1n_p] [cmfb::between ms1n_n mr1n_n]] {
    cmfb::climb $x 1 [list $loop_high $drop_y] [expr {$cap_top - 0.2}]
}

# outputs down to the sense capacitors' m3 plates
set sample_p [lindex [cmfb::xs ms1p_p voutp] 0]
set sample_n [lindex [cmfb::xs ms1p_n voutn] 0]
cmfb::loop voutp $loop_high {mpre_outp_n mpre_outp_p} [list $sample_p]
cmfb::loop voutn $loop_high {mpre_outn_p mpre_outn_n} [list $sample_n]
foreach x [list $sample_p $sample_n] y [list $outp_y $outn_y] {
    draw::wire m2 0.26 $x $y $x $loop_high
    draw::via1 $x $loop_high h
}
foreach x $sense_x {
    cmfb::climb $x 1 [list $loop_high $drop_y] [expr {$cap_top - 0.2}]
}

# vcmref to the bottom edge
# the precharge switch's riser sits left of the axis to keep it out from under the cmc trunk
lassign [cmfb::link mr2p_p mr2n_p vcmref] vcmref_left
lassign [cmfb::link mr2n_n mr2p_n vcmref] vcmref_right
cmfb::link mpre_cmc_n mpre_cmc_p vcmref
lassign [cmfb::link ms2n_p ms2p_p cmc] - link_y
cmfb::link ms2p_n ms2n_n cmc
foreach x [list $vcmref_left [expr {$axis - 0.5}] $vcmref_right] {
    draw::wire m2 0.26 $x $vcmref_y $x $link_y
    draw::via2 $x $vcmref_y
}
draw::wire m3 0.4 [expr {$vcmref_left - 0.25}] $vcmref_y [expr {$vcmref_right + 0.25}] $vcmref_y

# rbottom: one m1 line under both switches, up to the refresh capacitor's top plate
cmfb::loop rbottom_p $loop_low {mr2p_p mr2n_p ms2n_p ms2p_p}
cmfb::loop rbottom_n $loop_low {ms2p_n ms2n_n mr2n_n mr2p_n}
foreach x [list [cmfb::between mr2n_p ms2n_p] [cmfb::between ms2n_n mr2n_n]] {
    cmfb::climb $x 1 [list $loop_low $via2_y $bar_y] [expr {$cap_bottom + 0.8}]
}

# cmc bar in m4, sense plate drops equally far from the axis
set sample_p [lindex [cmfb::xs ms2p_p cmc] end]
set sample_n [lindex [cmfb::xs ms2p_n cmc] 0]
foreach x [list $sample_p $sample_n] {
    draw::wire m2 0.26 $x $link_y $x $via2_y
    cmfb::climb $x 2 [list $via2_y $bar_y]
}
cmfb::loop cmc $loop_low {mpre_cmc_n mpre_cmc_p}
cmfb::climb $axis 1 [list $loop_low $via2_y $bar_y]
draw::wire m4 0.4 [expr {$sample_p - 0.2}] $bar_y [expr {$sample_n + 0.2}] $bar_y
foreach x $sense_x {
    draw::wire m4 0.4 $x $bar_y $x [expr {$cap_bottom + 0.8}]
}
draw::wire m4 0.4 $axis 0 $axis $bar_y

# ports
set middle [expr {($cap_bottom + $cap_top) / 2.0}]
draw::port voutp 1 m2 $outp_x [expr {$top_edge - 0.2}]
draw::port voutn 2 m2 $outn_x [expr {$top_edge - 0.2}]
draw::port cmc 3 m4 $axis 0.2
draw::port vcm 4 m3 $axis $vcm_y
draw::port vcmref 5 m3 [expr {$axis + 2}] $vcmref_y
foreach name $clocks x $clock_x index {6 7 8 9 10 11} {
    draw::port $name $index m2 $x $middle
}
draw::port vdd 12 m1 $vdd_x $middle
draw::port vss 13 m1 $vss_x $middle

select top cell
gds write build/layout/cmfb.gds
