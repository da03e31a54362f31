.subckt gm3 INP INN OUTP OUTN IBIAS VDD VSS

* bias mirror, 1 uA in
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference diode, 1 uA unit
XTP SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA tail
XTN SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA tail

* degenerated pair into pmos diodes
XM1 DA INP SP VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ weak inversion, 2/gm under a tenth of r
XM2 DB INN SN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ weak inversion
XR SP SN VSS sky130_fd_pr__res_high_po w=0.5 l=1670 $ about 1 mohm, with the 1:80 mirrors gm3 = 23.5 ns
XDA DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ mirror reference, 1 uA
XDB DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ mirror reference, 1 uA

* copies into nmos diodes for the sinks
XCA NA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 1:1 copy of side a
XCB NB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 1:1 copy of side b
XNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink reference
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink reference

* balanced 1:80 outputs, so the cell puts no common-mode current on node 1
XOPA OUTP DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8.4 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 1:80 by w/l, 12.5 na
XONB OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 L=16.8 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 1:80 by w/l
XONA OUTN NA VSS VSS sky130_fd_pr__nfet_01v8 L=16.8 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 1:80 by w/l
XOPB OUTN DB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8.4 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 1:80 by w/l
.ends
