Comparator thresholds for the model
.include ../clock.spice

.param period=7.8125u
.param edge={period/2}
.param span=80m clocks=80
.param slew=30e3 step=3m fast=28 low=-9m
.param peak={slew*period/4}
.param start={16 + 2*clocks}
.csparam stop={edge + (start + 1 + 2*fast)*period + period/2}
.param lsb={(refp - refn) / 4}

vdd vdd 0 {vdd}
vscomparators vdd scomparators 0
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* the other bias outputs into their blocks' reference diodes
xlgm1 igm1 igm1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac1 idac1 idac1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrim itrim itrim 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

xsource clocksource 0 bench_clock start={edge} level={vdd}
xclocksource clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* the route from the chip's clock buffer, as in the whole-circuit benches
croute clk 0 20f
xclock clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2

* each comparator gets its own input about node 2's common mode in the loop, from the dac pulse
* bench: its ideal threshold (tap k minus tap 8-k, 4-k quarters of refp - refn) plus a ramp that
* rises across the span in 1 mV steps and falls back; mismatch samples put thresholds beyond 12 mV
* off; the first 16 clocks let the bias settle, because some decisions in the first 15 came out
* high at -10 mV
.param node2_cm=0.9
vhold hold 0 {node2_cm}
vslow slow 0 pwl(0 {-span/2} {16*period} {-span/2} {(16+clocks)*period} {span/2} {start*period} {-span/2}
+ {(start+1)*period} {low-peak} {(start+1+fast)*period} {low-peak+fast*step}
+ {(start+2+fast)*period} {-low+peak} {(start+1+2*fast)*period} {-low+peak-(fast-1)*step})

* then the lag: a triangle at the loop's slew with its peaks on the rising edges, its level stepping
* up through the threshold, and then with its troughs there, stepping down; the sign turns at the
* triangle's zero crossings
vtriangle triangle 0 pulse({-peak} {peak} 0 {period/2-0.5n} {period/2-0.5n} 1n {period})
vsign sign 0 pwl(0 0 {(start+1.25)*period} 0 {(start+1.25)*period+2n} 1
+ {(start+1.25+fast)*period} 1 {(start+1.25+fast)*period+4n} -1)
bramp ramp 0 v = v(slow) + v(sign) * v(triangle)
b1p in1p 0 v = v(hold) + (3*lsb + v(ramp)) / 2
b1n in1n 0 v = v(hold) - (3*lsb + v(ramp)) / 2
b2p in2p 0 v = v(hold) + (2*lsb + v(ramp)) / 2
b2n in2n 0 v = v(hold) - (2*lsb + v(ramp)) / 2
b3p in3p 0 v = v(hold) + (lsb + v(ramp)) / 2
b3n in3n 0 v = v(hold) - (lsb + v(ramp)) / 2
b4p in4p 0 v = v(hold) + v(ramp) / 2
b4n in4n 0 v = v(hold) - v(ramp) / 2
b5p in5p 0 v = v(hold) + (-lsb + v(ramp)) / 2
b5n in5n 0 v = v(hold) - (-lsb + v(ramp)) / 2
b6p in6p 0 v = v(hold) + (-2*lsb + v(ramp)) / 2
b6n in6n 0 v = v(hold) - (-2*lsb + v(ramp)) / 2
b7p in7p 0 v = v(hold) + (-3*lsb + v(ramp)) / 2
b7n in7n 0 v = v(hold) - (-3*lsb + v(ramp)) / 2

* wired to the ladder as in the top level, loaded by the dac drivers and the top level's wire loads
xcmp1 in1p in1n tap1 tap7 clki t0 tb0 vbn scomparators 0 comparator
xcmp2 in2p in2n tap2 tap6 clki t1 tb1 vbn scomparators 0 comparator
xcmp3 in3p in3n tap3 tap5 clki t2 tb2 vbn scomparators 0 comparator
xcmp4 in4p in4n tap4 tap4 clki t3 tb3 vbn scomparators 0 comparator
xcmp5 in5p in5n tap5 tap3 clki t4 tb4 vbn scomparators 0 comparator
xcmp6 in6p in6n tap6 tap2 clki t5 tb5 vbn scomparators 0 comparator
xcmp7 in7p in7n tap7 tap1 clki t6 tb6 vbn scomparators 0 comparator
xdrivers t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 clki
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb vdd 0 drivers
cwire_clki clki 0 36f $ 355 um, clock buffer to comparators and drivers
cwire_vbn vbn 0 40f $ 405 um, bias to comparator column
cwire_tap1 tap1 0 18f $ 180 um, ladder up the comparator column
cwire_tap2 tap2 0 18f
cwire_tap3 tap3 0 18f
cwire_tap4 tap4 0 83f $ 830 um, comparators, gm1, gm2, dac1 and dac2 dump
cwire_tap5 tap5 0 18f
cwire_tap6 tap6 0 18f
cwire_tap7 tap7 0 18f
cwire_t0 t0 0 28f $ 280 um, comparator to drivers and logic
cwire_t1 t1 0 28f
cwire_t2 t2 0 28f
cwire_t3 t3 0 28f
cwire_t4 t4 0 28f
cwire_t5 t5 0 28f
cwire_t6 t6 0 28f
cwire_tb0 tb0 0 6f $ 60 um, comparator to drivers
cwire_tb1 tb1 0 6f
cwire_tb2 tb2 0 6f
cwire_tb3 tb3 0 6f
cwire_tb4 tb4 0 6f
cwire_tb5 tb5 0 6f
cwire_tb6 tb6 0 6f
cwire_p0 p0 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p1 p1 0 10f
cwire_p2 p2 0 10f
cwire_p3 p3 0 10f
cwire_p4 p4 0 10f
cwire_p5 p5 0 10f
cwire_p6 p6 0 10f
cwire_pb0 pb0 0 10f
cwire_pb1 pb1 0 10f
cwire_pb2 pb2 0 10f
cwire_pb3 pb3 0 10f
cwire_pb4 pb4 0 10f
cwire_pb5 pb5 0 10f
cwire_pb6 pb6 0 10f
cwire_n0 n0 0 10f
cwire_n1 n1 0 10f
cwire_n2 n2 0 10f
cwire_n3 n3 0 10f
cwire_n4 n4 0 10f
cwire_n5 n5 0 10f
cwire_n6 n6 0 10f
cwire_nb0 nb0 0 10f
cwire_nb1 nb1 0 10f
cwire_nb2 nb2 0 10f
cwire_nb3 nb3 0 10f
cwire_nb4 nb4 0 10f
cwire_nb5 nb5 0 10f
cwire_nb6 nb6 0 10f
cwire_ck ck 0 10f
cwire_ckb ckb 0 10f

* at the default trtol of 7 the strongarm latches settle in the wrong state on some edges
.options klu bypass=1 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vscomparators) v(clki) v(ramp) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n) v(in4p) v(in4n) v(in5p) v(in5n) v(in6p) v(in6n) v(in7p) v(in7n)
* the latches' outputs, for their decision delay
save v(xcmp1.sn) v(xcmp1.sp) v(xcmp2.sn) v(xcmp2.sp) v(xcmp3.sn) v(xcmp3.sp) v(xcmp4.sn) v(xcmp4.sp) v(xcmp5.sn) v(xcmp5.sp) v(xcmp6.sn) v(xcmp6.sp) v(xcmp7.sn) v(xcmp7.sp)
* half a clock past the last decision
tran 10n $&stop 0 200n
let in1 = v(in1p) - v(in1n)
let in2 = v(in2p) - v(in2n)
let in3 = v(in3p) - v(in3n)
let in4 = v(in4p) - v(in4n)
let in5 = v(in5p) - v(in5n)
let in6 = v(in6p) - v(in6n)
let in7 = v(in7p) - v(in7n)
let latch1 = v(xcmp1.sp) - v(xcmp1.sn)
let latch2 = v(xcmp2.sp) - v(xcmp2.sn)
let latch3 = v(xcmp3.sp) - v(xcmp3.sn)
let latch4 = v(xcmp4.sp) - v(xcmp4.sn)
let latch5 = v(xcmp5.sp) - v(xcmp5.sn)
let latch6 = v(xcmp6.sp) - v(xcmp6.sn)
let latch7 = v(xcmp7.sp) - v(xcmp7.sn)
wrdata comparators.txt i(vscomparators) v(clki) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) in1 in2 in3 in4 in5 in6 in7 latch1 latch2 latch3 latch4 latch5 latch6 latch7
.endc
.end
