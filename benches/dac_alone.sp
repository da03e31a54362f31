feedback dac alone: unit current of the drawn array
.include clock.spice

.param period=7.8125u

* trapezoidal integration rings on the clock edges at coarse steps
.option method=gear

* supply, and the dac1 share of the bias as a bench source
vdd vdd 0 {vdd}
ibias vdd ibias 862.5n

* clock through a kit buffer; low first, high from half a period
xsource clocksource 0 bench_clock start={period/2} level={vdd}
xclock clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* code: unit 0 alone, then none, then all but unit 0; changes fall in the middle of clk high
vcode0 code0 0 pwl(0 {vdd} {1.75*period} {vdd} {1.75*period+2n} 0)
vcoderest coderest 0 pwl(0 0 {3.75*period} 0 {3.75*period+2n} {vdd})

* the drivers cell's gating in kit gates: p = nor(tb, clk), n = nor(t, clk), and their inverses
xck clk 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2
xckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
xt0 code0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xtb0 code0 0 0 vdd vdd tb0 sky130_fd_sc_hd__inv_1
xp0 tb0 clk 0 0 vdd vdd p0 sky130_fd_sc_hd__nor2_1
xpb0 p0 0 0 vdd vdd pb0 sky130_fd_sc_hd__inv_1
xn0 t0 clk 0 0 vdd vdd n0 sky130_fd_sc_hd__nor2_1
xnb0 n0 0 0 vdd vdd nb0 sky130_fd_sc_hd__inv_1
xt1 coderest 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xtb1 coderest 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_1
xp1 tb1 clk 0 0 vdd vdd p1 sky130_fd_sc_hd__nor2_1
xpb1 p1 0 0 vdd vdd pb1 sky130_fd_sc_hd__inv_1
xn1 t1 clk 0 0 vdd vdd n1 sky130_fd_sc_hd__nor2_1
xnb1 n1 0 0 vdd vdd nb1 sky130_fd_sc_hd__inv_1
xt2 coderest 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xtb2 coderest 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_1
xp2 tb2 clk 0 0 vdd vdd p2 sky130_fd_sc_hd__nor2_1
xpb2 p2 0 0 vdd vdd pb2 sky130_fd_sc_hd__inv_1
xn2 t2 clk 0 0 vdd vdd n2 sky130_fd_sc_hd__nor2_1
xnb2 n2 0 0 vdd vdd nb2 sky130_fd_sc_hd__inv_1
xt3 coderest 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xtb3 coderest 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_1
xp3 tb3 clk 0 0 vdd vdd p3 sky130_fd_sc_hd__nor2_1
xpb3 p3 0 0 vdd vdd pb3 sky130_fd_sc_hd__inv_1
xn3 t3 clk 0 0 vdd vdd n3 sky130_fd_sc_hd__nor2_1
xnb3 n3 0 0 vdd vdd nb3 sky130_fd_sc_hd__inv_1
xt4 coderest 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xtb4 coderest 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_1
xp4 tb4 clk 0 0 vdd vdd p4 sky130_fd_sc_hd__nor2_1
xpb4 p4 0 0 vdd vdd pb4 sky130_fd_sc_hd__inv_1
xn4 t4 clk 0 0 vdd vdd n4 sky130_fd_sc_hd__nor2_1
xnb4 n4 0 0 vdd vdd nb4 sky130_fd_sc_hd__inv_1
xt5 coderest 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xtb5 coderest 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_1
xp5 tb5 clk 0 0 vdd vdd p5 sky130_fd_sc_hd__nor2_1
xpb5 p5 0 0 vdd vdd pb5 sky130_fd_sc_hd__inv_1
xn5 t5 clk 0 0 vdd vdd n5 sky130_fd_sc_hd__nor2_1
xnb5 n5 0 0 vdd vdd nb5 sky130_fd_sc_hd__inv_1
xt6 coderest 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_1
xtb6 coderest 0 0 vdd vdd tb6 sky130_fd_sc_hd__inv_1
xp6 tb6 clk 0 0 vdd vdd p6 sky130_fd_sc_hd__nor2_1
xpb6 p6 0 0 vdd vdd pb6 sky130_fd_sc_hd__inv_1
xn6 t6 clk 0 0 vdd vdd n6 sky130_fd_sc_hd__nor2_1
xnb6 n6 0 0 vdd vdd nb6 sky130_fd_sc_hd__inv_1

* the dac, its outputs held at the common mode and its dump node at the ladder's middle tap
xdac outp outn dump p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb ibias vdd 0 dac
vmeasp outp hold 0
vmeasn outn hold 0
vhold hold 0 {vcm}
vdump dump 0 {(refp+refn)/2}

.control
set num_threads=1
save i(vmeasp) v(clk)
* a 200 ns largest step reads the unit within 1e-7 of a 20 ns run
tran 5n 44.92u 0 200n

* each window is the settled part of a low half, away from the switching edges;
* the record is put on a 5 ns grid and averaged by index, so no measure prints its own line
linearize i(vmeasp)
let grid = 5e-9
let tclk = 7.8125e-6
let current = i(vmeasp)
let ia = mean(current[floor(1.05*tclk/grid),floor(1.45*tclk/grid)])
let ib = mean(current[floor(3.05*tclk/grid),floor(3.45*tclk/grid)])
let ic = mean(current[floor(5.05*tclk/grid),floor(5.45*tclk/grid)])

* unit 0 flips between a and b; the other six flip between b and c.
* unit 0 is read against their mean so that the bias current's own error drops out
let unit0 = (ia-ib)/2
let others = (ic-ib)/12
if unit0 > 0 & others > 0
  let i_unit = 86.25*unit0/others
  print i_unit
end
.endc

.end
