source layout/draw.tcl
set draw::work build/layout/boost_p
file mkdir $draw::work
load boost_p -force

source layout/boost.tcl

# stripes of one net carried up in m1 past the top of the ring to a strap at y
proc boost::lift {name which y} {
    lassign $draw::span($name) low high
    foreach x [xs $name $which] {
        draw::rect m1 [expr {$x - 0.115}] $high [expr {$x + 0.115}] [expr {$y + 0.18}]
    }
}

# floorplan
set axis 7.0
set source_width [boost::width 10 0.5]
set pair_width [boost::width 6 0.5]
set input_width [boost::width 6 1]
set cell_width [boost::width 1 0.5]
set side_x [expr {$axis + 4.8}]

# source row
# msource_p and msource_n either side of mbias_p, the cmfb tails at the ends
boost::row source pfet_01v8 [expr {$axis - $source_width / 2.0}] 0 2 0.5 \
    {cm_tail1 cm_tail1 vdd fold_p vdd in_boostp vdd fold_n vdd cm_tail2 cm_tail2} \
    [list cm_tail1 {*}[lrepeat 8 in_boostp] cm_tail2] botc 0 viagb 100
lassign $draw::frame(source) source_left - source_right source_top
boost::row nbias_load pfet_01v8 $source_right 0 2 0.5 {nbias vdd} {in_boostp} botc 0 viagb 100

# cmfb pair
boost::row cmfb pfet_01v8_lvt [expr {$axis - $pair_width / 2.0}] [expr {$source_top + 1.6}] 2 0.5 \
    {cm_out cm_out cm_tail1 cm_ref cm_tail2 cm_out cm_out} \
    {cm_out sense_p vcasp vcasp sense_n cm_out} viagl 100
lassign $draw::frame(cmfb) cmfb_left cmfb_bottom cmfb_right cmfb_top

# input pair
# half-micron fingers leave no room for straps over the diffusion, so the stripes are
# carried up over the ring, which has no metal on that side
boost::row input nfet_01v8 [expr {$axis - $input_width / 2.0}] [expr {$cmfb_top + 2.0}] 0.5 1 \
    {fold_p fold_p tail fold_n tail fold_p fold_p} \
    {fold_p in_p in_n in_n in_p fold_p} topc 0 viagr 100
lassign $draw::frame(input) - input_bottom input_right input_top

# pmos cascodes and the vcasp diode
set y [expr {$input_top + 2.4}]
boost::row pcas_p pfet_01v8_lvt [expr {$axis - $cell_width}] $y 2.5 0.5 {fold_p out_p} {vcasp} botc 0 viagb 100
boost::row pcas_n pfet_01v8_lvt $axis $y 2.5 0.5 {out_n fold_n} {vcasp} botc 0 viagb 100
boost::row vcasp_diode pfet_01v8_lvt $side_x $y 2.5 0.5 {vcasp vcasp_high} {vcasp} botc 0 viagb 100
lassign $draw::frame(pcas_p) - pcas_bottom - pcas_top

# nmos cascodes, the nbias diode and its triode
set y [expr {$pcas_top + 3.0}]
boost::row ncas_p nfet_01v8 [expr {$axis - $cell_width}] $y 1.25 0.5 {bottom_p out_p} {nbias} topc 0 viagt 100
boost::row ncas_n nfet_01v8 $axis $y 1.25 0.5 {out_n bottom_n} {nbias} topc 0 viagt 100
boost::row nbias_diode nfet_01v8 $side_x $y 1.25 0.5 {nbias nbias_low} {nbias} topc 0 viagt 100
lassign $draw::frame(ncas_p) - ncas_bottom - ncas_top
boost::row triode nfet_01v8 [expr {$axis + 8.2}] $y 0.42 1.1 {nbias_low vss} {nbias} topc 0 viagt 100

# nmos sinks: cmfb loads, msink_p and msink_n about the axis, then mtail, mbias_n
# and mvcasp_load on ip_boostp
set y [expr {$ncas_top + 1.2}]
set nmos {topc 0 viagt 100 viagb 100}
set sink_width [boost::width 2 1]
boost::row loads nfet_01v8 [expr {$axis - 1.5 * $sink_width}] $y 2 1 {cm_out vss cm_ref} {cm_out cm_ref} {*}$nmos
boost::row sinks nfet_01v8 [expr {$axis - 0.5 * $sink_width}] $y 2 1 {bottom_p vss bottom_n} {cm_ref cm_ref} {*}$nmos
boost::row bias nfet_01v8 [expr {$axis + 0.5 * $sink_width}] $y 2 1 {vss tail vss ip_boostp vss vcasp} \
    [lrepeat 5 ip_boostp] {*}$nmos
lassign $draw::frame(loads) loads_left sink_bottom - sink_top

# rvcasp beside the lower rows, five legs in series on a ring of its own
set res_x [expr {$axis + 8.2}]
lassign [boost::resistor rvcasp $res_x 0 w 0.35 l 8.8 nx 5 guard 1 viagt 100] \
    res_frame legs res_bottom res_top
lassign $res_frame - - res_right res_height

set left_edge [expr {$loads_left - 0.8}]
set right_edge [expr {$res_right + 0.8}]
set spine [expr {$left_edge + 0.4}]

# tracks
foreach {name offset} {fold_p -3.2 fold_n 3.2 cm_tail1 -1.84 cm_tail2 1.84 cm_ref -0.4 cm_out -4.3
    vcasp 0.4 out_p -2.4 out_n 2.4 bottom_p -3.2 bottom_n 3.2 tail 4.3 vcasp_side 6.6 nbias 7.5} {
    set x($name) [expr {$axis + $offset}]
}

# rails, vdd below and vss above
draw::rect m1 $left_edge -1.0 $right_edge 0.115
draw::rect m1 $left_edge [expr {$sink_top - 0.115}] $right_edge [expr {$sink_top + 1.0}]

# source row wiring
lassign [boost::lanes source] low high
boost::strap source cm_tail1 $high [list $x(cm_tail1)]
boost::strap source cm_tail2 $high [list $x(cm_tail2)]
boost::strap source fold_p $low [list $x(fold_p)]
boost::strap source fold_n $low [list $x(fold_n)]
boost::strap nbias_load nbias $low [list $x(nbias)]
set source_lanes [list $low $high]
set in_boost_y [boost::gate_m1 source in_boostp top]
boost::diode source in_boostp top
boost::dummy source top
boost::extend source vdd bottom
boost::extend nbias_load vdd bottom
# the load's gate joins in m2, which passes over the dummy's gate
set load_pad [lindex [boost::pads nbias_load in_boostp top] 0 0]
set strap_end [expr {$axis + 2.7}]
draw::via1 $load_pad $in_boost_y h
draw::via1 $strap_end $in_boost_y h
draw::wire m2 0.26 $strap_end $in_boost_y $load_pad $in_boost_y

# cmfb pair wiring
lassign [boost::lanes cmfb 3] low middle high
boost::strap cmfb cm_out $low [list $x(cm_out)]
boost::strap cmfb cm_tail1 $high [list $x(cm_tail1)]
boost::strap cmfb cm_ref $middle [list $x(cm_ref)]
boost::strap cmfb cm_tail2 $high [list $x(cm_tail2)]
set cmfb_lanes [list $low $middle $high]
set vcasp_y [boost::gate_m1 cmfb vcasp top]
boost::rise $x(vcasp) $vcasp_y 0.5
boost::dummy cmfb top
boost::track $x(cm_tail1) [lindex $source_lanes 1] $high
boost::track $x(cm_tail2) [lindex $source_lanes 1] $high

# sense inputs to the left edge, sense_n dropped under the row first
set sense_y [boost::pad_y cmfb bottom]
set sense_p [lindex [boost::pads cmfb sense_p bottom] 0 0]
set sense_n [lindex [boost::pads cmfb sense_n bottom] 0 0]
set sense_n_y [expr {$cmfb_bottom - 0.8}]
draw::via1 $sense_p $sense_y h
draw::wire m2 0.26 $left_edge $sense_y [expr {$sense_p + 0.13}] $sense_y
draw::wire m1 0.23 $sense_n $sense_y $sense_n $sense_n_y
draw::via1 $sense_n $sense_n_y
draw::wire m2 0.3 $left_edge $sense_n_y [expr {$sense_n + 0.18}] $sense_n_y

# pmos wells joined, the cmfb ring to vdd by a spine up the left edge
draw::rect nwell [expr {$cmfb_left - 0.3}] [expr {$source_top - 0.3}] [expr {$cmfb_right + 0.3}] [expr {$cmfb_bottom + 0.3}]
set cmfb_mid [boost::snap [expr {($cmfb_bottom + $cmfb_top) / 2.0}]]
draw::wire m1 0.6 $spine 0 $spine [expr {$pcas_bottom + 0.15}]
draw::wire m1 0.6 $spine $cmfb_mid $cmfb_left $cmfb_mid

# input pair wiring
set strap_y(fold_p) [expr {$input_top + 0.45}]
set strap_y(tail) [expr {$input_top + 0.95}]
set strap_y(fold_n) [expr {$input_top + 1.45}]
foreach name {fold_p tail fold_n} {
    boost::lift input $name $strap_y($name)
    boost::strap input $name $strap_y($name) [list $x($name)]
}
boost::dummy input bottom
set in_y [boost::pad_y input bottom]
set in_p [boost::pads input in_p bottom]
foreach point $in_p {draw::via1 [lindex $point 0] $in_y h}
draw::wire m2 0.26 $left_edge $in_y [expr {[lindex $in_p end 0] + 0.13}] $in_y
boost::gate_m1 input in_n bottom
set in_n_y [expr {$input_bottom - 1.0}]
draw::wire m1 0.23 $axis $in_y $axis $in_n_y
draw::via1 $axis $in_n_y
draw::wire m2 0.3 $left_edge $in_n_y [expr {$axis + 0.18}] $in_n_y

# input ring to the resistor's ring, both on vss
set input_mid [boost::snap [expr {($input_bottom + $input_top) / 2.0}]]
draw::wire m1 0.6 $input_right $input_mid $res_x $input_mid
boost::ring_tap $res_x $input_mid

# cascode wiring
foreach half {p n} {
    lassign [boost::lanes pcas_$half] low high
    boost::strap pcas_$half fold_$half $low [list $x(fold_$half)]
    boost::strap pcas_$half out_$half $high [list $x(out_$half)]
    boost::track $x(fold_$half) [lindex $source_lanes 0] $low
    lassign [boost::lanes ncas_$half] nlow nhigh
    boost::strap ncas_$half out_$half $nlow [list $x(out_$half)]
    boost::strap ncas_$half bottom_$half $nhigh [list $x(bottom_$half)]
    boost::track $x(out_$half) $high $nlow
}
lassign [boost::lanes pcas_p] low high
set pcas_lanes [list $low $high]
set ncas_lanes [boost::lanes ncas_p]

# vcasp: the cascode gates, the diode and the cmfb reference gates
set pcas_y [boost::gate_m1 {pcas_p pcas_n vcasp_diode} vcasp top]
boost::diode vcasp_diode vcasp top
boost::rise $x(vcasp) $pcas_y 0.5
boost::track $x(vcasp) [expr {$vcasp_y + 0.5}] [expr {$pcas_y + 0.5}]
boost::strap vcasp_diode vcasp $high [list $x(vcasp_side)]
set res_top_x [lindex $legs end]
set res_top_y [boost::snap [expr {([lindex $res_top 0] + [lindex $res_top 1]) / 2.0}]]
boost::strap vcasp_diode vcasp_high $low
draw::wire m2 0.3 [lindex [boost::xs vcasp_diode vcasp_high] 0] $low [expr {$res_top_x + 0.18}] $low
draw::wire m2 0.36 $res_top_x $low $res_top_x $res_top_y
draw::via1 $res_top_x $res_top_y

# pmos cascode rings to the vdd spine
lassign $draw::frame(vcasp_diode) - - diode_right
draw::wire m1 0.3 $spine $pcas_bottom $diode_right $pcas_bottom

# nbias: the nmos cascode gates, the diode, the triode and the pmos load
set ncas_y [boost::gate_m1 {ncas_p ncas_n nbias_diode triode} nbias bottom]
boost::diode nbias_diode nbias bottom
boost::rise $x(nbias) $ncas_y -0.5
boost::track $x(nbias) [lindex $source_lanes 0] [expr {$ncas_y - 0.5}]

# nbias_low over to the triode
lassign [boost::lanes nbias_diode] - high
set triode_x [lindex [boost::xs triode nbias_low] 0]
lassign $draw::span(triode) low top
set triode_y [boost::snap [expr {($low + $top) / 2.0}]]
boost::strap nbias_diode nbias_low $high
draw::wire m2 0.3 [lindex [boost::xs nbias_diode nbias_low] 0] $high [expr {$triode_x + 0.18}] $high
draw::wire m2 0.36 $triode_x $high $triode_x $triode_y
draw::via1 $triode_x $triode_y
boost::extend triode vss top
lassign $draw::frame(triode) triode_left - triode_right triode_top
set triode_mid [expr {($triode_left + $triode_right) / 2.0}]
draw::wire m1 0.5 $triode_mid $triode_top $triode_mid $sink_top

# resistor ring up the right edge to the vss rail
set res_spine [expr {$res_right - 0.6}]
draw::wire m1 0.5 $res_spine [expr {$res_height - 0.1}] $res_spine $sink_top

# outputs to the right edge
set out_y(p) [expr {$pcas_top + 1.0}]
set out_y(n) [expr {$pcas_top + 2.0}]
foreach half {p n} {
    draw::wire m2 0.3 [expr {$x(out_$half) - 0.19}] $out_y($half) $right_edge $out_y($half)
    draw::via2 $x(out_$half) $out_y($half) h
}

# nmos cascode rings joined to the sink row
lassign $draw::frame(ncas_n) - - ncas_right
draw::rect m1 [expr {$axis - $cell_width}] [expr {$ncas_top - 0.115}] $ncas_right [expr {$sink_bottom + 0.115}]

# sink row wiring
lassign [boost::lanes sinks] low high
boost::strap loads cm_out $low [list $x(cm_out)]
boost::strap sinks bottom_p $high [list $x(bottom_p)]
boost::strap sinks bottom_n $high [list $x(bottom_n)]
boost::strap bias tail $low [list $x(tail)]
boost::strap bias vcasp $high [list $x(vcasp_side)]
draw::wire m2 0.3 $x(vcasp_side) $high $right_edge $high
set vcasp_out $high
foreach name {loads sinks bias} {
    boost::extend $name vss top
}
boost::gate_m1 loads cm_out bottom
boost::diode loads cm_out bottom
set sink_y [boost::gate_m1 {loads sinks} cm_ref bottom]
boost::diode loads cm_ref bottom
boost::rise $x(cm_ref) $sink_y -0.5
boost::gate_m1 bias ip_boostp bottom
boost::diode bias ip_boostp bottom

foreach half {p n} {
    boost::track $x(bottom_$half) [lindex $ncas_lanes 1] $high
}
boost::track $x(cm_ref) [lindex $cmfb_lanes 1] [expr {$sink_y - 0.5}]
boost::track $x(cm_out) [lindex $cmfb_lanes 0] $low
boost::track $x(tail) $strap_y(tail) $low
boost::track $x(vcasp_side) [lindex $pcas_lanes 1] $high

# resistor legs in series, the first one's foot on the vdd rail
lassign $res_bottom bottom_low bottom_high
lassign $res_top top_low top_high
foreach a [lrange $legs 0 end-1] b [lrange $legs 1 end] i {0 1 2 3} {
    set y [expr {$i % 2 ? $bottom_low + 0.3 : $top_high - 0.3}]
    draw::wire m1 0.3 [expr {$a - 0.125}] $y [expr {$b + 0.125}] $y
}
draw::wire m1 0.25 [lindex $legs 0] 0 [lindex $legs 0] $bottom_high

# ports
draw::port in_p 1 m2 [expr {$left_edge + 0.2}] $in_y
draw::port in_n 2 m2 [expr {$left_edge + 0.2}] $in_n_y
draw::port out_p 3 m2 [expr {$right_edge - 0.2}] $out_y(p)
draw::port out_n 4 m2 [expr {$right_edge - 0.2}] $out_y(n)
draw::port sense_p 5 m2 [expr {$left_edge + 0.2}] $sense_y
draw::port sense_n 6 m2 [expr {$left_edge + 0.2}] $sense_n_y
draw::port vcasp 7 m2 [expr {$right_edge - 0.2}] $vcasp_out
draw::port ip_boostp 8 m1 [lindex [boost::pads bias ip_boostp bottom] 0 0] $sink_y
draw::port in_boostp 9 m1 [expr {$axis - 2.0}] $in_boost_y
draw::port vdd 10 m1 $axis -0.6
draw::port vss 11 m1 $axis [expr {$sink_top + 0.6}]

select top cell
gds write build/layout/boost_p.gds
