.subckt trimdac OUTP OUTN T0 T1 T2 T3 T4 T5 T6 IBIAS VDD VSS

* references, 1 uA into 633 units so a unit carries 1.58 na
XNR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=633 $ 633 units of 1 um, deep weak inversion
XNC PR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=633 $ 1 uA copy for the source reference
XPR PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=633 $ 633 units, same density as the sinks

* binary elements from one unit device, each a source and a matched sink steered together;
* the kit's multiplier keeps the ratios exact, where scaled widths gave 4 lsb of dnl at the major carry
XS0 S0 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 units, 1.58 na
XK0 K0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 units
XS1 S1 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 $ 2 units
XK1 K1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 $ 2 units
XS2 S2 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 $ 4 units
XK2 K2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 $ 4 units
XS3 S3 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 $ 8 units
XK3 K3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 $ 8 units
XS4 S4 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 $ 16 units
XK4 K4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 $ 16 units
XS5 S5 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 $ 32 units
XK5 K5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 $ 32 units
XS6 S6 PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 $ 64 units, 101 na
XK6 K6 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 $ 64 units

* steering: a high bit sources into outp and sinks from outn
XIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement
XIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP0 OUTP TB0 S0 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against 1.58 na
XSN0 OUTN T0 S0 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP0 OUTN T0 K0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN0 OUTP TB0 K0 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP1 OUTP TB1 S1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN1 OUTN T1 S1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP1 OUTN T1 K1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN1 OUTP TB1 K1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP2 OUTP TB2 S2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN2 OUTN T2 S2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP2 OUTN T2 K2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN2 OUTP TB2 K2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP3 OUTP TB3 S3 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN3 OUTN T3 S3 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP3 OUTN T3 K3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN3 OUTP TB3 K3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP4 OUTP TB4 S4 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN4 OUTN T4 S4 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP4 OUTN T4 K4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN4 OUTP TB4 K4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP5 OUTP TB5 S5 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN5 OUTN T5 S5 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP5 OUTN T5 K5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN5 OUTP TB5 K5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XIN6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ local complement, minimum size
XIP6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos for mobility
XSP6 OUTP TB6 S6 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XSN6 OUTN T6 S6 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKP6 OUTN T6 K6 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
XKN6 OUTP TB6 K6 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long switch, low leakage against the element current
.ends
