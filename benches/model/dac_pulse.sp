Feedback DAC pulses and the nodes' common mode for the model

.param period=7.8125u
.param edge={period/2}

vdd vdd 0 {vdd}
vsdac1 vdd sdac1 0
vsdac2 vdd sdac2 0
vsdrivers vdd sdrivers 0
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder


* clock through a bench buffer and the top level's clock buffer; rising edges at (n + 1/2) periods
vclock clocksource 0 pulse(0 {vdd} {edge} 2n 2n {period/2-2n} {period})
xclocksource clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xclock clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2

* the comparator bits change 5 ns after a rising edge, as the sr latches do: all low for four
* clocks, then each bit alone for two clocks, then all high for two
.param a0={edge + 4*period + 5n} a1={edge + 6*period + 5n} a2={edge + 8*period + 5n}
.param a3={edge + 10*period + 5n} a4={edge + 12*period + 5n} a5={edge + 14*period + 5n}
.param a6={edge + 16*period + 5n} a7={edge + 18*period + 5n}
vbit0 bit0 0 pwl(0 0 {a0} 0 {a0+2n} {vdd} {a1} {vdd} {a1+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit1 bit1 0 pwl(0 0 {a1} 0 {a1+2n} {vdd} {a2} {vdd} {a2+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit2 bit2 0 pwl(0 0 {a2} 0 {a2+2n} {vdd} {a3} {vdd} {a3+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit3 bit3 0 pwl(0 0 {a3} 0 {a3+2n} {vdd} {a4} {vdd} {a4+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit4 bit4 0 pwl(0 0 {a4} 0 {a4+2n} {vdd} {a5} {vdd} {a5+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit5 bit5 0 pwl(0 0 {a5} 0 {a5+2n} {vdd} {a6} {vdd} {a6+2n} 0 {a7} 0 {a7+2n} {vdd})
vbit6 bit6 0 pwl(0 0 {a6} 0 {a6+2n} {vdd} {a7} {vdd})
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

* trapezoidal integration rings on the clock edges at coarse steps
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clki) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n) i(vsdac1) i(vsdac2) i(vsdrivers) v(x1p) v(x1n) v(x2p) v(x2n)
* stop 0.4 of a period after the twenty-first rising edge
tran 5n 163.3u 0 20n
* currents into each node pair, (iP - iN) / 2
let dac1 = (i(vdac1p) - i(vdac1n)) / 2
let dac2 = (i(vdac2p) - i(vdac2n)) / 2
let node1 = (v(x1p) + v(x1n)) / 2
let node2 = (v(x2p) + v(x2n)) / 2
wrdata dac_pulse.txt v(clki) dac1 dac2 i(vsdac1) i(vsdac2) i(vsdrivers) node1 node2
.endc
.end
