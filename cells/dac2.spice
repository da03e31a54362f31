.subckt dac2 OUTP OUTN DUMP P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CK CKB IBIAS VDD VSS

* the second integrator's dac: its unit errors reach the input first-order shaped by the
* first integrator, a fifth of their size in band rms, so its units are short stacks

* sink reference: ten unit legs as ten fingers, so a unit carries ibias/10
XREF IBIAS IBIAS VSS dac2_reference

* source reference, fed by one unit sink
XPCOPY VBP IBIAS VSS dac2_sink
XPREF VBP VBP VCP VDD dac2_source

* source cascode bias: the resistor drop sets the stack's vsd, the diode replicates the cascode
XRA VDD Y VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ 0.31 v drop at tt, tracks the bias resistor
XMB VCP VCP Y VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ replica of the source cascode
XMG VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.56 as=0.162 ad=0.162 ps=1.7 pd=1.7 $ a few unit currents, accuracy not needed

* unit cells; no dummies, the array is not matched to the 0.15 % of dac1
XU0 OUTP OUTN DUMP P0 PB0 N0 NB0 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU1 OUTP OUTN DUMP P1 PB1 N1 NB1 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU2 OUTP OUTN DUMP P2 PB2 N2 NB2 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU3 OUTP OUTN DUMP P3 PB3 N3 NB3 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU4 OUTP OUTN DUMP P4 PB4 N4 NB4 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU5 OUTP OUTN DUMP P5 PB5 N5 NB5 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
XU6 OUTP OUTN DUMP P6 PB6 N6 NB6 CK CKB IBIAS VBP VCP VDD VSS dac2_unit
.ends dac2

.subckt dac2_unit OUTP OUTN DUMP P PB N NB CK CKB VBN VBP VCP VDD VSS
XSOURCE CP VBP VCP VDD dac2_source
XSINK CN VBN VSS dac2_sink
XWP OUTP PB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, minimum size for least charge injection
XWN OUTN NB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, as xwp
XWD DUMP CKB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ dump, as xwp
XVN OUTN P CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, minimum size for least charge injection
XVP OUTP N CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, as xvn
XVD DUMP CK CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ dump, as xvn
.ends dac2_unit

* the same w/l as the dac1 source in a sixth of its area
.subckt dac2_source D VBP VCP VDD
XS1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=1.6 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ w/l 1/25 over the pair keeps the vsd knee under 0.3 v
XS2 SC VBP S1 VDD sky130_fd_pr__pfet_01v8 L=20 W=1.6 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ second half of the stack
XC D VCP SC VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, about 0.1 v vdsat
.ends dac2_source

* the same w/l as the dac1 sink in a seventh of its area
.subckt dac2_sink D VBN VSS
XS1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.56 as=0.162 ad=0.162 ps=1.7 pd=1.7 $ w/l 1/107 over the three keeps the vds knee near 0.3 v
XS2 S2 VBN S1 VSS sky130_fd_pr__nfet_01v8 L=20 W=0.56 as=0.162 ad=0.162 ps=1.7 pd=1.7 $ second of the stack
XS3 SC VBN S2 VSS sky130_fd_pr__nfet_01v8 L=20 W=0.56 as=0.162 ad=0.162 ps=1.7 pd=1.7 $ third of the stack
XC D VBN SC VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low threshold leaves the stack its headroom
.ends dac2_sink

* ten unit sinks as ten fingers of the unit width
.subckt dac2_reference D VBN VSS
XS1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=5.6 nf=10 as=1.62 ad=1.62 ps=17 pd=17 $ ten unit sinks of 0.56/20
XS2 S2 VBN S1 VSS sky130_fd_pr__nfet_01v8 L=20 W=5.6 nf=10 as=1.62 ad=1.62 ps=17 pd=17 $ ten unit sinks
XS3 SC VBN S2 VSS sky130_fd_pr__nfet_01v8 L=20 W=5.6 nf=10 as=1.62 ad=1.62 ps=17 pd=17 $ ten unit sinks
XC D VBN SC VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=10 as=5.8 ad=5.8 ps=45.8 pd=45.8 $ ten unit cascodes of 2/2
.ends dac2_reference
