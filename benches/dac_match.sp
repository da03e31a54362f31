feedback dac unit current
.include clock.spice

.param period=7.8125u

* trapezoidal integration rings on the clock edges at coarse steps
.option method=gear

* supplies and references
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}

* bias with the other blocks' diode loads, and the ladder tap as dump node
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xlgm1 igm1 igm1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrim itrim itrim 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* clock through a kit buffer; low first, high from half a period
xsource clocksource 0 bench_clock start={period/2} level={vdd}
xclock clocksource 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* code: unit 0 alone, then none, then all but unit 0; changes fall in the middle of clk high
vcode0 code0 0 pwl(0 {vdd} {1.75*period} {vdd} {1.75*period+2n} 0)
vcoderest coderest 0 pwl(0 0 {3.75*period} 0 {3.75*period+2n} {vdd})
xt0 code0 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_1
xtb0 code0 0 0 vbench vbench tb0 sky130_fd_sc_hd__inv_1
xt1 coderest 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_1
xtb1 coderest 0 0 vbench vbench tb1 sky130_fd_sc_hd__inv_1
xt2 coderest 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_1
xtb2 coderest 0 0 vbench vbench tb2 sky130_fd_sc_hd__inv_1
xt3 coderest 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_1
xtb3 coderest 0 0 vbench vbench tb3 sky130_fd_sc_hd__inv_1
xt4 coderest 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_1
xtb4 coderest 0 0 vbench vbench tb4 sky130_fd_sc_hd__inv_1
xt5 coderest 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_1
xtb5 coderest 0 0 vbench vbench tb5 sky130_fd_sc_hd__inv_1
xt6 coderest 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_1
xtb6 coderest 0 0 vbench vbench tb6 sky130_fd_sc_hd__inv_1

* drivers, dac1 under test, dac2 as the drivers' second load
xdrivers t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 clk
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb vdd 0 drivers
xdac1 outp outn tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac1 vdd 0 dac
xdac2 outp2 outn2 tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac2 vdd 0 dac2

* outputs held at the common mode; the zero-volt sources read the currents
vmeasp outp hold 0
vmeasn outn hold 0
vhold hold 0 {vcm}
vhold2 outp2 0 {vcm}
vhold2n outn2 0 {vcm}

.control
set num_threads=1
save i(vmeasp) i(vmeasn) v(clk)
* a 200 ns largest step reads the unit within 1e-7 and source_pct within 0.001 % of a 20 ns run
tran 5n 44.92u 0 200n

* each window is the settled part of a low half, away from the switching edges;
* the record is put on a 5 ns grid and averaged by index, so no measure prints its own line
linearize i(vmeasp) i(vmeasn)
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

* with every unit low each source feeds outn and each sink draws from outp, so the sum of the two
* output currents is seven sources less seven sinks and their difference fourteen half-sums
let total = i(vmeasp) + i(vmeasn)
let split = i(vmeasn) - i(vmeasp)
let sum_b = mean(total[floor(3.05*tclk/grid),floor(3.45*tclk/grid)])
let split_b = mean(split[floor(3.05*tclk/grid),floor(3.45*tclk/grid)])
if split_b > 0
  let source_pct = 200*sum_b/split_b
  print source_pct
end
.endc

.end
