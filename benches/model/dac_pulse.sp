Feedback DAC pulses for the model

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

* the other bias outputs into their blocks' reference diodes
xlgm1 igm1 igm1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrim itrim itrim 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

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

* both dacs wired to their nodes as in the top level, the nodes held at the common mode
ehold hold 0 tap4 0 1
vdac1p x1p hold 0
vdac1n x1n hold 0
xdac1 x1n x1p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac1 sdac1 0 dac
vdac2p x2p hold 0
vdac2n x2n hold 0
xdac2 x2n x2p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac2 sdac2 0 dac2

* trapezoidal integration rings on the clock edges at coarse steps
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clki) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n) i(vsdac1) i(vsdac2) i(vsdrivers)
* stop 0.4 of a period after the twenty-first rising edge
tran 5n 163.3u 0 20n
* currents into each node pair, (iP - iN) / 2
let dac1 = (i(vdac1p) - i(vdac1n)) / 2
let dac2 = (i(vdac2p) - i(vdac2n)) / 2
wrdata dac_pulse.txt v(clki) dac1 dac2 i(vsdac1) i(vsdac2) i(vsdrivers)
.endc
.end
