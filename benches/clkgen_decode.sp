lugsca clkgen straight and crossed decode, with reset clearing swap in phase 1

.include build/xschem/clkgen.spice
.include tests/cases/clkgen_decode_stimulus.txt

.param period=500n
* gain_ctrl's flop moves swap this long after the phi2 edge
.param tq=0.5n

vsup vdd 0 {vdd}

* clocks, 1 ns edges through 50 ohm
vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 229n {period})
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 250n 1n 1n 239n {period})
rphi2 phi2_src phi2 50
vx8 x8_src 0 {vdd}
rx8 x8_src x8 1k

* swap toggles on phi2, so the conversions alternate straight and crossed from the first.
* Reset clears swap 115 ns into phase 1 of the crossed conversion at 1.5 us and holds preset up
* to the next phi1 edge, and does the same in the straight conversion at 3 us, where swap is
* already low. At 3.625 us swap rises in phase 1, which gain_ctrl never does, so that the twins
* are also handed over from straight to crossed while p1d is high.
vswap swap_src 0 pwl(0 0 {period/2+tq} 0 {period/2+tq+0.2n} {vdd}
+ {3*period/2+tq} {vdd} {3*period/2+tq+0.2n} 0
+ {5*period/2+tq} 0 {5*period/2+tq+0.2n} {vdd}
+ {13*period/4} {vdd} {13*period/4+0.2n} 0
+ {9*period/2+tq} 0 {9*period/2+tq+0.2n} {vdd}
+ {11*period/2+tq} {vdd} {11*period/2+tq+0.2n} 0
+ {29*period/4} 0 {29*period/4+0.2n} {vdd}
+ {15*period/2+tq} {vdd} {15*period/2+tq+0.2n} 0
+ {17*period/2+tq} 0 {17*period/2+tq+0.2n} {vdd}
+ {19*period/2+tq} {vdd} {19*period/2+tq+0.2n} 0)
rswap swap_src swap 1k
cswap swap 0 10f
vpreset preset_src 0 pwl(0 0 {13*period/4} 0 {13*period/4+0.2n} {vdd}
+ {4*period+10n+tq} {vdd} {4*period+10n+tq+0.2n} 0
+ {25*period/4} 0 {25*period/4+0.2n} {vdd}
+ {7*period+10n+tq} {vdd} {7*period+10n+tq+0.2n} 0)
rpreset preset_src preset 1k

xdut phi1 phi2 x8 preset swap p1 p1_b p1d_s p1d_s_b p1d_c p1d_c_b p1dx_s p1dx_s_b p1dx_c p1dx_c_b
+ p2 p2_b p2x p2x_b hold hold_b pre pre_b vdd 0 clkgen

* Gate loads of the sampler's switches: the charge that a full swing moves into one switch at tt
* with both its sides at 0.9 V, over vdd, is 4.1 fF on a tgate's enable and 5.5 fF on its
* complement, and 6.8 and 8.8 fF on a tgate_tap's (a one-off ngspice run of the two cells with
* the kit's tt models, not kept), less than the gate area suggests because each device conducts
* over part of the swing only. tgate serves the summing nodes and the output short
* (p1), tgate_tap every other switch. The top level's 30 fF of wiring is added on p1 and p2, and
* the CMFB's small switches are left out.
cp1 p1 0 46.4f
cp1_b p1_b 0 22f
cp1d_s p1d_s 0 27.2f
cp1d_s_b p1d_s_b 0 35.2f
cp1d_c p1d_c 0 27.2f
cp1d_c_b p1d_c_b 0 35.2f
cp1dx_s p1dx_s 0 81.6f
cp1dx_s_b p1dx_s_b 0 105.6f
cp1dx_c p1dx_c 0 81.6f
cp1dx_c_b p1dx_c_b 0 105.6f
cp2 p2 0 50.4f
cp2_b p2_b 0 26.4f
cp2x p2x 0 61.2f
cp2x_b p2x_b 0 79.2f
chold hold 0 40.8f
chold_b hold_b 0 52.8f
cpre pre 0 5f
cpre_b pre_b 0 5f

* against a 0.1 ns step with reltol=1e-4 at tt, this step moves the overlaps by under 3 ps and
* the delays by up to 22 ps
.options method=gear
.param maxstep=1n
.tran 0.1n {10*period} 0 {maxstep}

.control
set num_threads=1
save v(vdd) v(p1) v(p1_b) v(p2) v(p2_b) v(p2x) v(p2x_b)
+ v(p1d_s) v(p1d_s_b) v(p1d_c) v(p1d_c_b) v(p1dx_s) v(p1dx_s_b) v(p1dx_c) v(p1dx_c_b)
+ v(ref_a) v(ref_a_b) v(ref_b) v(ref_b_b) v(ref_c) v(ref_c_b) v(ref_d) v(ref_d_b)
+ v(ref_e) v(ref_e_b) v(ref_f) v(ref_f_b) v(ref_g) v(ref_g_b) v(ref_h) v(ref_h_b)
+ v(ref_i) v(ref_i_b)
run

let half = v(vdd)[0]/2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* A switch counts as on while its enable is above vdd/2 or its complement below. A line is
* garbled if it never turns on, or is on at either end of the run.
foreach line p1 p2 p2x p1d_s p1d_c p1dx_s p1dx_c ref_a ref_b ref_c ref_d ref_e ref_f ref_g ref_h ref_i
  let bad_{$line} = 1
  unlet on d0 d1 up down cross rises falls
  let on = (v({$line}) - v({$line}_b) + abs(v({$line}) + v({$line}_b) - 2*half))/2
  let d0 = on[0,n-2]
  let d1 = on[1,n-1]
  let up = (d0 le 0)*(d1 gt 0)
  let down = (d0 gt 0)*(d1 le 0)
  let cross = t0 - d0*(t1 - t0)/(d1 - d0 + (d1 eq d0))
  let rises = floor(mean(up)*length(up) + 0.5)
  let falls = floor(mean(down)*length(down) + 0.5)
  let bad_{$line} = (rises lt 1) + (rises ne falls) + (on[0] gt 0) + (on[n-1] gt 0)
  let rise_{$line} = vector(rises + (rises lt 1))*0 + 1
  let fall_{$line} = rise_{$line}
  let k = 0
  let last_rise = -1
  let last_fall = -1
  while k < rises
    let last_rise = vecmin(up*(cross + 2*(cross le last_rise)) + 2*(1 - up))
    let last_fall = vecmin(down*(cross + 2*(cross le last_fall)) + 2*(1 - down))
    let rise_{$line}[$&k] = last_rise
    let fall_{$line}[$&k] = last_fall
    let k = k + 1
  end
end

* overlap of two lines, the longest time both are on or minus the shortest gap
set first = ( p1d_s p1dx_s ref_a ref_a ref_a ref_a )
set second = ( p1d_c p1dx_c ref_b ref_c ref_d ref_e )
foreach k 1 2 3 4 5 6
  let rise_a = rise_{$first[$k]}
  let fall_a = fall_{$first[$k]}
  let rise_b = rise_{$second[$k]}
  let fall_b = fall_{$second[$k]}
  let worst = -1
  let i = 0
  while i < length(rise_a)
    let shared = (fall_a[i] + fall_b - abs(fall_a[i] - fall_b))/2 - (rise_a[i] + rise_b + abs(rise_a[i] - rise_b))/2
    let most = vecmax(shared)
    let worst = (worst + most + abs(worst - most))/2
    let i = i + 1
  end
  let overlap_{$second[$k]} = worst*1e9
end

* hold of a line past each fall of another, where it was on at that fall
set from = ( p1 p1 p1 p1 ref_a ref_a )
set to = ( p1d_s p1d_c p1dx_s p1dx_c ref_f ref_g )
foreach k 1 2 3 4 5 6
  let cause = fall_{$from[$k]}
  let rise_y = rise_{$to[$k]}
  let fall_y = fall_{$to[$k]}
  let longest = -1
  let shortest = 1
  let count = 0
  let i = 0
  while i < length(cause)
    let inside = (rise_y lt cause[i])*(fall_y gt cause[i])
    if mean(inside) > 0
      let hold = vecmax(inside*(fall_y - cause[i]) - 2*(1 - inside))
      let longest = (longest + hold + abs(longest - hold))/2
      let shortest = (shortest + hold - abs(shortest - hold))/2
      let count = count + 1
    end
    let i = i + 1
  end
  let hold_max_{$to[$k]} = longest*1e9
  let hold_min_{$to[$k]} = shortest*1e9
  let hold_count_{$to[$k]} = count
end

* time from the fall of a line's latest span to each rise of another
set later = ( p2 p2 p2 p2 p2x p2x p2x p2x ref_d ref_e )
set earlier = ( p1d_s p1d_c p1dx_s p1dx_c p1d_s p1d_c p1dx_s p1dx_c ref_a ref_a )
foreach k 1 2 3 4 5 6 7 8 9 10
  let event = rise_{$later[$k]}
  let rise_y = rise_{$earlier[$k]}
  let fall_y = fall_{$earlier[$k]}
  let longest = -1
  let shortest = 1
  let count = 0
  let i = 0
  while i < length(event)
    let before = rise_y lt event[i]
    if mean(before) > 0
      let gap = event[i] - vecmax(before*fall_y - 2*(1 - before))
      let longest = (longest + gap + abs(longest - gap))/2
      let shortest = (shortest + gap - abs(shortest - gap))/2
      let count = count + 1
    end
    let i = i + 1
  end
  let gap_max_{$k} = longest*1e9
  let gap_min_{$k} = shortest*1e9
  let gap_count_{$k} = count
end

* known answers of the reference lines, to 1 ps
let wrong = abs(overlap_ref_b - 0.3) + abs(overlap_ref_c - 0.3) + abs(overlap_ref_d + 0.4)
let wrong = wrong + abs(overlap_ref_e + 0.4) + abs(hold_max_ref_f - 3) + abs(hold_min_ref_f - 1)
let wrong = wrong + abs(hold_max_ref_g - 3) + abs(hold_min_ref_g - 1) + abs(gap_max_9 - 0.7)
let wrong = wrong + abs(gap_min_9 - 0.4) + abs(gap_max_10 - 0.7) + abs(gap_min_10 - 0.4)
let garbled = bad_ref_a + bad_ref_b + bad_ref_c + bad_ref_d + bad_ref_e + bad_ref_f + bad_ref_g
if wrong > 1e-3 or garbled > 0 or bad_ref_h eq 0 or bad_ref_i eq 0
  echo "clkgen_decode: the measurement misses its known answers"
  quit 1
end

* every phase 1 must end with exactly one twin of each group on, and p2 and p2x must rise
let lines = bad_p1 + bad_p2 + bad_p2x + bad_p1d_s + bad_p1d_c + bad_p1dx_s + bad_p1dx_c
let phases = length(fall_p1)
let twins_a = hold_count_p1d_s + hold_count_p1d_c - phases
let twins_b = hold_count_p1dx_s + hold_count_p1dx_c - phases
let rising = gap_count_1*gap_count_2*gap_count_3*gap_count_4*gap_count_5*gap_count_6*gap_count_7*gap_count_8
if lines > 0 or twins_a ne 0 or twins_b ne 0 or rising eq 0
  echo "clkgen_decode: a line is missing, never switches, stays on, or leaves phase 1 without one twin on"
  quit 1
end

let overlap_a_ns = overlap_p1d_c
let overlap_b_ns = overlap_p1dx_c
echo "overlap_a_ns = $&overlap_a_ns"
echo "overlap_b_ns = $&overlap_b_ns"
foreach line p1d_s p1d_c p1dx_s p1dx_c
  let longest = hold_max_{$line}
  let shortest = hold_min_{$line}
  echo "{$line}_delay_ns = $&longest"
  echo "{$line}_delay_min_ns = $&shortest"
end
let p2_margin_ns = gap_min_1
let p2_margin_ns = (p2_margin_ns + gap_min_2 - abs(p2_margin_ns - gap_min_2))/2
let p2_margin_ns = (p2_margin_ns + gap_min_3 - abs(p2_margin_ns - gap_min_3))/2
let p2_margin_ns = (p2_margin_ns + gap_min_4 - abs(p2_margin_ns - gap_min_4))/2
let p2x_margin_ns = gap_min_5
let p2x_margin_ns = (p2x_margin_ns + gap_min_6 - abs(p2x_margin_ns - gap_min_6))/2
let p2x_margin_ns = (p2x_margin_ns + gap_min_7 - abs(p2x_margin_ns - gap_min_7))/2
let p2x_margin_ns = (p2x_margin_ns + gap_min_8 - abs(p2x_margin_ns - gap_min_8))/2
echo "p2_margin_ns = $&p2_margin_ns"
echo "p2x_margin_ns = $&p2x_margin_ns"
.endc

.end
