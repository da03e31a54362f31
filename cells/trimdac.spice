.subckt trimdac OUTP OUTN T0 T1 T2 T3 T4 T5 T6 IBIAS VDD VSS

* complements of the code bits
XIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static, minimum size
XIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIP6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIN6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sink reference: sixteen legs of one segment each take ibias
XREF1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ a unit stack is ten segments, so a unit carries ibias/158
XREF2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF10 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF11 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF12 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF13 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF14 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREF16 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* source reference, four legs fed by four sink legs
XCOPY1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 62.5 nA a leg
XCOPY2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCOPY3 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCOPY4 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ same leg as the source stacks
XPREF2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* element 0: four unit stacks in series, a quarter of a unit
XPS0_1 PM0_1 VBP VDD VDD trim_pstack
XPS0_2 PM0_2 VBP PM0_1 VDD trim_pstack
XPS0_3 PM0_3 VBP PM0_2 VDD trim_pstack
XPS0_4 SP0 VBP PM0_3 VDD trim_pstack
XNS0_1 NM0_1 IBIAS VSS VSS trim_nstack
XNS0_2 NM0_2 IBIAS NM0_1 VSS trim_nstack
XNS0_3 NM0_3 IBIAS NM0_2 VSS trim_nstack
XNS0_4 SN0 IBIAS NM0_3 VSS trim_nstack
XSTEER0 OUTP OUTN SP0 SN0 T0 TB0 VDD VSS trim_steer

* element 1: two unit stacks in series
XPS1_1 PM1_1 VBP VDD VDD trim_pstack
XPS1_2 SP1 VBP PM1_1 VDD trim_pstack
XNS1_1 NM1_1 IBIAS VSS VSS trim_nstack
XNS1_2 SN1 IBIAS NM1_1 VSS trim_nstack
XSTEER1 OUTP OUTN SP1 SN1 T1 TB1 VDD VSS trim_steer

* elements 2 to 6: 1, 2, 4, 8 and 16 unit stacks in parallel
XPS2_1 SP2 VBP VDD VDD trim_pstack
XNS2_1 SN2 IBIAS VSS VSS trim_nstack
XSTEER2 OUTP OUTN SP2 SN2 T2 TB2 VDD VSS trim_steer

XPS3_1 SP3 VBP VDD VDD trim_pstack
XPS3_2 SP3 VBP VDD VDD trim_pstack
XNS3_1 SN3 IBIAS VSS VSS trim_nstack
XNS3_2 SN3 IBIAS VSS VSS trim_nstack
XSTEER3 OUTP OUTN SP3 SN3 T3 TB3 VDD VSS trim_steer

XPS4_1 SP4 VBP VDD VDD trim_pstack
XPS4_2 SP4 VBP VDD VDD trim_pstack
XPS4_3 SP4 VBP VDD VDD trim_pstack
XPS4_4 SP4 VBP VDD VDD trim_pstack
XNS4_1 SN4 IBIAS VSS VSS trim_nstack
XNS4_2 SN4 IBIAS VSS VSS trim_nstack
XNS4_3 SN4 IBIAS VSS VSS trim_nstack
XNS4_4 SN4 IBIAS VSS VSS trim_nstack
XSTEER4 OUTP OUTN SP4 SN4 T4 TB4 VDD VSS trim_steer

XPS5_1 SP5 VBP VDD VDD trim_pstack
XPS5_2 SP5 VBP VDD VDD trim_pstack
XPS5_3 SP5 VBP VDD VDD trim_pstack
XPS5_4 SP5 VBP VDD VDD trim_pstack
XPS5_5 SP5 VBP VDD VDD trim_pstack
XPS5_6 SP5 VBP VDD VDD trim_pstack
XPS5_7 SP5 VBP VDD VDD trim_pstack
XPS5_8 SP5 VBP VDD VDD trim_pstack
XNS5_1 SN5 IBIAS VSS VSS trim_nstack
XNS5_2 SN5 IBIAS VSS VSS trim_nstack
XNS5_3 SN5 IBIAS VSS VSS trim_nstack
XNS5_4 SN5 IBIAS VSS VSS trim_nstack
XNS5_5 SN5 IBIAS VSS VSS trim_nstack
XNS5_6 SN5 IBIAS VSS VSS trim_nstack
XNS5_7 SN5 IBIAS VSS VSS trim_nstack
XNS5_8 SN5 IBIAS VSS VSS trim_nstack
XSTEER5 OUTP OUTN SP5 SN5 T5 TB5 VDD VSS trim_steer

XPS6_1 SP6 VBP VDD VDD trim_pstack
XPS6_2 SP6 VBP VDD VDD trim_pstack
XPS6_3 SP6 VBP VDD VDD trim_pstack
XPS6_4 SP6 VBP VDD VDD trim_pstack
XPS6_5 SP6 VBP VDD VDD trim_pstack
XPS6_6 SP6 VBP VDD VDD trim_pstack
XPS6_7 SP6 VBP VDD VDD trim_pstack
XPS6_8 SP6 VBP VDD VDD trim_pstack
XPS6_9 SP6 VBP VDD VDD trim_pstack
XPS6_10 SP6 VBP VDD VDD trim_pstack
XPS6_11 SP6 VBP VDD VDD trim_pstack
XPS6_12 SP6 VBP VDD VDD trim_pstack
XPS6_13 SP6 VBP VDD VDD trim_pstack
XPS6_14 SP6 VBP VDD VDD trim_pstack
XPS6_15 SP6 VBP VDD VDD trim_pstack
XPS6_16 SP6 VBP VDD VDD trim_pstack
XNS6_1 SN6 IBIAS VSS VSS trim_nstack
XNS6_2 SN6 IBIAS VSS VSS trim_nstack
XNS6_3 SN6 IBIAS VSS VSS trim_nstack
XNS6_4 SN6 IBIAS VSS VSS trim_nstack
XNS6_5 SN6 IBIAS VSS VSS trim_nstack
XNS6_6 SN6 IBIAS VSS VSS trim_nstack
XNS6_7 SN6 IBIAS VSS VSS trim_nstack
XNS6_8 SN6 IBIAS VSS VSS trim_nstack
XNS6_9 SN6 IBIAS VSS VSS trim_nstack
XNS6_10 SN6 IBIAS VSS VSS trim_nstack
XNS6_11 SN6 IBIAS VSS VSS trim_nstack
XNS6_12 SN6 IBIAS VSS VSS trim_nstack
XNS6_13 SN6 IBIAS VSS VSS trim_nstack
XNS6_14 SN6 IBIAS VSS VSS trim_nstack
XNS6_15 SN6 IBIAS VSS VSS trim_nstack
XNS6_16 SN6 IBIAS VSS VSS trim_nstack
XSTEER6 OUTP OUTN SP6 SN6 T6 TB6 VDD VSS trim_steer
.ends trimdac

* t high: source to outp, sink from outn
.subckt trim_steer OUTP OUTN SP SN T TB VDD VSS
XPP OUTP TB SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ carries at most 101 na, small for low leakage
XPN OUTN T SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNN OUTN T SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ carries at most 101 na, small for low leakage
XNP OUTP TB SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends trim_steer

* ten narrow segments: 6.32 nA in moderate inversion, about 0.6 % sigma a stack
.subckt trim_pstack D G S B
XS1 M1 G S B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long and narrow for matching at nA; 19.775 sets the 1/158 ratio
XS2 M2 G M1 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS3 M3 G M2 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS4 M4 G M3 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS5 M5 G M4 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS6 M6 G M5 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS7 M7 G M6 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS8 M8 G M7 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS9 M9 G M8 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS10 D G M9 B sky130_fd_pr__pfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends trim_pstack

* ten narrow segments: 6.32 nA in moderate inversion, about 0.6 % sigma a stack
.subckt trim_nstack D G S B
XS1 M1 G S B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long and narrow for matching at nA; 19.775 sets the 1/158 ratio
XS2 M2 G M1 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS3 M3 G M2 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS4 M4 G M3 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS5 M5 G M4 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS6 M6 G M5 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS7 M7 G M6 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS8 M8 G M7 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS9 M9 G M8 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XS10 D G M9 B sky130_fd_pr__nfet_01v8 L=19.775 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends trim_nstack
