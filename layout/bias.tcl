source layout/draw.tcl
set draw::work build/layout/bias
file mkdir $draw::work
load bias -force

namespace eval bias {
    variable net
    variable gnet
}

# row helpers
proc bias::width {nf l} {
    return [expr {1.14 + $nf * ($l + 0.29)}]
}

proc bias::row {name device x y w l nets gates args} {
    variable net
    variable gnet
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} {error "$name: [llength $nets] stripes for $nf fingers"}
    draw::mos $name $device $x $y w $w l $l nf $nf {*}$args
    set net($name) $nets
    set gnet($name) $gates
}

proc bias::xs {name which} {
    variable net
    set out {}
    foreach x $draw::stripe($name) n $net($name) {
        if {$n eq $which} {lappend out $x}
    }
    return $out
}

proc bias::side_pads {name side} {
    lassign $draw::frame($name) x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set row {}
    foreach point $draw::gate($name) {
        if {($side eq "top") == ([lindex $point 1] > $middle)} {lappend row $point}
    }
    return [lsort -real -index 0 $row]
}

# gate contacts of fingers on one net, along the top or bottom side
proc bias::pads {name which side} {
    variable gnet
    set out {}
    foreach point [side_pads $name $side] g $gnet($name) {
        if {$point ne "" && $g eq $which} {lappend out $point}
    }
    return $out
}

# strap centres that split the stripes' contact span evenly
proc bias::lanes {name count} {
    lassign $draw::span($name) low high
    set pitch [expr {($high - $low) / $count}]
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {$low + $pitch * ($i + 0.5)}]
    }
    return $out
}

proc bias::lane_width {name count {limit 1.2}} {
    lassign $draw::span($name) low high
    return [expr {min($limit, ($high - $low) / $count - 0.4)}]
}

proc bias::middle {name} {
    lassign $draw::span($name) low high
    return [expr {($low + $high) / 2.0}]
}

# via1 over a stripe, as tall as the strap allows
proc bias::via1 {x y height} {
    set h [expr {$height / 2.0}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
    draw::rect m2 [expr {$x - 0.18}] [expr {$y - $h}] [expr {$x + 0.18}] [expr {$y + $h}]
}

# via2 from a strap to a vertical track
proc bias::via2 {x y w h} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    draw::rect via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    draw::rect m2 [expr {$x - $a}] [expr {$y - $b - 0.05}] [expr {$x + $a}] [expr {$y + $b + 0.05}]
    draw::rect m3 [expr {$x - $a - 0.05}] [expr {$y - $b - 0.025}] [expr {$x + $a + 0.05}] [expr {$y + $b + 0.025}]
}

# m2 strap over a row, on every stripe of one net, reaching out to the given tracks
proc bias::strap {name which y width {tracks {}} {reach {}}} {
    set xs [xs $name $which]
    foreach x $xs {
        via1 $x $y [expr {$width - 0.2}]
    }
    set ends [concat $xs $tracks $reach]
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    draw::wire m2 $width $x1 $y $x2 $y
    foreach x $tracks {
        via2 $x $y 0.5 [expr {$width - 0.2}]
    }
}

# gates of one net joined in m1 over their contacts
proc bias::gate_m1 {name which side} {
    set pads [pads $name $which $side]
    lassign $draw::stripe($name) s0 s1
    set half [expr {($s1 - $s0) / 2.0 - 0.165}]
    set y [lindex $pads 0 1]
    draw::wire m1 0.23 [expr {[lindex $pads 0 0] - $half}] $y [expr {[lindex $pads end 0] + $half}] $y
    return $y
}

# gates of one net given a via1 each, for an m2 line drawn across several cells
proc bias::gate_vias {name which side} {
    set pads [pads $name $which $side]
    foreach point $pads {
        draw::via1 {*}$point h
    }
    return [lindex $pads 0 1]
}

# end dummies: gate and both stripes on the outer stripe's net, so that the fingers are off
# and LVS drops them as shorted
proc bias::dummy {name side} {
    variable net
    variable gnet
    set xs $draw::stripe($name)
    set nf [llength $gnet($name)]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set half [expr {$pitch / 2.0 - 0.165}]
    set row [side_pads $name $side]
    set y [lindex $row 0 1]
    lassign $draw::span($name) low high
    set end [expr {$side eq "top" ? $high : $low}]
    foreach outer [list 0 $nf] step {1 -1} {
        set which [lindex $net($name) $outer]
        set finger [expr {$outer == 0 ? 0 : $nf - 1}]
        set last -1
        while {[lindex $gnet($name) $finger] eq $which
               && [lindex $net($name) [expr {$outer == 0 ? $finger + 1 : $finger}]] eq $which} {
            set last $finger
            incr finger $step
        }
        if {$last < 0} continue
        set x [lindex $xs $outer]
        set reach [expr {[lindex $row $last 0] + $step * $half}]
        draw::rect m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $y
        draw::wire m1 0.23 [expr {$x - $step * 0.115}] $y $reach $y
    }
}

# stripes of one net carried in m1 to the guard ring
proc bias::extend {name which side} {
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

# the outer stripe carried sideways in m1 to the ring beside it
proc bias::tie_side {name which} {
    lassign $draw::frame($name) x1 y1 x2 y2
    set x [lindex [xs $name $which] 0]
    set ring [expr {abs($x - $x1) < abs($x - $x2) ? $x1 : $x2}]
    draw::wire m1 0.3 $ring [middle $name] $x [middle $name]
    draw::mcon $ring [middle $name]
}

# single contacts on a ring at the given x. The generator's ring vias (viagb and the like)
# clash where abutted cells meet, so cells that share a ring side are tied this way.
proc bias::ring {name side xs} {
    lassign $draw::frame($name) x1 y1 x2 y2
    foreach x $xs {
        draw::mcon $x [expr {$side eq "top" ? $y2 : $y1}]
    }
}

proc bias::track {x y1 y2 {width 0.5}} {
    draw::wire m3 $width $x [expr {min($y1, $y2) - 0.25}] $x [expr {max($y1, $y2) + 0.25}]
}

# m2 from a via1 on a stripe or pad up or down to a horizontal m2 line
proc bias::drop {x y1 y2} {
    draw::via1 $x $y1
    draw::wire m2 0.36 $x $y1 $x $y2
}

# floorplan
# x = 0 is the axis of the pmos mirror row
set unit_width [bias::width 4 0.5]
set pcas_width [bias::width 2 1]
set out_width [bias::width 2 1]
set mirror_width [bias::width 36 1]
set gap 0.6
set pitch 0.75

# the cascode drains are the middle stripes of mp3c, mp4c and mp6c, and mpsc's drain lies
# right above mpd's sense stripe
set pg_x [expr {-$pcas_width / 2.0}]
set ngc_x [expr {$pcas_width / 2.0}]
set vnc_x [expr {1.5 * $pcas_width}]
set mpsc_x [expr {-4 * $pcas_width - $gap - [bias::width 1 1]}]
set mpd_x [expr {$mpsc_x + 1.29}]

set rref_y 0.0
set unit_y [expr {$rref_y + 2.54 + 1.2}]

# rref
# turned on its side along the bottom in a ring of its own, with its contacts 14 um either
# side of the axis
draw::set_box -15.645 $rref_y -15.645 $rref_y
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rref w 1.41 l 26 nx 1 guard 1 viagl 100 viagr 100
magic::select cell rref
rotate 90
set rref_frame [lmap value [instance list abutment] {expr {$value * $draw::unit}}]
magic::select clear
lassign $rref_frame rref_left - rref_right rref_top
set rref_mid [expr {($rref_y + $rref_top) / 2.0}]
set rref_rs [expr {($rref_left + $rref_right) / 2.0 - 13.995}]
set rref_vss [expr {($rref_left + $rref_right) / 2.0 + 13.995}]

# beta multiplier units
# two-finger cells between end dummies, m1 in the middle of m2a..m2d and mna at the right
# end, all on gate line ng
set x [expr {-2.5 * $unit_width}]
foreach name {m2a m2b m1 m2c m2d mna} {
    set source [expr {[string match m2? $name] ? "rs" : "vss"}]
    set drain [dict get {m2a y2 m2b y2 m1 ng m2c y2 m2d y2 mna vpc} $name]
    bias::row $name nfet_01v8_lvt $x $unit_y 2 0.5 [list $source $source $drain $source $source] \
        [list $source ng ng $source] botc 0
    set x [expr {$x + $unit_width}]
}
lassign $draw::frame(m2a) unit_left - - unit_top
set unit_right [lindex $draw::frame(mna) 2]
set mid_y [expr {$unit_top + 2.1}]

# multiplier cascodes, start-up sink and nmos outputs
# the output cells stack mirror and cascode in one diffusion (vss, mirror, y, cascode, out),
# with mnr third of five. mnc is shorter and keeps a ring of its own.
bias::row mpd nfet_01v8 $mpd_x $mid_y 0.42 10 {sense vss} {vpc} botc 0 viagb 100
bias::row mn1c nfet_01v8_lvt 0 $mid_y 4 0.15 {ng ngc ng ngc ng ngc ng} [lrepeat 6 ngc]
set ncas_width [lindex $draw::frame(mn1c) 2]
bias::row mn2c nfet_01v8_lvt [expr {-$ncas_width}] $mid_y 4 0.15 {y2 pg y2 pg y2 pg y2} [lrepeat 6 ngc]
set x [expr {$ncas_width + 1.2}]
foreach name {mno1 mno2 mnr mno3} out {in_source in_boostn ngo in_boostp} {
    bias::row $name nfet_01v8 $x $mid_y 2 1 [list vss y_$name $out] {ngo vnc}
    set x [expr {$x + $out_width}]
}
bias::row mnc nfet_01v8 [expr {$x + $gap}] $mid_y 0.42 2 {vss vnc} {vnc} botc 0
set mid_top [lindex $draw::frame(mn1c) 3]
set out_right [lindex $draw::frame(mnc) 2]

# channel tracks, top down
set channel_top [expr {$mid_top + 0.9 + 6 * $pitch}]
for {set i 0} {$i < 7} {incr i} {
    set channel($i) [expr {$channel_top - $i * $pitch}]
}
set pcas_y [expr {$channel_top + 1.0}]

# pmos cascodes
# one cell each, in the order of the mirrors above them, with mpsc and mpc at the ends
bias::row mpsc pfet_01v8_lvt $mpsc_x $pcas_y 2 1 {xs sense} {vpc} topc 0
set x [expr {-4 * $pcas_width}]
foreach name {mpo1c mpo3c mp5c mp3c mp4c mp6c mpo4c mpo2c} \
        source {xo1 xo3 x5 x3 x4 x6 xo4 xo2} \
        drain {ip_tail ip_boostn ngo pg ngc vnc ip_boostp ip_sink} {
    bias::row $name pfet_01v8_lvt $x $pcas_y 4 1 [list $source $drain $source] {vpc vpc} topc 0
    set x [expr {$x + $pcas_width}]
}
bias::row mpc pfet_01v8_lvt [expr {$x + $gap}] $pcas_y 1.2 2 {vdd vpc} {vpc} topc 0
set pcas_left [lindex $draw::frame(mpsc) 0]
set pcas_right [lindex $draw::frame(mpc) 2]
set pcas_top [lindex $draw::frame(mp3c) 3]

# start-up device
# in a well of its own on vdd_start, clear of the vdd well
bias::row ms pfet_01v8 -22.6 $pcas_y 0.42 1 {vdd_start ngc} {sense} topc 0

# pmos mirrors
# two-finger units with mp3 and mp4 crossed in the middle and the outputs paired around
# them. mps sits at the left end beside a dummy on its own drain.
set order {o1 o1 o3 o3 5 5 3 4 4 3 6 6 o4 o4 o2 o2}
set stripes {xs xs vdd}
foreach unit $order {lappend stripes x$unit vdd}
lappend stripes vdd vdd
set mirror_y [expr {$pcas_top + 1.4}]
bias::row mirror pfet_01v8_lvt [expr {-$mirror_width / 2.0}] $mirror_y 2 1 $stripes \
    [list xs {*}[lrepeat 33 pg] vdd vdd] topc 0 viagt 100 viagb 100
lassign $draw::frame(mirror) mirror_left mirror_bottom mirror_right mirror_top

set left_edge [expr {$mirror_left - 0.6}]
set right_edge [expr {$out_right + 0.6}]

# rails and ring ties
draw::rect m1 $left_edge [expr {$rref_y - 1.2}] $right_edge [expr {$rref_y + 0.115}]
draw::rect m1 $left_edge [expr {$mirror_top - 0.115}] $right_edge [expr {$mirror_top + 1.2}]
draw::rect m1 [expr {$unit_left + 0.5}] [expr {$rref_top - 0.115}] [expr {$unit_right - 0.5}] [expr {$unit_y + 0.115}]
foreach name {m2a m2b m1 m2c m2d mna} {
    bias::ring $name bottom [list [expr {[lindex $draw::frame($name) 0] + 0.7}]]
}
foreach x {-8.0 0.0 10.0} name {m2a m1 m2d} {
    bias::ring $name top [list $x]
    draw::wire m1 0.6 $x [expr {$unit_top - 0.115}] $x [expr {$mid_y + 0.115}]
}
bias::ring mn1c bottom {0.0}
bias::ring mno2 bottom {10.0}
draw::rect nwell $pcas_left [expr {$pcas_y - 0.275}] $pcas_right $mirror_bottom
draw::rect m1 $pcas_left [expr {$pcas_top - 0.115}] $pcas_right [expr {$mirror_bottom + 0.115}]
foreach name {mpo1c mpo3c mp5c mp3c mp4c mp6c mpo4c mpo2c} {
    lassign $draw::frame($name) x1 - x2
    bias::ring $name top [list [expr {($x1 + $x2) / 2.0}]]
}
foreach name {mpsc mpc} x [list [lindex [bias::xs mpsc sense] 0] [lindex [bias::xs mpc vdd] 0]] {
    set top [lindex $draw::frame($name) 3]
    bias::ring $name top [list $x]
    draw::wire m1 0.3 $x $top $x $pcas_top
}
bias::extend mpc vdd top

# resistor ends
lassign [bias::lanes m2a 2] rs_lane y2_lane
set lane [bias::lane_width m2a 2]
draw::via1 $rref_rs $rref_mid
draw::wire m2 0.5 $rref_rs $rref_mid $rref_rs $rs_lane
draw::rect m1 [expr {$rref_vss - 0.3}] $rref_y [expr {$rref_vss + 0.3}] $rref_mid

# unit row wiring
set y2_x [lindex [bias::xs mn2c y2] 0]
set ng_x [lindex [bias::xs mn1c ng] end]
bias::strap m2a rs $rs_lane $lane {} [list $rref_rs]
foreach name {m2b m2c m2d} {bias::strap $name rs $rs_lane $lane}
draw::wire m2 $lane [lindex [bias::xs m2a rs] end] $rs_lane [lindex [bias::xs m2d rs] 0] $rs_lane
foreach name {m2a m2b m2c m2d} {bias::strap $name y2 $y2_lane $lane}
draw::wire m2 $lane [lindex [bias::xs m2a y2] 0] $y2_lane [lindex [bias::xs m2d y2] 0] $y2_lane
bias::via2 $y2_x $y2_lane 0.5 [expr {$lane - 0.2}]
foreach name {m2a m2b m1 m2c m2d mna} {
    set ng_y [bias::gate_vias $name ng top]
    bias::dummy $name top
    bias::extend $name vss bottom
}
draw::wire m2 0.36 [lindex [bias::pads m2a ng top] 0 0] $ng_y [lindex [bias::pads mna ng top] end 0] $ng_y
bias::via2 $ng_x $ng_y 0.5 0.28

# m1's drain stripe up into its gate strap
set ng_pads [bias::pads m1 ng top]
draw::rect m1 [expr {[lindex $ng_pads 0 0] - 0.18}] [expr {$ng_y - 0.13}] \
    [expr {[lindex $ng_pads end 0] + 0.18}] [expr {$ng_y + 0.13}]
set x [lindex [bias::xs m1 ng] 0]
draw::rect m1 [expr {$x - 0.115}] [lindex $draw::span(m1) 1] [expr {$x + 0.115}] $ng_y
set vpc_x [lindex $draw::stripe(mna) end]
bias::strap mna vpc $y2_lane $lane [list $vpc_x]

# multiplier cascodes
# every gate contact takes a via1 onto an m2 line along its side; mn1c's drain lane joins
# the top line and the ngc track the bottom one
lassign [bias::lanes mn2c 2] low high
set ncas_high $high
set lane [bias::lane_width mn2c 2]
bias::strap mn2c y2 $low $lane [list $y2_x]
bias::strap mn2c pg $high $lane [list $pg_x]
bias::strap mn1c ng $low $lane [list $ng_x]
bias::strap mn1c ngc $high $lane [list $ngc_x]
bias::track $y2_x $y2_lane $low
bias::track $ng_x $ng_y $low
foreach side {top bottom} {
    set y [bias::gate_vias mn2c ngc $side]
    bias::gate_vias mn1c ngc $side
    set x1 [expr {[lindex [bias::pads mn2c ngc $side] 0 0] - 0.2}]
    set x2 [expr {max([lindex [bias::pads mn1c ngc $side] end 0], $ngc_x) + 0.2}]
    draw::wire m2 0.36 $x1 $y $x2 $y
    set ncas_gate($side) $y
}
set x [lindex [bias::xs mn1c ngc] end]
draw::wire m2 0.36 $x $high $x $ncas_gate(top)
bias::via2 $ngc_x $ncas_gate(bottom) 0.3 0.28

# start-up sink
lassign [lindex $draw::gate(mpd) 0] vpc_mpd_x vpc_mpd_y
set sense_x [lindex [bias::xs mpd sense] 0]
draw::via1 $sense_x [bias::middle mpd]
bias::via2 $sense_x [bias::middle mpd] 0.3 0.28
bias::extend mpd vss bottom

# nmos outputs
set ngo_y [lindex [bias::pads mnr ngo bottom] 0 1]
set vnc_y [lindex [bias::pads mnr vnc top] 0 1]
foreach name {mno1 mno2 mnr mno3} {
    bias::gate_vias $name ngo bottom
    bias::gate_vias $name vnc top
    bias::tie_side $name vss
}
draw::wire m2 0.36 [lindex [bias::pads mno1 ngo bottom] 0 0] $ngo_y [lindex [bias::pads mno3 ngo bottom] 0 0] $ngo_y
lassign [lindex $draw::gate(mnc) 0] mnc_pad_x mnc_pad_y
set mnc_drain [lindex [bias::xs mnc vnc] 0]
bias::drop $mnc_pad_x $mnc_pad_y $vnc_y
bias::drop $mnc_drain [bias::middle mnc] $vnc_y
bias::tie_side mnc vss

# mnc's ring onto the row's
set x [lindex $draw::frame(mno3) 2]
draw::wire m1 0.3 $x [bias::middle mnc] [lindex $draw::frame(mnc) 0] [bias::middle mnc]
draw::mcon $x [bias::middle mnc]
draw::wire m2 0.36 [expr {$vnc_x - 0.3}] $vnc_y [expr {$mnc_drain + 0.2}] $vnc_y
bias::via2 $vnc_x $vnc_y 0.5 0.28

# out stripes up to the channel, mnr's also down onto its gate line
set out_y [bias::middle mnr]
foreach name {mno1 mno2 mnr mno3} {
    set x [lindex $draw::stripe($name) 2]
    draw::via1 $x $out_y
    bias::via2 $x $out_y 0.3 0.28
    set out_x($name) $x
}
draw::wire m2 0.36 $out_x(mnr) $out_y $out_x(mnr) $ngo_y

# pmos cascode wiring
set vpc_y [lindex [bias::pads mp3c vpc bottom] 0 1]
foreach name {mpsc mpo1c mpo3c mp5c mp3c mp4c mp6c mpo4c mpo2c mpc} {
    bias::gate_vias $name vpc bottom
}
set mpc_drain [lindex [bias::xs mpc vpc] 0]
bias::drop $mpc_drain [bias::middle mpc] $vpc_y
draw::wire m2 0.36 [lindex [bias::pads mpsc vpc bottom] 0 0] $vpc_y $mpc_drain $vpc_y
foreach x [list $vpc_mpd_x $vpc_x] {bias::via2 $x $vpc_y 0.5 0.28}

# the mirrors lie further out than their cascodes, so every cascode is tapped on the
# stripe facing its mirror
set pcas_tracks {}
foreach name {mpsc mpo1c mpo3c mp5c mp3c mp4c mp6c mpo4c mpo2c} {
    lassign $bias::net($name) source drain
    lassign [bias::lanes $name 2] low high
    set lane [bias::lane_width $name 2]
    set end [expr {$name in {mp3c mp6c mpo4c mpo2c} ? "end" : 0}]
    set source_x [lindex [bias::xs $name $source] $end]
    set drain_x [lindex [bias::xs $name $drain] 0]
    bias::strap $name $source $high $lane [list $source_x]
    bias::strap $name $drain $low $lane [list $drain_x]
    dict set pcas_tracks $source [list $source_x $high]
    dict set pcas_tracks $drain [list $drain_x $low]
}

# pmos mirror wiring
lassign [bias::lanes mirror 2] lane_b lane_a
set lane [bias::lane_width mirror 2]
foreach which {xo1 x5 x3 x6 xo2} {
    lassign [dict get $pcas_tracks $which] x y
    bias::strap mirror $which $lane_a $lane [list $x]
    bias::track $x $lane_a $y
}
foreach which {xs xo3 x4 xo4} {
    lassign [dict get $pcas_tracks $which] x y
    bias::strap mirror $which $lane_b $lane [list $x]
    bias::track $x $lane_b $y
}
set pg_y [bias::gate_m1 mirror pg bottom]
bias::dummy mirror bottom
bias::extend mirror vdd top
draw::via1 $pg_x $pg_y h
bias::via2 $pg_x $pg_y 0.5 0.28
bias::track $pg_x $pg_y $ncas_high

# start-up device wiring
set ms_drain [lindex [bias::xs ms ngc] 0]
lassign [lindex [bias::side_pads ms bottom] 0] ms_pad_x ms_pad_y
set ms_ngc_x [expr {$ms_drain + 0.95}]
bias::tie_side ms vdd_start
draw::wire m1 0.4 $left_edge [bias::middle ms] [lindex $draw::frame(ms) 0] [bias::middle ms]
draw::via1 $ms_drain [bias::middle ms]
draw::wire m2 0.36 [expr {$ms_drain - 0.18}] [bias::middle ms] [expr {$ms_ngc_x + 0.2}] [bias::middle ms]
bias::via2 $ms_ngc_x [bias::middle ms] 0.3 0.28
draw::via1 $ms_pad_x $ms_pad_y h
bias::via2 $ms_pad_x $ms_pad_y 0.3 0.28

# channel
# the pmos outputs come down onto the upper tracks and the nmos outputs up onto the lower
# ones, so that no two verticals meet
foreach which {ip_tail ip_boostn ip_boostp ip_sink ngo vnc sense} {
    set ${which}_x [lindex [dict get $pcas_tracks $which] 0]
}
foreach {which x1 x2 track} [list \
        sense $ms_pad_x $sense_x 0 \
        ip_tail $ip_tail_x $right_edge 0 \
        ip_boostn $ip_boostn_x $right_edge 1 \
        ngc $ms_ngc_x $ngc_x 2 \
        ip_boostp $ip_boostp_x $right_edge 2 \
        ip_sink $ip_sink_x $right_edge 3 \
        ngo $ngo_x $out_x(mnr) 4 \
        in_boostp $out_x(mno3) $right_edge 4 \
        in_source $out_x(mno1) $right_edge 5 \
        in_boostn $out_x(mno2) $right_edge 6] {
    set y $channel($track)
    set x2 [expr {$x2 == $right_edge ? $x2 : $x2 + 0.2}]
    draw::wire m2 0.3 [expr {$x1 - 0.2}] $y $x2 $y
    set channel_y($which) $y
}
foreach which {ip_tail ip_boostn ip_boostp ip_sink ngo} {
    lassign [dict get $pcas_tracks $which] x y
    bias::via2 $x $channel_y($which) 0.3 0.28
    bias::track $x $y $channel_y($which)
}
bias::via2 $out_x(mnr) $channel_y(ngo) 0.3 0.28
bias::track $out_x(mnr) $out_y $channel_y(ngo)
foreach which {in_source in_boostn in_boostp} name {mno1 mno2 mno3} {
    bias::via2 $out_x($name) $channel_y($which) 0.3 0.28
    bias::track $out_x($name) $out_y $channel_y($which)
}
bias::via2 $ms_pad_x $channel_y(sense) 0.3 0.28
bias::track $ms_pad_x $ms_pad_y $channel_y(sense)
bias::via2 $sense_x $channel_y(sense) 0.3 0.28
bias::track $sense_x [bias::middle mpd] [lindex [dict get $pcas_tracks sense] 1]
bias::via2 $ms_ngc_x $channel_y(ngc) 0.3 0.28
bias::track $ms_ngc_x [bias::middle ms] $channel_y(ngc)
bias::via2 $ngc_x $channel_y(ngc) 0.3 0.28
bias::track $ngc_x [lindex [dict get $pcas_tracks ngc] 1] $ncas_gate(bottom)
bias::track $vnc_x [lindex [dict get $pcas_tracks vnc] 1] $vnc_y
bias::track $vpc_mpd_x $vpc_y $vpc_mpd_y
draw::via1 $vpc_mpd_x $vpc_mpd_y h
bias::via2 $vpc_mpd_x $vpc_mpd_y 0.5 0.28
bias::track $vpc_x $vpc_y [lindex [bias::lanes mna 2] 1]

# ports
set port_x [expr {$right_edge - 0.2}]
draw::port vdd 1 m1 [expr {$left_edge + 0.3}] [expr {$mirror_top + 0.6}]
draw::port vss 2 m1 [expr {$left_edge + 0.3}] [expr {$rref_y - 0.6}]
draw::port vdd_start 3 m1 [expr {$left_edge + 0.3}] [bias::middle ms]
draw::port ip_tail 4 m2 $port_x $channel_y(ip_tail)
draw::port ip_sink 5 m2 $port_x $channel_y(ip_sink)
draw::port in_source 6 m2 $port_x $channel_y(in_source)
draw::port ip_boostn 7 m2 $port_x $channel_y(ip_boostn)
draw::port in_boostn 8 m2 $port_x $channel_y(in_boostn)
draw::port ip_boostp 9 m2 $port_x $channel_y(ip_boostp)
draw::port in_boostp 10 m2 $port_x $channel_y(in_boostp)

select top cell
gds write build/layout/bias.gds
