Front-end input-referred noise

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bridge arms are noiseless, since the row excludes the source
vcm vcmin 0 {vcm}
vsignal sp vcmin dc 0 ac 1
rinp sp inp 1k noisy=0
rinn vcmin inn 1k noisy=0

* input switches in conversion: series closed, shunt open
vlow low 0 0
vhigh high 0 {vdd}
xshort low 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xshortb low 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_2
xinput inp inn gp gn short shortb vdd 0 in_switch

* node 1: gm1, its capacitor, gm3 with its inputs at the common mode, gm2 as load
xgm1 gp gn x1p x1n x1p x1n tap4 igm1 vdd 0 gm1
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 tap4 tap4 x1p x1n igm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n x2p x2n tap4 igm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9

* dac1 delivering code 4 with the clock low, four units up and three down; the trim code
* that takes back the unit left over is searched as the calibration does, because node 1
* is an open integrator here and the cmfb converts its common-mode noise once it sits off balance
xclock low 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdrivers high high high high low low low low low low low high high high clk
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb vdd 0 drivers
xdac1 x1n x1p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac1 vdd 0 dac
vcode code 0 0
bt0 t0 0 v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bt3 t3 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bt4 t4 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bt5 t5 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bt6 t6 0 v = {vdd} * floor(v(code) / 64)
xtrim x1n x1p t0 t1 t2 t3 t4 t5 t6 itrim vdd 0 trimdac

* estimated wire loads as in the top level, 0.1 ff/um of metal 2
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
cwire_idac1 idac1 0 6f $ 60 um, bias to dac1's edge
cwire_itrim itrim 0 8f $ 80 um, bias to trim dac
cwire_inp inp 0 2f $ 20 um, pin to input switch
cwire_inn inn 0 2f $ 20 um, pin to input switch
cwire_gp gp 0 3f $ 30 um, input switch to gm1
cwire_gn gn 0 3f $ 30 um, input switch to gm1
cwire_x1p x1p 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n x1n 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x2p x2p 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n x2n 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_p0 p0 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p1 p1 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p2 p2 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p3 p3 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p4 p4 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p5 p5 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p6 p6 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb0 pb0 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb1 pb1 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb2 pb2 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb3 pb3 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb4 pb4 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb5 pb5 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb6 pb6 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n0 n0 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n1 n1 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n2 n2 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n3 n3 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n4 n4 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n5 n5 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n6 n6 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb0 nb0 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb1 nb1 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb2 nb2 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb3 nb3 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb4 nb4 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb5 nb5 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb6 nb6 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_ck ck 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_ckb ckb 0 10f $ 100 um, drivers to dac1's edge and dac2
cwire_clk clk 0 36f $ 355 um, clock buffer to comparators and drivers
cwire_short short 0 43f $ 430 um, logic to input switch
cwire_shortb shortb 0 43f $ 430 um, logic to input switch

.control
set num_threads=1

* a higher code pulls node 1 down; the search keeps its vectors in the const plot, since op makes a plot each time
let code = 0
let weight = 64
let trial = 0
while const.weight > 0.5
  let const.trial = const.code + const.weight
  alter vcode dc = $&trial
  op
  if v(x1p) - v(x1n) > 0
    let const.code = const.trial
  end
  let const.weight = const.weight / 2
end
alter vcode dc = $&code

noise v(x1p,x1n) vsignal dec 20 10 4k
* the integrated noise is the current plot; its name counts the op plots of the search
let vn_uv = inoise_total * 1e6
print vn_uv
* the density for the model
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
