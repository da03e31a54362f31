.subckt trimdac OUTP OUTN T0 T1 T2 T3 T4 T5 T6 IBIAS VDD VSS

* cell reference: the 0.24 ua bias into 36 cells, so that a cell is two steps of 3.3 na; the diode
* above them sets the cascode gates, so that every cell sees the reference's drain voltage
XCASC IBIAS IBIAS REF VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=36 nf=2 as=5.22 ad=5.22 ps=38.32 pd=38.32 $ 36 cascode units of 1/2, the density of the element cascodes
XREF0 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ the elements' cell, so that corner shifts track; 96 um2 for about 1 % a cell
XREF1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF3 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF4 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF5 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF6 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF7 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF8 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF9 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF10 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF11 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF12 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF13 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF14 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF15 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF16 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF17 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF18 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF19 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF20 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF21 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF22 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF23 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF24 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF25 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF26 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF27 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF28 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF29 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF30 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF31 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF32 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF33 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF34 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XREF35 REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* element 0 is two cells in series; every other cell has its own instance, so its own mismatch draw
XE0A C0 REF E0 VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ reads about 9 % above half a cell at tt
XE0B E0 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE1_0 C1 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one cell, 2 steps
XE2_0 C2 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2 cells, 4 steps
XE2_1 C2 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE3_0 C3 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 4 cells, 8 steps
XE3_1 C3 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE3_2 C3 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE3_3 C3 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_0 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 cells, 16 steps
XE4_1 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_2 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_3 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_4 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_5 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_6 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE4_7 C4 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_0 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 16 cells, 32 steps
XE5_1 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_2 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_3 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_4 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_5 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_6 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_7 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_8 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_9 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_10 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_11 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_12 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_13 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_14 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE5_15 C5 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_0 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 cells, 64 steps
XE6_1 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_2 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_3 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_4 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_5 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_6 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_7 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_8 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_9 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_10 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_11 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_12 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_13 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_14 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_15 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_16 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_17 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_18 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_19 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_20 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_21 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_22 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_23 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_24 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_25 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_26 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_27 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_28 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_29 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_30 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XE6_31 C6 REF VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* element cascodes at the diode's density, so that the cells' drains sit at the reference's
XC0 K0 IBIAS C0 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ one step
XC1 K1 IBIAS C1 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC2 K2 IBIAS C2 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC3 K3 IBIAS C3 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XC4 K4 IBIAS C4 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XC5 K5 IBIAS C5 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XC6 K6 IBIAS C6 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=32 as=9.28 ad=9.28 ps=64.58 pd=64.58

* steering: a high bit sinks from outn, a low bit from outp, so that flipping an element moves
* the difference of the outputs by twice its current, as a source-and-sink pair of half the current did
XIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement
XIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XKP0 OUTN T0 K0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against 3 na
XKN0 OUTP TB0 K0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP1 OUTN T1 K1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN1 OUTP TB1 K1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP2 OUTN T2 K2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN2 OUTP TB2 K2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP3 OUTN T3 K3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN3 OUTP TB3 K3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP4 OUTN T4 K4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN4 OUTP TB4 K4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP5 OUTN T5 K5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN5 OUTP TB5 K5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIN6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XIP6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XKP6 OUTN T6 K6 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN6 OUTP TB6 K6 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
