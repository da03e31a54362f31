comparator thresholds, resolution delay and kickback

.param tclk=7.8125u

* trapezoidal integration rang on the clock edges at coarse steps and faked latch decisions
.option method=gear

* supplies and references
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}

* bias and ladder
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
vgm1 igm1 0 0.7
vgm2 igm2 0 0.7
vgm3 igm3 0 0.7
vdac1 idac1 0 0.7
vdac2 idac2 0 0.7
vtrim itrim 0 0.7
xladder refp refn t1 t2 t3 t4 t5 t6 t7 0 ladder

* clock through a kit buffer
vck ckin 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* node 2: a ramp in 2 mV steps, then 1 mV about two thresholds, then a hold
vxp spp 0 pwl({0*tclk} {vcm-0.125}
+ {4*tclk} {vcm-0.125} {254*tclk} {vcm+0.125} {260*tclk} {vcm+0.125} {260*tclk+2n} {vcm-0.0005}
+ {261*tclk} {vcm-0.0005} {261*tclk+2n} {vcm+0.0005} {262*tclk} {vcm+0.0005} {262*tclk+2n} {vcm-0.0005}
+ {263*tclk} {vcm-0.0005} {263*tclk+2n} {vcm+0.0005} {264*tclk} {vcm+0.0005} {264*tclk+2n} {vcm-0.0005}
+ {265*tclk} {vcm-0.0005} {265*tclk+2n} {vcm+0.0005} {266*tclk} {vcm+0.0005} {266*tclk+2n} {vcm-0.0005}
+ {267*tclk} {vcm-0.0005} {267*tclk+2n} {vcm+0.0005} {268*tclk} {vcm+0.0005} {268*tclk+2n} {vcm+0.09425}
+ {269*tclk} {vcm+0.09425} {269*tclk+2n} {vcm+0.09325} {270*tclk} {vcm+0.09325} {270*tclk+2n} {vcm+0.09425}
+ {271*tclk} {vcm+0.09425} {271*tclk+2n} {vcm+0.09325} {272*tclk} {vcm+0.09325} {272*tclk+2n} {vcm+0.09425}
+ {273*tclk} {vcm+0.09425} {273*tclk+2n} {vcm+0.09325} {274*tclk} {vcm+0.09325} {274*tclk+2n} {vcm+0.05}
+ )
vxn spn 0 pwl({0*tclk} {vcm+0.125}
+ {4*tclk} {vcm+0.125} {254*tclk} {vcm-0.125} {260*tclk} {vcm-0.125} {260*tclk+2n} {vcm+0.0005}
+ {261*tclk} {vcm+0.0005} {261*tclk+2n} {vcm-0.0005} {262*tclk} {vcm-0.0005} {262*tclk+2n} {vcm+0.0005}
+ {263*tclk} {vcm+0.0005} {263*tclk+2n} {vcm-0.0005} {264*tclk} {vcm-0.0005} {264*tclk+2n} {vcm+0.0005}
+ {265*tclk} {vcm+0.0005} {265*tclk+2n} {vcm-0.0005} {266*tclk} {vcm-0.0005} {266*tclk+2n} {vcm+0.0005}
+ {267*tclk} {vcm+0.0005} {267*tclk+2n} {vcm-0.0005} {268*tclk} {vcm-0.0005} {268*tclk+2n} {vcm-0.09425}
+ {269*tclk} {vcm-0.09425} {269*tclk+2n} {vcm-0.09325} {270*tclk} {vcm-0.09325} {270*tclk+2n} {vcm-0.09425}
+ {271*tclk} {vcm-0.09425} {271*tclk+2n} {vcm-0.09325} {272*tclk} {vcm-0.09325} {272*tclk+2n} {vcm-0.09425}
+ {273*tclk} {vcm-0.09425} {273*tclk+2n} {vcm-0.09325} {274*tclk} {vcm-0.09325} {274*tclk+2n} {vcm-0.05}
+ )
rxp spp x2p 20k
rxn spn x2n 20k
c2 x2p x2n 10p

* the seven comparators
x1 x2p x2n t1 t7 clk q1 qb1 vbn vddc 0 comparator
x2 x2p x2n t2 t6 clk q2 qb2 vbn vddc 0 comparator
x3 x2p x2n t3 t5 clk q3 qb3 vbn vddc 0 comparator
x4 x2p x2n t4 t4 clk q4 qb4 vbn vddc 0 comparator
x5 x2p x2n t5 t3 clk q5 qb5 vbn vddc 0 comparator
x6 x2p x2n t6 t2 clk q6 qb6 vbn vddc 0 comparator
x7 x2p x2n t7 t1 clk q7 qb7 vbn vddc 0 comparator

* four gate loads on every output
xlq11 q1 0 0 vdd vdd q1l1 sky130_fd_sc_hd__inv_1
xlq12 q1 0 0 vdd vdd q1l2 sky130_fd_sc_hd__inv_1
xlq13 q1 0 0 vdd vdd q1l3 sky130_fd_sc_hd__inv_1
xlq14 q1 0 0 vdd vdd q1l4 sky130_fd_sc_hd__inv_1
xlqb11 qb1 0 0 vdd vdd qb1l1 sky130_fd_sc_hd__inv_1
xlqb12 qb1 0 0 vdd vdd qb1l2 sky130_fd_sc_hd__inv_1
xlqb13 qb1 0 0 vdd vdd qb1l3 sky130_fd_sc_hd__inv_1
xlqb14 qb1 0 0 vdd vdd qb1l4 sky130_fd_sc_hd__inv_1
xlq21 q2 0 0 vdd vdd q2l1 sky130_fd_sc_hd__inv_1
xlq22 q2 0 0 vdd vdd q2l2 sky130_fd_sc_hd__inv_1
xlq23 q2 0 0 vdd vdd q2l3 sky130_fd_sc_hd__inv_1
xlq24 q2 0 0 vdd vdd q2l4 sky130_fd_sc_hd__inv_1
xlqb21 qb2 0 0 vdd vdd qb2l1 sky130_fd_sc_hd__inv_1
xlqb22 qb2 0 0 vdd vdd qb2l2 sky130_fd_sc_hd__inv_1
xlqb23 qb2 0 0 vdd vdd qb2l3 sky130_fd_sc_hd__inv_1
xlqb24 qb2 0 0 vdd vdd qb2l4 sky130_fd_sc_hd__inv_1
xlq31 q3 0 0 vdd vdd q3l1 sky130_fd_sc_hd__inv_1
xlq32 q3 0 0 vdd vdd q3l2 sky130_fd_sc_hd__inv_1
xlq33 q3 0 0 vdd vdd q3l3 sky130_fd_sc_hd__inv_1
xlq34 q3 0 0 vdd vdd q3l4 sky130_fd_sc_hd__inv_1
xlqb31 qb3 0 0 vdd vdd qb3l1 sky130_fd_sc_hd__inv_1
xlqb32 qb3 0 0 vdd vdd qb3l2 sky130_fd_sc_hd__inv_1
xlqb33 qb3 0 0 vdd vdd qb3l3 sky130_fd_sc_hd__inv_1
xlqb34 qb3 0 0 vdd vdd qb3l4 sky130_fd_sc_hd__inv_1
xlq41 q4 0 0 vdd vdd q4l1 sky130_fd_sc_hd__inv_1
xlq42 q4 0 0 vdd vdd q4l2 sky130_fd_sc_hd__inv_1
xlq43 q4 0 0 vdd vdd q4l3 sky130_fd_sc_hd__inv_1
xlq44 q4 0 0 vdd vdd q4l4 sky130_fd_sc_hd__inv_1
xlqb41 qb4 0 0 vdd vdd qb4l1 sky130_fd_sc_hd__inv_1
xlqb42 qb4 0 0 vdd vdd qb4l2 sky130_fd_sc_hd__inv_1
xlqb43 qb4 0 0 vdd vdd qb4l3 sky130_fd_sc_hd__inv_1
xlqb44 qb4 0 0 vdd vdd qb4l4 sky130_fd_sc_hd__inv_1
xlq51 q5 0 0 vdd vdd q5l1 sky130_fd_sc_hd__inv_1
xlq52 q5 0 0 vdd vdd q5l2 sky130_fd_sc_hd__inv_1
xlq53 q5 0 0 vdd vdd q5l3 sky130_fd_sc_hd__inv_1
xlq54 q5 0 0 vdd vdd q5l4 sky130_fd_sc_hd__inv_1
xlqb51 qb5 0 0 vdd vdd qb5l1 sky130_fd_sc_hd__inv_1
xlqb52 qb5 0 0 vdd vdd qb5l2 sky130_fd_sc_hd__inv_1
xlqb53 qb5 0 0 vdd vdd qb5l3 sky130_fd_sc_hd__inv_1
xlqb54 qb5 0 0 vdd vdd qb5l4 sky130_fd_sc_hd__inv_1
xlq61 q6 0 0 vdd vdd q6l1 sky130_fd_sc_hd__inv_1
xlq62 q6 0 0 vdd vdd q6l2 sky130_fd_sc_hd__inv_1
xlq63 q6 0 0 vdd vdd q6l3 sky130_fd_sc_hd__inv_1
xlq64 q6 0 0 vdd vdd q6l4 sky130_fd_sc_hd__inv_1
xlqb61 qb6 0 0 vdd vdd qb6l1 sky130_fd_sc_hd__inv_1
xlqb62 qb6 0 0 vdd vdd qb6l2 sky130_fd_sc_hd__inv_1
xlqb63 qb6 0 0 vdd vdd qb6l3 sky130_fd_sc_hd__inv_1
xlqb64 qb6 0 0 vdd vdd qb6l4 sky130_fd_sc_hd__inv_1
xlq71 q7 0 0 vdd vdd q7l1 sky130_fd_sc_hd__inv_1
xlq72 q7 0 0 vdd vdd q7l2 sky130_fd_sc_hd__inv_1
xlq73 q7 0 0 vdd vdd q7l3 sky130_fd_sc_hd__inv_1
xlq74 q7 0 0 vdd vdd q7l4 sky130_fd_sc_hd__inv_1
xlqb71 qb7 0 0 vdd vdd qb7l1 sky130_fd_sc_hd__inv_1
xlqb72 qb7 0 0 vdd vdd qb7l2 sky130_fd_sc_hd__inv_1
xlqb73 qb7 0 0 vdd vdd qb7l3 sky130_fd_sc_hd__inv_1
xlqb74 qb7 0 0 vdd vdd qb7l4 sky130_fd_sc_hd__inv_1

* at the default trtol of 7 the strongarm latches settle in the wrong state on some edges
.options trtol=1

.control
set num_threads=1
save v(clk) v(x2p) v(x2n) v(t1) v(t2) v(t3) v(t5) v(t6) v(t7) v(vdd) i(vddc)
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 10n 2164.0625u 0 50n

let tclk = 7.8125e-6
let half = v(vdd)[0]/2
let e1 = v(t1)[0]-v(t7)[0]
let e2 = v(t2)[0]-v(t6)[0]
let e3 = v(t3)[0]-v(t5)[0]
let e4 = 0
let e5 = v(t5)[0]-v(t3)[0]
let e6 = v(t6)[0]-v(t2)[0]
let e7 = v(t7)[0]-v(t1)[0]
let vd = v(x2p)-v(x2n)

* thresholds: q rises at the first sample above, so take the middle of that sample and the one before
let err_worst = 0
let found = 0
foreach k 1 2 3 4 5 6 7
  let tq = -1
  meas tran tq when v(q$k)=$&half rise=1 td=28u
  if tq > 0
    let tnow = floor((tq-tclk/2)/tclk)*tclk+tclk/2
    let tbefore = tnow-tclk
    meas tran va find vd at=$&tnow
    meas tran vb find vd at=$&tbefore
    let th$k = 1000*(va+vb)/2
    let expected = 1000*e$k
    let err = (va+vb)*500 - expected
    print th$k
    if abs(err) > abs(err_worst)
      let err_worst = err
    end
    let found = found+1
  end
end
if found = 7
  let th_err_mv = err_worst
  print th_err_mv
end

* resolution delay at 1 mV beyond a threshold
let t_worst = 0
let delays = 0
foreach n 260 261 262 263 264 265 266 267 268 269 270 271 272 273
  let d = -1
  let start = $n*tclk
  if $n < 268
    meas tran d trig v(clk) val=$&half rise=1 td=$&start targ v(q4) val=$&half cross=1 td=$&start
  else
    meas tran d trig v(clk) val=$&half rise=1 td=$&start targ v(q1) val=$&half cross=1 td=$&start
  end
  if d > 0 & d < tclk/2
    if d > t_worst
      let t_worst = d
    end
    let delays = delays+1
  end
end
if delays = 14
  let t_resolve_ns = t_worst*1e9
  print t_resolve_ns
end

* kickback on node 2 and supply current while the input holds
let from = 275.9*tclk
let to = 276.9*tclk
meas tran kick_cm pp v(x2p) from=$&from to=$&to
meas tran kick_diff pp vd from=$&from to=$&to
meas tran i_all avg i(vddc) from=$&from to=$&to
let kick_cm_mv = 1000*kick_cm
let kick_diff_mv = 1000*kick_diff
let i_comparator_ua = -1e6*i_all/7
print kick_cm_mv
print kick_diff_mv
print i_comparator_ua
.endc

.end
