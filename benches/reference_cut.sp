Apatrim reference cut: the first 100 clocks of the convert bench of commit 14c5f75, never edited
.include ../top/apatrim.spice

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
.param period=7.8125u ramp=10u
.param release1={ramp + 16*period}
.param assert2={release1 + 76*period}
.param release2={assert2 + 4*period}
.param zero={release2 + 256*period}
.param step={zero + 72*period}
.param stop={step + 73*period}
.param calmv=8.9m fullmv=8.9m

* supplies and references ramp together
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vrefp refp 0 pwl(0 0 {ramp} {refp})
vrefn refn 0 pwl(0 0 {ramp} {refn})

* bridge through its 1 kohm arms; calibration runs with the input held off zero
vinp sp 0 pwl(0 {vcm} {assert2 - period} {vcm} {assert2 - period + 1u} {vcm + calmv/2} {zero} {vcm + calmv/2} {zero + 1u} {vcm} {step} {vcm} {step + 1u} {vcm + fullmv/2})
vinn sn 0 pwl(0 {vcm} {assert2 - period} {vcm} {assert2 - period + 1u} {vcm - calmv/2} {zero} {vcm - calmv/2} {zero + 1u} {vcm} {step} {vcm} {step + 1u} {vcm - fullmv/2})
rinp sp inp 1k
rinn sn inn 1k

* clock, reset and override through kit cells
vclock clocksource 0 pulse(0 {vdd} {ramp + period/2} 2n 2n {period/2 - 2n} {period})
xclock clocksource 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vreset resetsource 0 pwl(0 0 {release1} 0 {release1 + 2n} {vdd} {assert2} {vdd} {assert2 + 2n} 0 {release2} 0 {release2 + 2n} {vdd})
xreset resetsource 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
voverride overridesource 0 pwl(0 {vdd} {assert2} {vdd} {assert2 + 2n} 0)
xoverride overridesource 0 0 vbench vbench trim_ovr sky130_fd_sc_hd__buf_1
vtrimhigh trimhigh 0 {vdd}

* trim pins at code 64
xdut inp inn refp refn clk rst_n trim_ovr trimhigh 0 0 0 0 0 0 code2 code1 code0 cal_done vdd 0 apatrim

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
* the second mismatch sample calibrates at the negative input
let parity = $rndseed - 2 * floor($rndseed / 2)
if parity = 0
  alterparam calmv = -8.9m
  reset
end
set wr_singlescale
set wr_vecnames
* comparator and pulse bits for the latch-flip count
save v(clk) v(rst_n) v(cal_done) v(code2) v(code1) v(code0) v(xdut.x2p) v(xdut.x2n) v(sp) v(sn) i(vsupply) i(vrefp) i(vrefn) v(xdut.s6) v(xdut.s5) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
* ramp and 100 clocks
tran 1u 791.25u 0 1u
rusage all
wrdata convert.txt v(clk) v(rst_n) v(cal_done) v(code2) v(code1) v(code0) v(xdut.x2p) v(xdut.x2n) v(sp) v(sn) v(xdut.s6) v(xdut.s5) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6)
.endc
.end
