Apatrim calibrated tone bench: calibration at the reset release, then a -1 dBFS tone
.include ../top/apatrim.spice
.include clock.spice

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
.param period=7.8125u ramp=10u
.param release={ramp + 16*period}
* CAL_DONE rises 247 clocks after the release; the tone starts half a clock before the 253rd
.param start={release + 252*period}
* bin 5 of the 512-clock record, so the second and third harmonics fall in the band
.param amplitude=8.9m tone=1.25k

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vrefp refp 0 pwl(0 0 {ramp} {refp})
vrefn refn 0 pwl(0 0 {ramp} {refn})

* the bridge at balance through calibration, then the tone
vinp sp 0 sin({vcm} {amplitude/2} {tone} {start})
vinn sn 0 sin({vcm} {-amplitude/2} {tone} {start})
rinp sp inp 1k
rinn sn inn 1k

xclocksource clocksource 0 bench_clock start={ramp + period/2} level={vdd}
xclock clocksource 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
* 200 um of route from the chip's clock buffer; the bare pin swings less charge than the solver's
* charge tolerance, and at ss the solver then stepped over its falling edges
croute clk 0 20f
vreset resetsource 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
xreset resetsource 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xoverride 0 0 0 vbench vbench trim_ovr sky130_fd_sc_hd__buf_1

* the logic's own search sets the trim; the override pins are held low
xdut inp inn refp refn clk rst_n trim_ovr 0 0 0 0 0 0 0 code2 code1 code0 cal_done vdd 0 apatrim

* output pins loaded as by a pad driver
ccode2 code2 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f
cdone cal_done 0 50f

* klu and device bypass cut the cpu of a clock; keep both out of .noise decks
.options klu bypass=1

.control
set num_threads=1
* the bridges set trtol to 1; 3 takes 14 % off a clock, and the latches resolve within the edge's small steps
set xtrtol=3
set wr_singlescale
set wr_vecnames
* node 1, the trim bits, the comparator bits, their preamplifier outputs and the pulse bits
save v(clk) v(rst_n) v(cal_done) v(code2) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.s6) v(xdut.s5) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.xcmp1.op) v(xdut.xcmp1.on) v(xdut.xcmp2.op) v(xdut.xcmp2.on) v(xdut.xcmp3.op) v(xdut.xcmp3.on) v(xdut.xcmp4.op) v(xdut.xcmp4.on) v(xdut.xcmp5.op) v(xdut.xcmp5.on) v(xdut.xcmp6.op) v(xdut.xcmp6.on) v(xdut.xcmp7.op) v(xdut.xcmp7.on)
* stop is the release plus 774 periods, 6182.0 us
tran 1u 6.182m 0 1u
wrdata tone_calibrated.txt v(clk) v(rst_n) v(cal_done) v(code2) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.s6) v(xdut.s5) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.xcmp1.op) v(xdut.xcmp1.on) v(xdut.xcmp2.op) v(xdut.xcmp2.on) v(xdut.xcmp3.op) v(xdut.xcmp3.on) v(xdut.xcmp4.op) v(xdut.xcmp4.on) v(xdut.xcmp5.op) v(xdut.xcmp5.on) v(xdut.xcmp6.op) v(xdut.xcmp6.on) v(xdut.xcmp7.op) v(xdut.xcmp7.on)
rusage all
let accepted_points = length(time)
print accepted_points
.endc
.end
