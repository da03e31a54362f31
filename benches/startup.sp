Bias and common-mode start-up from a supply ramp

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 pwl(0 0 10u {vdd})
vrefp refp 0 pwl(0 0 10u {refp})
vrefn refn 0 pwl(0 0 10u {refn})
vcm vcmin 0 pwl(0 0 10u {vcm})
vbench vbench 0 pwl(0 0 10u {vdd})

xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* each bias current read on its way into its block
vsgm1 igm1 bgm1 0
vsgm2 igm2 bgm2 0
vsgm3 igm3 bgm3 0
vsdac1 idac1 bdac1 0
vsdac2 idac2 bdac2 0
vstrim itrim btrim 0

* the front end with its loads, inputs shorted at the bridge common mode
rinp vcmin inp 1k
rinn vcmin inn 1k
xshort vbench 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xshortb vbench 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_2
xinput inp inn gp gn short shortb vdd 0 in_switch
xgm1 gp gn x1p x1n x1p x1n tap4 bgm1 vdd 0 gm1
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 x2n x2p x1p x1n bgm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n x2p x2n tap4 bgm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9

* integrators held by their reset switches, as while rst_n is low after the ramp
xresetinv 0 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2
xresetbuf 0 0 0 vdd vdd resetb sky130_fd_sc_hd__buf_2
xreset1n x1p reset x1n 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset1p x1p resetb x1n vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset2n x2p reset x2n 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset2p x2p resetb x2n vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* flash held in reset, dacs dumping with the clock high
xclock vbench 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xcmp1 x2p x2n tap1 tap7 0 t0 tb0 vbn vdd 0 comparator
xcmp2 x2p x2n tap2 tap6 0 t1 tb1 vbn vdd 0 comparator
xcmp3 x2p x2n tap3 tap5 0 t2 tb2 vbn vdd 0 comparator
xcmp4 x2p x2n tap4 tap4 0 t3 tb3 vbn vdd 0 comparator
xcmp5 x2p x2n tap5 tap3 0 t4 tb4 vbn vdd 0 comparator
xcmp6 x2p x2n tap6 tap2 0 t5 tb5 vbn vdd 0 comparator
xcmp7 x2p x2n tap7 tap1 0 t6 tb6 vbn vdd 0 comparator
xdrivers t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 clk
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb vdd 0 drivers
xdac1 x1n x1p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb bdac1 vdd 0 dac
xdac2 x2n x2p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb bdac2 vdd 0 dac2
xtrim x1n x1p 0 0 0 0 0 0 vbench btrim vdd 0 trimdac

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
cwire_idac2 idac2 0 40f $ 400 um, bias to dac2
cwire_itrim itrim 0 8f $ 80 um, bias to trim dac
cwire_vbn vbn 0 40f $ 405 um, bias to comparator column
cwire_inp inp 0 2f $ 20 um, pin to input switch
cwire_inn inn 0 2f $ 20 um, pin to input switch
cwire_gp gp 0 3f $ 30 um, input switch to gm1
cwire_gn gn 0 3f $ 30 um, input switch to gm1
cwire_x1p x1p 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n x1n 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x2p x2p 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n x2n 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_t0 t0 0 28f $ 280 um, comparator to drivers and logic
cwire_t1 t1 0 28f $ 280 um, comparator to drivers and logic
cwire_t2 t2 0 28f $ 280 um, comparator to drivers and logic
cwire_t3 t3 0 28f $ 280 um, comparator to drivers and logic
cwire_t4 t4 0 28f $ 280 um, comparator to drivers and logic
cwire_t5 t5 0 28f $ 280 um, comparator to drivers and logic
cwire_t6 t6 0 28f $ 280 um, comparator to drivers and logic
cwire_tb0 tb0 0 6f $ 60 um, comparator to drivers
cwire_tb1 tb1 0 6f $ 60 um, comparator to drivers
cwire_tb2 tb2 0 6f $ 60 um, comparator to drivers
cwire_tb3 tb3 0 6f $ 60 um, comparator to drivers
cwire_tb4 tb4 0 6f $ 60 um, comparator to drivers
cwire_tb5 tb5 0 6f $ 60 um, comparator to drivers
cwire_tb6 tb6 0 6f $ 60 um, comparator to drivers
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
cwire_reset reset 0 55f $ 550 um, reset buffer to both integrators' switches
cwire_resetb resetb 0 55f $ 550 um, reset buffer to both integrators' switches

* trapezoidal integration rings on the capacitive bias nodes after the supply ramp
.option method=gear

.control
set num_threads=1
save i(vsgm1) i(vsgm2) i(vsgm3) i(vsdac1) i(vsdac2) i(vstrim) v(x1p) v(x1n) v(x2p) v(x2n)
tran 50n 300u 0 100n uic

* a current has settled when it stays within 1 % of its final value, a common mode within 5 mV
let t_worst = 0
let settled = 0
foreach source vsgm1 vsgm2 vsgm3 vsdac1 vsdac2 vstrim
  let current = i($source)
  let final = current[length(current)-1]
  let deviation = abs(current/final-1)
  let t_in = -1
  if abs(final) > 0.1e-6
    meas tran t_in when deviation=0.01 cross=last
  end
  if t_in > 0
    let settled = settled+1
    if t_in > t_worst
      let t_worst = t_in
    end
  end
end
let cm1 = (v(x1p)+v(x1n))/2
let cm2 = (v(x2p)+v(x2n))/2
foreach node cm1 cm2
  let level = $node
  let final = level[length(level)-1]
  let deviation = abs(level-final)
  let t_in = -1
  meas tran t_in when deviation=5m cross=last
  if t_in > 0
    let settled = settled+1
    if t_in > t_worst
      let t_worst = t_in
    end
  end
end
if settled = 8
  let t_settle_us = t_worst*1e6
  print t_settle_us
end
.endc

.end
