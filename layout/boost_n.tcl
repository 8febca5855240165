source layout/draw.tcl
set draw::work build/layout/boost_n
file mkdir $draw::work
load boost_n -force

source layout/boost.tcl

# floorplan
set axis 8.0
set sink_width [boost::width 10 1]
set pair_width [boost::width 6 1]
set cell_width [boost::width 1 0.5]
set side_x [expr {$axis + 4.8}]

# sink row
# msink_p and msink_n either side of mbias_n, the cmfb tails at the ends
boost::row sink nfet_01v8 [expr {$axis - $sink_width / 2.0}] 0 2 1 \
    {cm_tail1 cm_tail1 vss fold_p vss ip_boostn vss fold_n vss cm_tail2 cm_tail2} \
    [list cm_tail1 {*}[lrepeat 8 ip_boostn] cm_tail2] botc 0 viagb 100
lassign $draw::frame(sink) sink_left - sink_right sink_top
boost::row pbias_load nfet_01v8 $sink_right 0 2 1 {pbias vss} {ip_boostn} botc 0 viagb 100

# cmfb pair
boost::row cmfb nfet_01v8_lvt [expr {$axis - $pair_width / 2.0}] [expr {$sink_top + 1.6}] 1 1 \
    {cm_out cm_out cm_tail1 cm_ref cm_tail2 cm_out cm_out} \
    {cm_out sense_p vcasn vcasn sense_n cm_out} viagr 100
lassign $draw::frame(cmfb) cmfb_left cmfb_bottom cmfb_right cmfb_top

# input pair
# the n-well and its ring sit on the tail, which is the pair's body
boost::row input pfet_01v8_lvt [expr {$axis - $pair_width / 2.0}] [expr {$cmfb_top + 2.0}] 1 1 \
    {fold_p fold_p tail fold_n tail fold_p fold_p} \
    {fold_p in_p in_n in_n in_p fold_p} topc 0 viagt 100
lassign $draw::frame(input) - input_bottom - input_top

# nmos cascodes and the vcasn diode
set y [expr {$input_top + 2.0}]
boost::row ncas_p nfet_01v8 [expr {$axis - $cell_width}] $y 1.25 0.5 {fold_p out_p} {vcasn} botc 0 viagb 100
boost::row ncas_n nfet_01v8 $axis $y 1.25 0.5 {out_n fold_n} {vcasn} botc 0 viagb 100
boost::row vcasn_diode nfet_01v8 $side_x $y 1.25 0.5 {vcasn vcasn_low} {vcasn} botc 0 viagb 100
lassign $draw::frame(ncas_p) - ncas_bottom - ncas_top

# pmos cascodes, the pbias diode and its triode
set y [expr {$ncas_top + 3.0}]
boost::row pcas_p pfet_01v8_lvt [expr {$axis - $cell_width}] $y 2.5 0.5 {top_p out_p} {pbias} topc 0 viagt 100
boost::row pcas_n pfet_01v8_lvt $axis $y 2.5 0.5 {out_n top_n} {pbias} topc 0 viagt 100
boost::row pbias_diode pfet_01v8_lvt $side_x $y 2.5 0.5 {pbias pbias_high} {pbias} topc 0 viagt 100
lassign $draw::frame(pcas_p) - pcas_bottom - pcas_top

boost::row triode pfet_01v8 [expr {$axis + 9.6}] $y 0.42 1 {pbias_high vdd} {vss} topc 0 viagt 100

# pmos sources: cmfb loads, msource_p and msource_n about the axis, then mtail, mbias_p
# and mvcasn_load on in_boostn
set y [expr {$pcas_top + 1.2}]
set pmos {topc 0 viagt 100 viagb 100}
set source_width [boost::width 2 0.5]
boost::row loads pfet_01v8 [expr {$axis - 1.5 * $source_width}] $y 2 0.5 {cm_out vdd cm_ref} {cm_out cm_ref} {*}$pmos
boost::row sources pfet_01v8 [expr {$axis - 0.5 * $source_width}] $y 2 0.5 {top_p vdd top_n} {cm_ref cm_ref} {*}$pmos
boost::row bias pfet_01v8 [expr {$axis + 0.5 * $source_width}] $y 2 0.5 {vdd tail vdd in_boostn vdd vcasn} \
    [lrepeat 5 in_boostn] {*}$pmos
lassign $draw::frame(loads) loads_left source_bottom - source_top

# rvcasn beside the nmos rows, five legs in series
set res_x [expr {$axis + 10.2}]
lassign [boost::resistor rvcasn $res_x 0 w 0.35 l 8.8 nx 5 guard 1 viagb 100 viagt 100] \
    res_frame legs res_bottom res_top
lassign $res_frame - - res_right res_height

set left_edge [expr {$sink_left - 0.8}]
set right_edge [expr {$res_right + 0.8}]

# tracks
foreach {name offset} {fold_p -3.2 fold_n 3.2 cm_tail1 -1.84 cm_tail2 1.84 cm_ref -0.4 cm_out -4.3
    vcasn 0.75 out_p -2.4 out_n 2.4 top_p -3.2 top_n 3.2 tail 4.0 vcasn_side 6.6 pbias 8.2} {
    set x($name) [expr {$axis + $offset}]
}

# rails
draw::rect m1 $left_edge -1.0 $right_edge 0.115
draw::rect m1 $left_edge [expr {$source_top - 0.115}] $right_edge [expr {$source_top + 1.0}]

# sink row wiring
lassign [boost::lanes sink] low high
boost::strap sink cm_tail1 $high [list $x(cm_tail1)]
boost::strap sink cm_tail2 $high [list $x(cm_tail2)]
boost::strap sink fold_p $low [list $x(fold_p)]
boost::strap sink fold_n $low [list $x(fold_n)]
boost::strap pbias_load pbias $low [list $x(pbias)]
set sink_lanes [list $low $high]
set ip_y [boost::gate_m1 sink ip_boostn top]
boost::diode sink ip_boostn top
boost::dummy sink top
boost::extend sink vss bottom
boost::extend pbias_load vss bottom
# the load's gate joins in m2, which passes over the dummy's gate
set load_pad [lindex [boost::pads pbias_load ip_boostn top] 0 0]
set strap_end [expr {$axis + 4.5}]
draw::via1 $load_pad $ip_y h
draw::via1 $strap_end $ip_y h
draw::wire m2 0.26 $strap_end $ip_y $load_pad $ip_y

# cmfb pair wiring
lassign [boost::lanes cmfb] low high
boost::strap cmfb cm_out $low [list $x(cm_out)]
boost::strap cmfb cm_tail1 $high [list $x(cm_tail1)]
boost::strap cmfb cm_ref $high [list $x(cm_ref)]
boost::strap cmfb cm_tail2 $high [list $x(cm_tail2)]
set cmfb_lanes [list $low $high]
set vcasn_y [boost::gate_m1 cmfb vcasn top]
boost::rise $x(vcasn) $vcasn_y 0.5
boost::dummy cmfb top
boost::track $x(cm_tail1) [lindex $sink_lanes 1] $high
boost::track $x(cm_tail2) [lindex $sink_lanes 1] $high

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

# cmfb ring to the resistor's ring
set cmfb_mid [boost::snap [expr {($cmfb_bottom + $cmfb_top) / 2.0}]]
draw::wire m1 0.6 $cmfb_right $cmfb_mid $res_x $cmfb_mid
boost::ring_tap $res_x $cmfb_mid

# input pair wiring
lassign [boost::lanes input] low high
boost::strap input fold_p $low [list $x(fold_p)]
boost::strap input fold_n $high [list $x(fold_n)]
boost::extend input tail top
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
boost::rise $x(tail) $input_top 0.5

# cascode wiring
foreach half {p n} {
    lassign [boost::lanes ncas_$half] low high
    boost::strap ncas_$half fold_$half $low [list $x(fold_$half)]
    boost::strap ncas_$half out_$half $high [list $x(out_$half)]
    boost::track $x(fold_$half) [lindex $sink_lanes 0] $low
    lassign [boost::lanes pcas_$half] plow phigh
    boost::strap pcas_$half out_$half $plow [list $x(out_$half)]
    boost::strap pcas_$half top_$half $phigh [list $x(top_$half)]
    boost::track $x(out_$half) $high $plow
}
lassign [boost::lanes ncas_p] low high
set ncas_lanes [list $low $high]
set pcas_lanes [boost::lanes pcas_p]

# vcasn: the cascode gates, the diode and the cmfb reference gates
set ncas_y [boost::gate_m1 {ncas_p ncas_n vcasn_diode} vcasn top]
boost::diode vcasn_diode vcasn top
boost::rise $x(vcasn) $ncas_y 0.5
boost::track $x(vcasn) [expr {$vcasn_y + 0.5}] [expr {$ncas_y + 0.5}]
boost::strap vcasn_diode vcasn $high [list $x(vcasn_side)]
set res_top_x [lindex $legs end]
set res_top_y [boost::snap [expr {([lindex $res_top 0] + [lindex $res_top 1]) / 2.0}]]
boost::strap vcasn_diode vcasn_low $low
draw::wire m2 0.3 [lindex [boost::xs vcasn_diode vcasn_low] 0] $low [expr {$res_top_x + 0.18}] $low
draw::wire m2 0.36 $res_top_x $low $res_top_x $res_top_y
draw::via1 $res_top_x $res_top_y

# nmos cascode rings to the resistor's ring
lassign $draw::frame(ncas_p) ncas_left
set bend [expr {$res_x - 0.6}]
set tap_y [expr {$res_height - 1.6}]
draw::wire m1 0.3 $ncas_left $ncas_bottom [expr {$bend + 0.15}] $ncas_bottom
draw::wire m1 0.3 $bend $tap_y $bend [expr {$ncas_bottom + 0.15}]
draw::wire m1 0.3 [expr {$bend - 0.15}] $tap_y $res_x $tap_y
boost::ring_tap $res_x $tap_y

# pbias: the pmos cascode gates, the diode and the nmos load
set pcas_y [boost::gate_m1 {pcas_p pcas_n pbias_diode} pbias bottom [list $x(pbias)]]
boost::diode pbias_diode pbias bottom
boost::rise $x(pbias) $pcas_y -0.5
boost::track $x(pbias) [lindex $sink_lanes 0] [expr {$pcas_y - 0.5}]

# pbias_high over to the triode, whose gate drops to the resistor's ring on vss
lassign [boost::lanes pbias_diode] - high
set triode_x [lindex [boost::xs triode pbias_high] 0]
lassign $draw::span(triode) low top
set triode_y [boost::snap [expr {($low + $top) / 2.0}]]
boost::strap pbias_diode pbias_high $high
draw::wire m2 0.3 [lindex [boost::xs pbias_diode pbias_high] 0] $high [expr {$triode_x + 0.18}] $high
draw::wire m2 0.36 $triode_x $high $triode_x $triode_y
draw::via1 $triode_x $triode_y
set triode_gate [lindex [boost::pads triode vss bottom] 0]
draw::wire m1 0.23 [lindex $triode_gate 0] [lindex $triode_gate 1] [lindex $triode_gate 0] $res_height
boost::extend triode vdd top
lassign $draw::frame(triode) triode_left - triode_right triode_top
set triode_mid [expr {($triode_left + $triode_right) / 2.0}]
draw::wire m1 0.5 $triode_mid $triode_top $triode_mid $source_top

# outputs to the right edge
set out_y(p) [expr {$ncas_top + 1.0}]
set out_y(n) [expr {$ncas_top + 2.0}]
foreach half {p n} {
    draw::wire m2 0.3 [expr {$x(out_$half) - 0.19}] $out_y($half) $right_edge $out_y($half)
    draw::via2 $x(out_$half) $out_y($half) h
}

# pmos wells and rings joined to the source row
lassign $draw::frame(pcas_n) - - pcas_right
draw::rect nwell [expr {$loads_left - 0.3}] [expr {$pcas_bottom - 0.3}] [expr {$triode_right + 0.3}] [expr {$source_top + 0.3}]
draw::rect m1 [expr {$axis - $cell_width}] [expr {$pcas_top - 0.115}] $pcas_right [expr {$source_bottom + 0.115}]

# source row wiring
lassign [boost::lanes sources] low high
boost::strap loads cm_out $low [list $x(cm_out)]
boost::strap sources top_p $high [list $x(top_p)]
boost::strap sources top_n $high [list $x(top_n)]
boost::strap bias tail $low [list $x(tail)]
boost::strap bias vcasn $high [list $x(vcasn_side)]
draw::wire m2 0.3 $x(vcasn_side) $high $right_edge $high
set vcasn_out $high
foreach name {loads sources bias} {
    boost::extend $name vdd top
}
boost::gate_m1 loads cm_out bottom
boost::diode loads cm_out bottom
set source_y [boost::gate_m1 {loads sources} cm_ref bottom]
boost::diode loads cm_ref bottom
boost::rise $x(cm_ref) $source_y -0.5
boost::gate_m1 bias in_boostn bottom
boost::diode bias in_boostn bottom

foreach half {p n} {
    boost::track $x(top_$half) [lindex $pcas_lanes 1] $high
}
boost::track $x(cm_ref) [lindex $cmfb_lanes 1] [expr {$source_y - 0.5}]
boost::track $x(cm_out) [lindex $cmfb_lanes 0] $low
boost::track $x(tail) [expr {$input_top + 0.5}] $low
boost::track $x(vcasn_side) [lindex $ncas_lanes 1] $high

# resistor legs in series, the first one's foot on the vss ring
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
draw::port vcasn 7 m2 [expr {$right_edge - 0.2}] $vcasn_out
draw::port ip_boostn 8 m1 [expr {$axis - 2.0}] $ip_y
draw::port in_boostn 9 m1 [lindex [boost::pads bias in_boostn bottom] 0 0] $source_y
draw::port vdd 10 m1 $axis [expr {$source_top + 0.6}]
draw::port vss 11 m1 $axis -0.6

select top cell
gds write build/layout/boost_n.gds
