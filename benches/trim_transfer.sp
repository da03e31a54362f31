Trim DAC transfer over its 128 codes

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* the other bias outputs into their blocks' reference diodes
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac1 idac1 idac1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bridge at zero through its 1 kohm arms, stepped by vd to read gm1
vcm vcmin 0 {vcm}
edrivep sp vcmin vd 0 0.5
edriven sn vcmin vd 0 -0.5
vd vd 0 0
rinp sp inp 1k
rinn sn inn 1k

* input switches in conversion
vlow low 0 0
vhigh high 0 {vdd}
xshort low 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xshortb low 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_2
xinput inp inn gp gn short shortb vdd 0 in_switch

* node 1 held at the common mode; the zero-volt sources read gm1 and the trim together
vhold hold 0 {vcm}
vx1p x1p hold 0
vx1n x1n hold 0
xgm1 gp gn x1p x1n x1p x1n tap4 igm1 vdd 0 gm1

* trim bits from the logic through kit buffers, as at the top level; vcode steps the code
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bb1 b1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bb2 b2 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bb3 b3 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bb4 b4 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bb5 b5 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bb6 b6 0 v = {vdd} * floor(v(code) / 64)
xs0 b0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xs1 b1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xs2 b2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xs3 b3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_1
xs4 b4 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_1
xs5 b5 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_1
xs6 b6 0 0 vdd vdd s6 sky130_fd_sc_hd__buf_1
xtrim x1n x1p s0 s1 s2 s3 s4 s5 s6 itrim vdd 0 trimdac

.control
set num_threads=1

* gm1 at mid-scale from a 1 mV step of the input
alter vcode dc = 64
dc vd -0.5m 0.5m 1m
let gm = ((i(vx1p)[1] - i(vx1n)[1]) - (i(vx1p)[0] - i(vx1n)[0])) / 2 / 1m

* every code; a higher code pulls node 1 down, so the trim stands for minus its current over gm1
dc vcode 0 127 1
let volts = -(i(vx1p) - i(vx1n)) / 2 / dc1.gm
let span = volts[127] - volts[0]
let step = span / 127
let steps = (volts[1,127] - volts[0,126]) / step
let dnl_lsb = vecmax(abs(steps - 1))
let step_min_lsb = vecmin(steps)
let step_uv = step * 1e6
let span_mv = span * 500
let gm1_us = dc1.gm * 1e6
print step_uv span_mv dnl_lsb step_min_lsb gm1_us
set wr_singlescale
set wr_vecnames
wrdata trim_transfer.txt volts
.endc
.end
