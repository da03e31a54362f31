.subckt dac OUTP OUTN DUMP P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CK CKB IBIAS VDD VSS

* sink reference: ten unit legs in one stack of ten fingers, so a unit carries ibias/10
XREF IBIAS IBIAS VSS dac_reference

* source reference, ten legs fed by ten sink legs: one leg alone charged the source gates in 260 us
XPCOPY VBP IBIAS VSS dac_reference
XPREF VBP VBP VCP VDD dac_source_reference

* source cascode bias: the resistor drop sets the stack's vsd, the diode replicates the cascode
XRA VDD Y VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ 0.32 v drop at tt, tracks the bias resistor
XMB VCP VCP Y VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ replica of the source cascode
XMG VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.75 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ about four unit currents, accuracy not needed

* unit cells
XU0 OUTP OUTN DUMP P0 PB0 N0 NB0 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU1 OUTP OUTN DUMP P1 PB1 N1 NB1 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU2 OUTP OUTN DUMP P2 PB2 N2 NB2 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU3 OUTP OUTN DUMP P3 PB3 N3 NB3 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU4 OUTP OUTN DUMP P4 PB4 N4 NB4 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU5 OUTP OUTN DUMP P5 PB5 N5 NB5 CK CKB IBIAS VBP VCP VDD VSS dac_unit
XU6 OUTP OUTN DUMP P6 PB6 N6 NB6 CK CKB IBIAS VBP VCP VDD VSS dac_unit

* dummies, always steered to the dump node
XDUMMY1 OUTP OUTN DUMP VSS VDD VSS VDD VDD VSS IBIAS VBP VCP VDD VSS dac_unit
XDUMMY2 OUTP OUTN DUMP VSS VDD VSS VDD VDD VSS IBIAS VBP VCP VDD VSS dac_unit
.ends dac

.subckt dac_unit OUTP OUTN DUMP P PB N NB CK CKB VBN VBP VCP VDD VSS
XSOURCE CP VBP VCP VDD dac_source
XSINK CN VBN VSS dac_sink
XWP OUTP PB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, minimum size for least charge injection
XWN OUTN NB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XWD DUMP CKB CP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XVN OUTN P CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering, minimum size for least charge injection
XVP OUTP N CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XVD DUMP CK CN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends dac_unit

* long stack in strong inversion: 256 um2 for about 0.25 % sigma, knee near 0.3 v; four
* segments so that the drawn unit splits into two mirrored halves, as the kit's statistical
* models stop at l = 20
.subckt dac_source D VBP VCP VDD
XS1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ w/l 1/25 over the stack keeps vsd knee under 0.3 v
XS2 S2 VBP S1 VDD sky130_fd_pr__pfet_01v8 L=20 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98
XS3 S3 VBP S2 VDD sky130_fd_pr__pfet_01v8 L=20 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98
XS4 SC VBP S3 VDD sky130_fd_pr__pfet_01v8 L=20 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98
XC D VCP SC VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, about 0.1 v vdsat
.ends dac_source

* long stack in strong inversion: 240 um2 for about 0.2 % sigma; the cascode shares the gate
.subckt dac_sink D VBN VSS
XS1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ w/l 1/107 keeps vds knee near 0.3 v
XS2 S2 VBN S1 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS3 S3 VBN S2 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS4 S4 VBN S3 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS5 S5 VBN S4 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS6 S6 VBN S5 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS7 S7 VBN S6 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XS8 SC VBN S7 VSS sky130_fd_pr__nfet_01v8 L=20 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XC D VBN SC VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low threshold leaves the stack 0.37 v
.ends dac_sink

* the ten reference legs drawn as fingers: the per-finger width keeps the units' narrow-width
* behaviour and the total area keeps their averaged mismatch, for a tenth of the devices
.subckt dac_reference D VBN VSS
XS1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks of 1.5/20
XS2 S2 VBN S1 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS3 S3 VBN S2 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS4 S4 VBN S3 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS5 S5 VBN S4 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS6 S6 VBN S5 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS7 S7 VBN S6 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XS8 SC VBN S7 VSS sky130_fd_pr__nfet_01v8 L=20 W=15 nf=10 as=4.35 ad=4.35 ps=35.8 pd=35.8 $ ten unit sinks
XC D VBN SC VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=10 as=5.8 ad=5.8 ps=45.8 pd=45.8 $ ten unit cascodes of 2/2
.ends dac_reference

* ten source legs drawn as fingers, as the sink reference
.subckt dac_source_reference D VBP VCP VDD
XS1 S1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=32 nf=10 as=9.28 ad=9.28 ps=69.8 pd=69.8 $ ten unit sources of 3.2/20
XS2 S2 VBP S1 VDD sky130_fd_pr__pfet_01v8 L=20 W=32 nf=10 as=9.28 ad=9.28 ps=69.8 pd=69.8 $ ten unit sources
XS3 S3 VBP S2 VDD sky130_fd_pr__pfet_01v8 L=20 W=32 nf=10 as=9.28 ad=9.28 ps=69.8 pd=69.8 $ ten unit sources
XS4 SC VBP S3 VDD sky130_fd_pr__pfet_01v8 L=20 W=32 nf=10 as=9.28 ad=9.28 ps=69.8 pd=69.8 $ ten unit sources
XC D VCP SC VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=10 as=11.6 ad=11.6 ps=85.8 pd=85.8 $ ten unit cascodes of 4/2
.ends dac_source_reference
