.subckt comparator INP INN REFP REFN CLK Q QB VBN VDD VSS

* difference-difference preamplifier
XTA TA VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.5 uA tail, same unit as the vbn diode
XTB TB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 0.5 uA tail
XA1 ON INP TA VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2.5 times the area of a 0.5/16 device for the offset; its gate-source voltage is 56 mv lower at tt, and without mismatch the outer comparators read within 2.5 mv of the ladder at ss
XA2 OP INN TA VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt leaves tail headroom at ss and 0.9 v
XB1 OP REFP TB VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to the input pair
XB2 ON REFN TB VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to the input pair
XLP OP OP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode load, lvt keeps the pair saturated at 1.62 v; l=16 halves its gm and its threshold spread, a quarter of the offset at the input
XLN ON ON VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode load
XXP OP ON VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.75 as=0.22 ad=0.22 ps=2.08 pd=2.08 $ cross-coupled at 0.75 of the diode for gain; the comparator still reads up to 2 mv of hysteresis at ss
XXN ON OP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.75 as=0.22 ad=0.22 ps=2.08 pd=2.08 $ cross-coupled
XCP OP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: the latch's kickback flipped 2 mV decisions with the bare node
XCN ON VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against kickback

* strongarm latch
XST TS CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clocked tail
XS1 D1 OP TS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input pair, small to limit kickback; lvt, since its gates sit near 0.64 v at ss, where a standard pair took 10 to 44 ns to regenerate
XS2 D2 ON TS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input pair
XS3 SN SP D1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
XS4 SP SN D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
XS5 SN SP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
XS6 SP SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
XR1 SN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ precharge
XR2 SP CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ precharge
XR3 D1 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ precharge
XR4 D2 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ precharge

* sr latch, holds while both latch outputs are precharged high
XQN1 QX SN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand2, drives about four gates; lvt against the weak pmos puts the threshold near 0.6 v, below the latch's balance point near 0.78 v at ss. Keep it at the bottom of the stack: its channel then sits at ground through every precharge in either state, where on top its load on sn followed the state and gave 3.4 mv of hysteresis at ff
XQN2 Q QB QX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ feedback input, on top, minimum length for speed
XQP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so a latch left between the rails does not set
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ feedback pull-up, full strength to hold the state
XBN1 BX SP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand2, as the q side
XBN2 QB Q BX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xqn2
XBP1 QB SP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xqp2
.ends
