Feedback DAC pulses and the nodes' common mode for the model
.include ../clock.spice

.param period=7.8125u
.param edge={period/2}
* 24 clocks of codes as the loop applies them, or none where only the elements are wanted
.param code_clocks=24
.csparam stop={edge + (20 + code_clocks)*period + 0.4*period}

vdd vdd 0 {vdd}
vsdac1 vdd sdac1 0
vsdac2 vdd sdac2 0
vsdrivers vdd sdrivers 0
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder


* clock through a bench buffer and the top level's clock buffer; rising edges at (n + 1/2) periods
xsource clocksource 0 bench_clock start={edge} level={vdd}
xclocksource clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* the route from the chip's clock buffer, as in the whole-circuit benches
croute clk 0 20f
xclock clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2

* the comparator bits change 5 ns after a rising edge, as the sr latches do: all low for four
* clocks, then each bit alone for two clocks, then all high for two
.param a0={edge + 4*period + 5n} a1={edge + 6*period + 5n} a2={edge + 8*period + 5n}
.param a3={edge + 10*period + 5n} a4={edge + 12*period + 5n} a5={edge + 14*period + 5n}
.param a6={edge + 16*period + 5n} a7={edge + 18*period + 5n}
* then one code a clock as the loop applies them, bits 0 to c-1 high at code c:
* 0 7 0 7 1 6 1 6 2 5 2 5 3 4 3 4 0 1 2 3 4 5 6 7
.param c20={edge + 20*period + 5n} c21={edge + 21*period + 5n} c22={edge + 22*period + 5n} c23={edge + 23*period + 5n}
.param c24={edge + 24*period + 5n} c25={edge + 25*period + 5n} c26={edge + 26*period + 5n} c27={edge + 27*period + 5n}
.param c28={edge + 28*period + 5n} c29={edge + 29*period + 5n} c30={edge + 30*period + 5n} c31={edge + 31*period + 5n}
.param c32={edge + 32*period + 5n} c33={edge + 33*period + 5n} c34={edge + 34*period + 5n} c35={edge + 35*period + 5n}
.param c36={edge + 36*period + 5n} c37={edge + 37*period + 5n} c38={edge + 38*period + 5n} c39={edge + 39*period + 5n}
.param c40={edge + 40*period + 5n} c41={edge + 41*period + 5n} c42={edge + 42*period + 5n} c43={edge + 43*period + 5n}
vbit0 bit0 0 pwl(0 0 {a0} 0 {a0+2n} {vdd} {a1} {vdd} {a1+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c36} {vdd} {c36+2n} 0 {c37} 0 {c37+2n} {vdd})
vbit1 bit1 0 pwl(0 0 {a1} 0 {a1+2n} {vdd} {a2} {vdd} {a2+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c25} 0 {c25+2n} {vdd}
+ {c26} {vdd} {c26+2n} 0 {c27} 0 {c27+2n} {vdd} {c36} {vdd} {c36+2n} 0
+ {c38} 0 {c38+2n} {vdd})
vbit2 bit2 0 pwl(0 0 {a2} 0 {a2+2n} {vdd} {a3} {vdd} {a3+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c25} 0 {c25+2n} {vdd}
+ {c26} {vdd} {c26+2n} 0 {c27} 0 {c27+2n} {vdd} {c28} {vdd} {c28+2n} 0
+ {c29} 0 {c29+2n} {vdd} {c30} {vdd} {c30+2n} 0 {c31} 0 {c31+2n} {vdd}
+ {c36} {vdd} {c36+2n} 0 {c39} 0 {c39+2n} {vdd})
vbit3 bit3 0 pwl(0 0 {a3} 0 {a3+2n} {vdd} {a4} {vdd} {a4+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c25} 0 {c25+2n} {vdd}
+ {c26} {vdd} {c26+2n} 0 {c27} 0 {c27+2n} {vdd} {c28} {vdd} {c28+2n} 0
+ {c29} 0 {c29+2n} {vdd} {c30} {vdd} {c30+2n} 0 {c31} 0 {c31+2n} {vdd}
+ {c32} {vdd} {c32+2n} 0 {c33} 0 {c33+2n} {vdd} {c34} {vdd} {c34+2n} 0
+ {c35} 0 {c35+2n} {vdd} {c36} {vdd} {c36+2n} 0 {c40} 0 {c40+2n} {vdd})
vbit4 bit4 0 pwl(0 0 {a4} 0 {a4+2n} {vdd} {a5} {vdd} {a5+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c25} 0 {c25+2n} {vdd}
+ {c26} {vdd} {c26+2n} 0 {c27} 0 {c27+2n} {vdd} {c28} {vdd} {c28+2n} 0
+ {c29} 0 {c29+2n} {vdd} {c30} {vdd} {c30+2n} 0 {c31} 0 {c31+2n} {vdd}
+ {c32} {vdd} {c32+2n} 0 {c41} 0 {c41+2n} {vdd})
vbit5 bit5 0 pwl(0 0 {a5} 0 {a5+2n} {vdd} {a6} {vdd} {a6+2n} 0 {a7} 0 {a7+2n} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c25} 0 {c25+2n} {vdd}
+ {c26} {vdd} {c26+2n} 0 {c27} 0 {c27+2n} {vdd} {c28} {vdd} {c28+2n} 0
+ {c42} 0 {c42+2n} {vdd})
vbit6 bit6 0 pwl(0 0 {a6} 0 {a6+2n} {vdd} {a7} {vdd}
+ {c20} {vdd} {c20+2n} 0 {c21} 0 {c21+2n} {vdd} {c22} {vdd} {c22+2n} 0
+ {c23} 0 {c23+2n} {vdd} {c24} {vdd} {c24+2n} 0 {c43} 0 {c43+2n} {vdd})
xt0 bit0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xt1 bit1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xt2 bit2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xt3 bit3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xt4 bit4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xt5 bit5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xt6 bit6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_1
xtb0 bit0 0 0 vdd vdd tb0 sky130_fd_sc_hd__inv_1
xtb1 bit1 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtb2 bit2 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtb3 bit3 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_1
xtb4 bit4 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_1
xtb5 bit5 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_1
xtb6 bit6 0 0 vdd vdd tb6 sky130_fd_sc_hd__inv_1
xdrivers t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 clki
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb sdrivers 0 drivers

* both nodes as in the top level, each held at zero difference by a floating source, so that its
* common mode sits where the integrators' common-mode feedback puts it with every block's current
vcm vcmin 0 {vcm}
vnode1 x1p x1n 0
vnode2 x2p x2n 0
xgm1 vcmin vcmin x1p x1n x1p x1n tap4 igm1 vdd 0 gm1
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 x2n x2p x1p x1n igm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n x2p x2n tap4 igm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
vlow low 0 0
vhigh high 0 {vdd}
xs6 high 0 0 vdd vdd s6 sky130_fd_sc_hd__buf_1
xs5 low 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_1
xs4 low 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_1
xs3 low 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_1
xs2 low 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
xs1 low 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
xs0 low 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1
xtrim x1n x1p s0 s1 s2 s3 s4 s5 s6 itrim vdd 0 trimdac

* the dacs through their own ammeters
vdac1p dac1p x1p 0
vdac1n dac1n x1n 0
xdac1 dac1n dac1p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac1 sdac1 0 dac
vdac2p dac2p x2p 0
vdac2n dac2n x2n 0
xdac2 dac2n dac2p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac2 sdac2 0 dac2

* the top level's estimated wire loads on the nets that this deck builds; the nodes held by
* ideal sources (references, gm1's input) need none
cwire_x1p x1p 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n x1n 0 34f $ 340 um, as x1p
cwire_x2p x2p 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n x2n 0 25f $ 250 um, as x2p
cwire_tap1 tap1 0 18f $ 180 um, ladder up the comparator column
cwire_tap2 tap2 0 18f $ 180 um, ladder up the comparator column
cwire_tap3 tap3 0 18f $ 180 um, ladder up the comparator column
cwire_tap5 tap5 0 18f $ 180 um, ladder up the comparator column
cwire_tap6 tap6 0 18f $ 180 um, ladder up the comparator column
cwire_tap7 tap7 0 18f $ 180 um, ladder up the comparator column
cwire_tap4 tap4 0 83f $ 830 um, comparators, gm1, gm2, dac1 and dac2 dump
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
cwire_clk clk 0 2f $ 20 um, pin to clock buffers
cwire_clki clki 0 36f $ 355 um, clock buffer to comparators and drivers
cwire_s0 s0 0 20f $ 205 um, logic to trim dac
cwire_s1 s1 0 20f $ 205 um, logic to trim dac
cwire_s2 s2 0 20f $ 205 um, logic to trim dac
cwire_s3 s3 0 20f $ 205 um, logic to trim dac
cwire_s4 s4 0 20f $ 205 um, logic to trim dac
cwire_s5 s5 0 20f $ 205 um, logic to trim dac
cwire_s6 s6 0 20f $ 205 um, logic to trim dac
cwire_igm1 igm1 0 20f $ 205 um, bias to gm1
cwire_igm2 igm2 0 50f $ 505 um, bias to gm2
cwire_igm3 igm3 0 50f $ 495 um, bias to gm3
cwire_idac1 idac1 0 6f $ 60 um, bias to dac1's edge
cwire_idac2 idac2 0 40f $ 400 um, bias to dac2
cwire_itrim itrim 0 8f $ 80 um, bias to trim dac
cwire_vbn vbn 0 40f $ 405 um, bias to comparator column

* trapezoidal integration rings on the clock edges at coarse steps
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clki) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n) i(vsdac1) i(vsdac2) i(vsdrivers) v(x1p) v(x1n) v(x2p) v(x2n)
* stop 0.4 of a period after the forty-fifth rising edge, or the twenty-first without the codes
* a 200 ns largest step reads every element within 0.015 % of a 20 ns run, at 0.4 of its cpu
tran 5n $&stop 0 200n
* currents into each node pair, (iP - iN) / 2
let dac1 = (i(vdac1p) - i(vdac1n)) / 2
let dac2 = (i(vdac2p) - i(vdac2n)) / 2
let node1 = (v(x1p) + v(x1n)) / 2
let node2 = (v(x2p) + v(x2n)) / 2
wrdata dac_pulse.txt v(clki) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) dac1 dac2 i(vsdac1) i(vsdac2) i(vsdrivers) node1 node2
.endc
.end
