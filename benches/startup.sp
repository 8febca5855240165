bias start-up from a supply ramp or from the zero-current state

.param trise={max(ramp_us, 1e-3)*1e-6}
.param vstart={ramp_us > 0 ? 0 : vdd}
.param tstop={ramp_us*1e-6 + 30e-6}

* supply, already at vdd when ramp_us is 0
vsupply supply 0 pwl(0 {vstart} {trise} {vdd})
rsupply supply vdd 1
vstartup vdd vdd_start 0

* ramp_us as a vector for the control block
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

xbias vdd 0 vdd_start tail sink source boostn_n boostn_p boostp_n boostp_p bias

* consumers' diodes, each through its own ammeter
vtail tail tail_d 0
xtail tail_d tail_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink sink sink_d 0
xsink sink_d sink_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vboostn_n boostn_n boostn_nd 0
xboostn_n boostn_nd boostn_nd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vboostp_n boostp_n boostp_nd 0
xboostp_n boostp_nd boostp_nd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsource source_d source 0
xsource source_d source_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vboostn_p boostn_pd boostn_p 0
xboostn_p boostn_pd boostn_pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vboostp_p boostp_pd boostp_p 0
xboostp_p boostp_pd boostp_pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire1 tail 0 20f
cwire2 sink 0 20f
cwire3 source 0 20f
cwire4 boostn_n 0 20f
cwire5 boostn_p 0 20f
cwire6 boostp_n 0 20f
cwire7 boostp_p 0 20f

* zero-current state, which for a ramp is all nodes at 0
.ic v(supply)={vstart} v(vdd)={vstart} v(vdd_start)={vstart}
.ic v(xbias.pg)={vstart} v(xbias.vpc)={vstart} v(xbias.x3)={vstart} v(xbias.x4)={vstart}
.ic v(xbias.x5)={vstart} v(xbias.x6)={vstart} v(xbias.xo1)={vstart} v(xbias.xo2)={vstart}
.ic v(xbias.xo3)={vstart} v(xbias.xo4)={vstart} v(xbias.xs)={vstart}
.ic v(xbias.ng)=0 v(xbias.ngc)=0 v(xbias.y2)=0 v(xbias.rs)=0 v(xbias.ngo)=0 v(xbias.vnc)=0 v(xbias.y5)=0 v(xbias.sense)=0
.ic v(xbias.yo1)=0 v(xbias.yo2)=0 v(xbias.yo3)=0
.ic v(tail)=0 v(sink)=0 v(boostn_n)=0 v(boostp_n)=0 v(tail_d)=0 v(sink_d)=0 v(boostn_nd)=0 v(boostp_nd)=0
.ic v(source)={vstart} v(boostn_p)={vstart} v(boostp_p)={vstart}
.ic v(source_d)={vstart} v(boostn_pd)={vstart} v(boostp_pd)={vstart}

* trapezoidal rule rings at two steps a period after the uic start
.options method=gear
* a 20 ns cap on the step resolves settle_us to well under 1% of its 10 us limit
.param maxstep=20n
.tran 5n {tstop} 0 {maxstep} uic

.control
set num_threads=1
save v(ramp) i(vtail) i(vsink) i(vboostn_n) i(vboostp_n) i(vsource) i(vboostn_p) i(vboostp_p) i(vstartup)
run

let n = length(time) - 1
let t_end = v(ramp)[n]*1e-6
let t_run = time[n]

* worst error of the seven outputs against their final values
let worst = 0*time
foreach name vtail vsink vboostn_n vboostp_n vsource vboostn_p vboostp_p
  let current = abs(i($name))
  let final = current[n]
  let error = abs(current/(final + 1e-12) - 1)
  let worst = (worst + error + abs(worst - error))/2
end
let iref = abs(i(vtail))[n]

let late = (worst gt 0.02)*time
let settle = vecmax(late) - t_end
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let leak_pct = 100*abs(i(vstartup))[n]/(iref + 1e-12)

* a bias that never started fails both figures
if iref < 1e-6
  let settle_us = t_run*1e6
  let leak_pct = 100
end

echo "settle_us = $&settle_us"
echo "leak_pct = $&leak_pct"
.endc

.end
