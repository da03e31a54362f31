Loop filter blocks for the model

vrefp refp 0 {refp}
vrefn refn 0 {refn}

* one supply source a block, so that each block's static current is read
vdd vdd 0 {vdd}
vsbias vdd sbias 0
vsgm1 vdd sgm1 0
vsgm2 vdd sgm2 0
vsgm3 vdd sgm3 0
vstrim vdd strim 0

xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn sbias 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* the trim code through kit cells, 64 unless swept
vlow low 0 0
vhigh high 0 {vdd}
vcode code 0 64
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bt6 t6 0 v = {vdd} * floor((v(code) + 0.5) / 64)
xs6 t6 0 0 vdd vdd s6 sky130_fd_sc_hd__buf_1
xs5 t5 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_1
xs4 t4 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_1
xs3 t3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_1
xs2 t2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xs1 t1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xs0 t0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1

* gm1's input around the bridge common mode
vcm vcmin 0 {vcm}
vin vin 0 0
einp gp vcmin vin 0 0.5
einn gn vcmin vin 0 -0.5

* both nodes held about the common mode at which the dac pulse bench finds the loop
.param node1_cm=0.9 node2_cm=0.9
* the trim code's sweep, which only the calibration search reads, takes half the deck's time
.param trim_sweep=1
.csparam sweep_trim={trim_sweep}
vhold1 hold1 0 {node1_cm}
vhold2 hold2 0 {node2_cm}
vnode1 o1 0 dc 0 ac 1
vnode2 o2 0 dc 0 ac 0
enode1p x1p hold1 o1 0 0.5
enode1n x1n hold1 o1 0 -0.5
enode2p x2p hold2 o2 0 0.5
enode2n x2n hold2 o2 0 -0.5

* node 1: each block through its own pair of ammeters, wired as in the top level
vgm1p gm1p x1p 0
vgm1n gm1n x1n 0
xgm1 gp gn gm1p gm1n gm1p gm1n tap4 igm1 sgm1 0 gm1
vc1p c1p x1p 0
vc1n c1n x1n 0
xc1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b c1n c1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xreset1n c1p low c1n 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset1p c1p high c1n vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vgm3p gm3p x1p 0
vgm3n gm3n x1n 0
xgm3 g3n g3p gm3p gm3n igm3 sgm3 0 gm3
vtrimp trimp x1p 0
vtrimn trimn x1n 0
xtrim trimn trimp s0 s1 s2 s3 s4 s5 s6 itrim strim 0 trimdac
vg2p g2p x1p 0
vg2n g2n x1n 0

* node 2
vgm2p gm2p x2p 0
vgm2n gm2n x2n 0
xgm2 g2p g2n gm2p gm2n gm2p gm2n tap4 igm2 sgm2 0 gm2
vc2p c2p x2p 0
vc2n c2n x2n 0
xc2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b c2n c2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xreset2n c2p low c2n 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset2p c2p high c2n vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vg3p g3p x2p 0
vg3n g3n x2n 0

* estimated wire loads as in the top level, 0.1 ff/um of metal 2
* the node wires sit on the capacitor branches, so that c1 and c2 hold them
cwire_x1p c1p 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n c1n 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x2p c2p 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n c2n 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_refp refp 0 50f $ 505 um, pin to bias and ladder
cwire_refn refn 0 50f $ 505 um, pin to bias and ladder
cwire_tap1 tap1 0 18f $ 180 um, ladder up the comparator column
cwire_tap2 tap2 0 18f $ 180 um, ladder up the comparator column
cwire_tap3 tap3 0 18f $ 180 um, ladder up the comparator column
cwire_tap4 tap4 0 83f $ 830 um, comparators, gm1, gm2, dac1 and dac2 dump
cwire_tap5 tap5 0 18f $ 180 um, ladder up the comparator column
cwire_tap6 tap6 0 18f $ 180 um, ladder up the comparator column
cwire_tap7 tap7 0 18f $ 180 um, ladder up the comparator column
cwire_igm1 igm1 0 20f $ 205 um, bias to gm1
cwire_igm2 igm2 0 50f $ 505 um, bias to gm2
cwire_igm3 igm3 0 50f $ 495 um, bias to gm3
cwire_itrim itrim 0 8f $ 80 um, bias to trim dac
cwire_gp gp 0 3f $ 30 um, input switch to gm1
cwire_gn gn 0 3f $ 30 um, input switch to gm1
cwire_s0 s0 0 20f $ 205 um, logic to trim dac
cwire_s1 s1 0 20f $ 205 um, logic to trim dac
cwire_s2 s2 0 20f $ 205 um, logic to trim dac
cwire_s3 s3 0 20f $ 205 um, logic to trim dac
cwire_s4 s4 0 20f $ 205 um, logic to trim dac
cwire_s5 s5 0 20f $ 205 um, logic to trim dac
cwire_s6 s6 0 20f $ 205 um, logic to trim dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let refp_ua = -i(vrefp) * 1e6
let bias_ua = i(vsbias) * 1e6
let gm1_ua = i(vsgm1) * 1e6
let gm2_ua = i(vsgm2) * 1e6
let gm3_ua = i(vsgm3) * 1e6
let trim_ua = i(vstrim) * 1e6
print refp_ua bias_ua gm1_ua gm2_ua gm3_ua trim_ua > supply.txt

* currents are the block's own, into each node pair: (iP - iN) / 2
dc vin -15.5m 15.5m 1m
let gm1 = (i(vgm1p) - i(vgm1n)) / 2
let trim = (i(vtrimp) - i(vtrimn)) / 2
wrdata input_sweep.txt gm1 trim

* node 1 swings up to about 0.14 v differential while the loop converts
dc vnode1 -200m 200m 20m
let gm1 = (i(vgm1p) - i(vgm1n)) / 2
let c1 = (i(vc1p) - i(vc1n)) / 2
let gm3 = (i(vgm3p) - i(vgm3n)) / 2
let trim = (i(vtrimp) - i(vtrimn)) / 2
let gm2 = (i(vgm2p) - i(vgm2n)) / 2
wrdata node1_sweep.txt gm1 c1 gm3 trim gm2

* node 2 reaches about 0.6 v differential between the sampling edges
dc vnode2 -600m 600m 50m
let gm2 = (i(vgm2p) - i(vgm2n)) / 2
let c2 = (i(vc2p) - i(vc2n)) / 2
let gm3 = (i(vgm3p) - i(vgm3n)) / 2
wrdata node2_sweep.txt gm2 c2 gm3

if $&sweep_trim > 0
  dc vcode 0 127 1
  let trim = (i(vtrimp) - i(vtrimn)) / 2
  wrdata trim_sweep.txt trim
end

* each node's capacitance from the imaginary part of its admittance at 10 khz; the dacs'
* and comparators' share is not in it
ac lin 1 10k 10k
let node1 = (i(vgm1p) - i(vgm1n) + i(vc1p) - i(vc1n) + i(vgm3p) - i(vgm3n) + i(vtrimp) - i(vtrimn) + i(vg2p) - i(vg2n)) / 2
let c1_pf = -imag(node1) / (2 * pi * 10k) * 1e12
print c1_pf > capacitance.txt
alter vnode1 acmag = 0
alter vnode2 acmag = 1
ac lin 1 10k 10k
let node2 = (i(vgm2p) - i(vgm2n) + i(vc2p) - i(vc2n) + i(vg3p) - i(vg3n)) / 2
let c2_pf = -imag(node2) / (2 * pi * 10k) * 1e12
print c2_pf >> capacitance.txt
.endc
.end
