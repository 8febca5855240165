source layout/draw.tcl
set draw::work build/layout/ota_core
file mkdir $draw::work
load ota_core -force

namespace eval core {
    variable net
    variable gnet
}

# row helpers
proc core::width {nf l} {
    return [expr {1.14 + $nf * ($l + 0.29)}]
}

proc core::row {name device x y w l nets gates args} {
    variable net
    variable gnet
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} {error "$name: [llength $nets] stripes for $nf fingers"}
    draw::mos $name $device $x $y w $w l $l nf $nf {*}$args
    set net($name) $nets
    set gnet($name) $gates
}

# stripes and gates of two-finger units that share their source stripes
proc core::units {source order drains gates} {
    set stripes [list $source]
    set fingers {}
    foreach unit $order {
        lappend stripes [dict get $drains $unit] $source
        lappend fingers [dict get $gates $unit] [dict get $gates $unit]
    }
    return [list $stripes $fingers]
}

proc core::xs {name which} {
    variable net
    set out {}
    foreach x $draw::stripe($name) n $net($name) {
        if {$n eq $which} {lappend out $x}
    }
    return $out
}

# gate contacts of fingers on one net, along the top or bottom side
proc core::pads {name which side} {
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

# strap centres that split the stripes' contact span evenly
proc core::lanes {name count} {
    lassign $draw::span($name) low high
    set pitch [expr {($high - $low) / $count}]
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {$low + $pitch * ($i + 0.5)}]
    }
    return $out
}

proc core::lane_width {name count {limit 1.2}} {
    lassign $draw::span($name) low high
    return [expr {min($limit, ($high - $low) / $count - 0.4)}]
}

# via1 over a stripe, as tall as the strap allows
proc core::via1 {x y height} {
    set h [expr {$height / 2.0}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
    draw::rect m2 [expr {$x - 0.18}] [expr {$y - $h}] [expr {$x + 0.18}] [expr {$y + $h}]
}

# via2 from a strap to a vertical track
proc core::via2 {x y w h} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    draw::rect via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    draw::rect m2 [expr {$x - $a}] [expr {$y - $b - 0.05}] [expr {$x + $a}] [expr {$y + $b + 0.05}]
    draw::rect m3 [expr {$x - $a - 0.05}] [expr {$y - $b - 0.025}] [expr {$x + $a + 0.05}] [expr {$y + $b + 0.025}]
}

# m2 strap over a row, on every stripe of one net, reaching out to the given tracks
proc core::strap {name which y width {tracks {}}} {
    set xs [xs $name $which]
    foreach x $xs {
        via1 $x $y [expr {$width - 0.2}]
    }
    set ends [concat $xs $tracks]
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    draw::wire m2 $width $x1 $y $x2 $y
    foreach x $tracks {
        via2 $x $y 0.5 [expr {$width - 0.2}]
    }
}

# gates of one net joined in m1 over their contacts
proc core::gate_m1 {name which side} {
    set pads [pads $name $which $side]
    lassign $draw::stripe($name) s0 s1
    set half [expr {($s1 - $s0) / 2.0 - 0.165}]
    set y [lindex $pads 0 1]
    draw::wire m1 0.23 [expr {[lindex $pads 0 0] - $half}] $y [expr {[lindex $pads end 0] + $half}] $y
    return $y
}

# gates of one net joined in m2 through via1 on each contact
proc core::gate_m2 {name which side {reach {}}} {
    set pads [pads $name $which $side]
    set xs {}
    foreach point $pads {
        lassign $point x y
        draw::via1 $x $y h
        lappend xs $x
    }
    set ends [concat $xs $reach]
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
    draw::wire m2 0.36 $x1 $y $x2 $y
    return $y
}

# end dummies: gate and both stripes on the outer stripe's net, so that the fingers are off
# and LVS drops them as shorted
proc core::dummy {name side} {
    variable net
    variable gnet
    set xs $draw::stripe($name)
    set nf [llength $gnet($name)]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set half [expr {$pitch / 2.0 - 0.165}]
    lassign $draw::frame($name) x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set row {}
    foreach point $draw::gate($name) {
        if {($side eq "top") == ([lindex $point 1] > $middle)} {lappend row $point}
    }
    set row [lsort -real -index 0 $row]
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
proc core::extend {name which side} {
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

# the diode's drain stripe joined in m2 to the dummy's outer stripe, which carries the gate
proc core::diode {name y} {
    lassign $draw::stripe($name) s0 s1
    via1 $s0 $y 0.5
    via1 $s1 $y 0.5
    draw::wire m2 0.7 [expr {$s0 - 0.18}] $y [expr {$s1 + 0.18}] $y
}

proc core::track {x y1 y2 {width 0.8}} {
    draw::wire m3 $width $x [expr {min($y1, $y2) - 0.5}] $x [expr {max($y1, $y2) + 0.5}]
}

# floorplan
set pmos_width [core::width 64 0.75]
set sink_width [core::width 16 2]
set axis [expr {$pmos_width - $sink_width / 2.0}]
set cell_width [core::width 6 0.5]
set cmfb_width [core::width 14 1]

# tail row on the vss rail
# mtail and mrep_tail alternate 2:1, and mtail_diode sits at the left end beside a dummy
# whose stripes are both on the diode's drain, so that it is shorted
lassign [core::units vss [lrepeat 6 A C A] {A tail C rep_tail} {A ip_tail C ip_tail}] stripes fingers
core::row tail nfet_01v8 0 0 4 1 [list ip_tail ip_tail {*}$stripes vss vss] \
    [list ip_tail ip_tail {*}$fingers vss vss] botc 0 viagb 100
lassign $draw::frame(tail) - tail_bottom tail_right tail_top

# cmfb row
lassign [core::units vss {A B C C B A} {A nsource_p B nsource_n C rep_sink} {A cmc B cmc C vcmref}] stripes fingers
core::row cmfb nfet_01v8 [expr {$axis - $cmfb_width / 2.0}] [expr {$tail_top + 1.6}] 5 1 \
    [list vss {*}$stripes vss] [list vss {*}$fingers vss] viagl 100 viagr 100
lassign $draw::frame(cmfb) cmfb_left - cmfb_right cmfb_top

# sink row
lassign [core::units vss {A B C C B A} {A nsource_p B nsource_n C rep_sink} {A ip_sink B ip_sink C ip_sink}] stripes fingers
core::row sink nfet_01v8 [expr {$pmos_width - $sink_width}] [expr {$cmfb_top + 1.6}] 10 2 \
    [list ip_sink ip_sink {*}$stripes vss vss] [list ip_sink ip_sink {*}$fingers vss vss] \
    botc 0 viagb 100
lassign $draw::frame(sink) sink_left - sink_right sink_top

# cascodes: the p and n halves mirrored about the axis, the replica on the left
set ncas_y [expr {$sink_top + 2.4}]
set x [expr {$axis - 2 * $cell_width}]
foreach half {rep p n} gate {vcasn ngate_p ngate_n} source {rep_sink nsource_p nsource_n} drain {vcmref voutp voutn} {
    core::row ncas_$half nfet_01v8 $x $ncas_y 5 0.5 [list $source $source $drain $source $drain $source $source] \
        [list $source $gate $gate $gate $gate $source] topc 0 viagb 100
    set x [expr {$x + $cell_width}]
}
set ncas_top [lindex $draw::frame(ncas_p) 3]

set pcas_y [expr {$ncas_top + 3.0}]
set x [expr {$axis - 2 * $cell_width}]
foreach half {rep p n} gate {vcasp pgate_p pgate_n} source {rep_fold psource_p psource_n} drain {vcmref voutp voutn} {
    core::row pcas_$half pfet_01v8_lvt $x $pcas_y 10 0.5 [list $source $source $drain $source $drain $source $source] \
        [list $source $gate $gate $gate $gate $source] topc 0 viagt 100
    set x [expr {$x + $cell_width}]
}
set pcas_top [lindex $draw::frame(pcas_p) 3]

# pmos sources
# msource_p, msource_n and mrep_source in ABCCBA units, msource_diode at the left end beside
# a dummy on its drain as in the tail row
lassign [core::units vdd [lrepeat 5 A B C C B A] {A psource_p B psource_n C rep_fold} {A in_source B in_source C in_source}] stripes fingers
core::row source pfet_01v8 0 [expr {$pcas_top + 1.2}] 12 0.75 [list in_source in_source {*}$stripes vdd vdd] \
    [list in_source in_source {*}$fingers vdd vdd] topc 0 viagt 100 viagb 100
lassign $draw::frame(source) - source_bottom source_right source_top

# input pair
# two rows cross-coupled ABBAABBAAB over BAABBAABBA, with the replica input in a row of its own
# between them, so that all three share one centroid
set array_x 3.0
set row_height [expr {6 + 1.57}]
set y [expr {$source_bottom - 1.8 - 3 * $row_height}]
set drains {A psource_n B psource_p C rep_fold}
set inputs {A vinp B vinn C vcm}
foreach name {in_low in_rep in_high} order {{B A A B B A A B B A} {C C C C C C C C C C} {A B B A A B B A A B}} {
    set source [expr {$name eq "in_rep" ? "rep_tail" : "tail"}]
    lassign [core::units $source $order $drains $inputs] stripes fingers
    set sides [dict get {in_low {viagb 100} in_rep {} in_high {viagt 100}} $name]
    core::row $name nfet_01v8_lvt $array_x $y 6 0.5 [list $source {*}$stripes $source] \
        [list $source {*}$fingers $source] {*}$sides
    set y [lindex $draw::frame($name) 3]
}
lassign $draw::frame(in_low) array_left array_bottom array_right
set array_top [lindex $draw::frame(in_high) 3]
set array_mid [expr {($array_left + $array_right) / 2.0}]

# rails and vss spines
draw::rect m1 -1.1 [expr {$tail_bottom - 1.2}] [expr {$pmos_width + 1.2}] [expr {$tail_bottom + 0.115}]
draw::rect m1 -1.1 [expr {$source_top - 0.115}] [expr {$pmos_width + 1.2}] [expr {$source_top + 1.2}]
draw::wire m1 0.6 -0.8 $tail_bottom -0.8 [expr {$array_bottom + 0.115}]
draw::wire m1 0.23 -1.1 $array_bottom [expr {$array_left + 1.0}] $array_bottom
set spine [expr {$pmos_width + 0.9}]
draw::wire m1 1.0 $spine $tail_bottom $spine $ncas_y
lassign $draw::frame(cmfb) - y1 x2 y2
draw::wire m1 0.6 $x2 [expr {($y1 + $y2) / 2.0}] $spine [expr {($y1 + $y2) / 2.0}]
lassign $draw::frame(sink) x1 y1
draw::rect m1 $x1 [expr {$y1 - 0.85}] $spine [expr {$y1 + 0.115}]
lassign $draw::frame(ncas_rep) ncas_left
draw::wire m1 0.23 $ncas_left $ncas_y $spine $ncas_y

# pcas wells and rings joined to the pmos row
lassign $draw::frame(pcas_n) - - pcas_right
draw::rect nwell [expr {$ncas_left - 0.3}] $pcas_top [expr {$pcas_right + 0.3}] $source_bottom
draw::rect m1 $ncas_left [expr {$pcas_top - 0.115}] $pcas_right [expr {$source_bottom + 0.115}]

# track positions
set fold_tracks [list [expr {$array_mid - 1.2}]]
set rep_tail_tracks [list [expr {$array_mid + 1.2}]]
set psource_p_tracks [list [expr {$array_mid - 3.4}] [expr {$array_mid + 3.4}]]
set psource_n_tracks [list [expr {$array_mid - 5.0}] [expr {$array_mid + 5.0}]]
set tail_tracks [list [expr {$array_mid - 6.6}] [expr {$array_mid + 6.6}]]
set rep_x [expr {$axis - 1.5 * $cell_width}]
set p_x [expr {$axis - 0.5 * $cell_width}]
set n_x [expr {$axis + 0.5 * $cell_width}]
set rep_source_x [expr {$rep_x - 1.2}]
set rep_drain_x [expr {$rep_x + 1.2}]
set p_source_x [expr {$p_x - 1.2}]
set p_drain_x [expr {$p_x + 1.2}]
set n_source_x [expr {$n_x + 1.2}]
set n_drain_x [expr {$n_x - 1.2}]

# pmos source wiring
set lanes [core::lanes source 3]
set wide [core::lane_width source 3 1.6]
lassign $lanes low middle high
core::diode source $low
core::strap source rep_fold $low $wide [list {*}$fold_tracks $rep_source_x]
core::strap source psource_n $middle $wide [list {*}$psource_n_tracks $n_source_x]
core::strap source psource_p $high $wide [list {*}$psource_p_tracks $p_source_x]
set source_lanes [dict create rep_fold $low psource_n $middle psource_p $high]
core::gate_m1 source in_source bottom
core::dummy source bottom
core::extend source vdd top

# input pair wiring
# the drain lanes swap between the two rows, so that each input gate strap lies beside
# psource_p in one row and psource_n in the other
set wide [core::lane_width in_low 3]
foreach name {in_low in_high} order {{psource_p tail psource_n} {psource_n tail psource_p}} {
    foreach which $order y [core::lanes $name 3] {
        core::strap $name $which $y $wide [set ${which}_tracks]
        dict lappend input_lanes $which $y
    }
    core::gate_m2 $name vinp top [list 1.4]
    core::gate_m2 $name vinn bottom [list 2.2]
    core::dummy $name top
}
lassign [core::lanes in_rep 2] low high
core::strap in_rep rep_tail $low $wide $rep_tail_tracks
core::strap in_rep rep_fold $high $wide $fold_tracks

# vcm on both sides of the replica row, so that it couples equally to vinp and vinn
set vcm_y [core::gate_m2 in_rep vcm top [list -1.1 [expr {$array_right + 0.6}]]]
set vcm_low [core::gate_m2 in_rep vcm bottom [list [expr {$array_right + 0.6}]]]
draw::wire m2 0.36 [expr {$array_right + 0.6}] $vcm_low [expr {$array_right + 0.6}] $vcm_y
core::dummy in_rep top

# input gates on the left edge
set vinp_low [lindex [core::pads in_low vinp top] 0 1]
set vinp_high [lindex [core::pads in_high vinp top] 0 1]
set vinn_low [lindex [core::pads in_low vinn bottom] 0 1]
set vinn_high [lindex [core::pads in_high vinn bottom] 0 1]
core::track 1.4 $vinp_low $vinp_high 0.5
core::track 2.2 $vinn_low $vinn_high 0.5
foreach y [list $vinp_low $vinp_high] {core::via2 1.4 $y 0.3 0.28}
foreach y [list $vinn_low $vinn_high] {core::via2 2.2 $y 0.3 0.28}

# tracks from the array to the pmos row and the tail row
lassign [core::lanes tail 2] tail_low tail_high
set wide [core::lane_width tail 2]
core::diode tail $tail_high
core::strap tail tail $tail_low $wide $tail_tracks
core::strap tail rep_tail $tail_high $wide $rep_tail_tracks
core::gate_m1 tail ip_tail top
core::dummy tail top
core::extend tail vss bottom

foreach which {psource_p psource_n} {
    set low_lane [tcl::mathfunc::min {*}[dict get $input_lanes $which]]
    foreach x [set ${which}_tracks] {core::track $x $low_lane [dict get $source_lanes $which]}
}
foreach x $fold_tracks {core::track $x $high [dict get $source_lanes rep_fold]}
foreach x $tail_tracks {core::track $x $tail_low [tcl::mathfunc::max {*}[dict get $input_lanes tail]]}
foreach x $rep_tail_tracks {core::track $x $tail_high $low}

# cascode wiring
set wide [core::lane_width pcas_p 2]
foreach half {rep p n} source_x [list $rep_source_x $p_source_x $n_source_x] drain_x [list $rep_drain_x $p_drain_x $n_drain_x] {
    lassign $core::net(pcas_$half) source - drain
    lassign [core::lanes pcas_$half 2] low high
    core::strap pcas_$half $source $high $wide [list $source_x]
    core::strap pcas_$half $drain $low $wide [list $drain_x]
    core::track $source_x $high [dict get $source_lanes $source]
    dict set pcas_drain $half $low
    core::gate_m1 pcas_$half [lindex $core::gnet(pcas_$half) 1] bottom
    core::dummy pcas_$half bottom
}
set wide [core::lane_width ncas_p 2]
foreach half {rep p n} source_x [list $rep_source_x $p_source_x $n_source_x] drain_x [list $rep_drain_x $p_drain_x $n_drain_x] {
    lassign $core::net(ncas_$half) source - drain
    lassign [core::lanes ncas_$half 2] low high
    core::strap ncas_$half $source $low $wide [list $source_x]
    core::strap ncas_$half $drain $high $wide [list $drain_x]
    core::track $drain_x $high [dict get $pcas_drain $half]
    dict set ncas_source $half $low
    core::gate_m1 ncas_$half [lindex $core::gnet(ncas_$half) 1] bottom
    core::dummy ncas_$half bottom
}

# sinks and cmfb
set lanes [core::lanes sink 3]
set wide [core::lane_width sink 3]
lassign $lanes low middle high
core::diode sink $high
core::strap sink rep_sink $low $wide [list $rep_source_x]
core::strap sink nsource_n $middle $wide [list $n_source_x]
core::strap sink nsource_p $high $wide [list $p_source_x]
set sink_ip [core::gate_m1 sink ip_sink top]
core::dummy sink top
core::extend sink vss bottom

set lanes [core::lanes cmfb 4]
set wide [core::lane_width cmfb 4]
lassign $lanes vss_y rep_y n_y p_y
core::strap cmfb vss $vss_y $wide [list $cmfb_left $cmfb_right]
draw::via1 $cmfb_left $vss_y
draw::via1 $cmfb_right $vss_y
core::strap cmfb rep_sink $rep_y $wide [list $rep_source_x]
core::strap cmfb nsource_n $n_y $wide [list $n_source_x]
core::strap cmfb nsource_p $p_y $wide [list $p_source_x]
set cmc_y [core::gate_m2 cmfb cmc top [list [expr {$pmos_width + 1.2}]]]
set vcmref_y [core::gate_m2 cmfb vcmref bottom [list $rep_drain_x [expr {$pmos_width + 1.2}]]]
core::dummy cmfb top
core::via2 $rep_drain_x $vcmref_y 0.5 0.28

foreach half {rep p n} x [list $rep_source_x $p_source_x $n_source_x] {
    core::track $x [dict get $ncas_source $half] [expr {$half eq "rep" ? $rep_y : ($half eq "p" ? $p_y : $n_y)}]
}
core::track $rep_drain_x $vcmref_y [dict get $pcas_drain rep]

# outputs to the right edge
set out_edge [expr {$pmos_width + 1.2}]
foreach x [list $p_drain_x $n_drain_x] y [list [expr {$ncas_top + 1.0}] [expr {$ncas_top + 2.0}]] {
    draw::wire m2 0.5 [expr {$x - 0.4}] $y $out_edge $y
    core::via2 $x $y 0.5 0.3
}

# ports
set out_p_y [expr {$ncas_top + 1.0}]
set out_n_y [expr {$ncas_top + 2.0}]
draw::port vinp 1 m3 1.4 [expr {($vinp_low + $vinp_high) / 2.0}]
draw::port vinn 2 m3 2.2 [expr {($vinn_low + $vinn_high) / 2.0}]
draw::port voutp 3 m2 [expr {$out_edge - 0.2}] $out_p_y
draw::port voutn 4 m2 [expr {$out_edge - 0.2}] $out_n_y
draw::port cmc 5 m2 [expr {$out_edge - 0.2}] $cmc_y
draw::port vcmref 6 m2 [expr {$out_edge - 0.2}] $vcmref_y
draw::port vcm 7 m2 -0.9 $vcm_y
draw::port ngate_p 8 m1 $p_x [lindex [core::pads ncas_p ngate_p bottom] 0 1]
draw::port ngate_n 9 m1 $n_x [lindex [core::pads ncas_n ngate_n bottom] 0 1]
draw::port nsource_p 10 m3 $p_source_x [expr {$sink_top + 1.2}]
draw::port nsource_n 11 m3 $n_source_x [expr {$sink_top + 1.2}]
draw::port pgate_p 12 m1 $p_x [lindex [core::pads pcas_p pgate_p bottom] 0 1]
draw::port pgate_n 13 m1 $n_x [lindex [core::pads pcas_n pgate_n bottom] 0 1]
draw::port psource_p 14 m3 $p_source_x [expr {$pcas_top - 0.5}]
draw::port psource_n 15 m3 $n_source_x [expr {$pcas_top - 0.5}]
draw::port vcasn 16 m1 $rep_x [lindex [core::pads ncas_rep vcasn bottom] 0 1]
draw::port vcasp 17 m1 $rep_x [lindex [core::pads pcas_rep vcasp bottom] 0 1]
draw::port ip_tail 18 m1 [expr {$tail_right / 2.0}] [lindex [core::pads tail ip_tail top] 0 1]
draw::port ip_sink 19 m1 $axis $sink_ip
draw::port in_source 20 m1 [expr {$pmos_width / 2.0}] [lindex [core::pads source in_source bottom] 0 1]
draw::port vdd 21 m1 [expr {$pmos_width / 2.0}] [expr {$source_top + 0.6}]
draw::port vss 22 m1 [expr {$pmos_width / 2.0}] [expr {$tail_bottom - 0.6}]

select top cell
gds write build/layout/ota_core.gds
