.subckt gm1 INP INN OUTP OUTN SENSEP SENSEN VCMREF IBIAS VDD VSS

* bias mirror, 1 uA in
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference diode, 1 uA unit
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=120 nf=30 as=34.8 ad=34.8 ps=241 pd=241 $ 30 uA tail, 30 units of the reference's 4 um finger
XMA1 TA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 2 uA cmfb tail, split for degeneration; 4 um fingers as the main tail
XMA2 TA2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 2 uA
XMB1 TB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 2 uA
XMB2 TB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 2 uA
XMK VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA for the pmos cascode bias
XMP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA for the nmos cascode bias
XMQ RS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 2 uA, of which the cascode replica returns 1 uA

* nmos cascode bias: the pair's drain is held 0.1 v above a replica of its source, so the cascode keeps its
* headroom over node 1's swing at every corner; a fixed drain left the cascode in triode at ss and bent
* gm1's output current with node 1 (design notes)
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XPN VCASN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XNR VCASN VCASN NB VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6.7 as=1.94 ad=1.94 ps=14 pd=14 $ cascode density at 1 uA
XRS NB RS VSS sky130_fd_pr__res_high_po w=0.5 l=150 $ 0.1 v at 1 uA, the pair's drain-source voltage; tracks the bias resistor
XNQ VDD VCMREF RS RS sky130_fd_pr__nfet_01v8_lvt L=2 W=33.4 nf=2 as=9.69 ad=9.69 ps=70.2 pd=70.2 $ pair density at 1 uA, gate at the input's common mode, body on its source as the pair's
XJQ RS VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=336 perim=76 $ its own p-well, 24 x 14 um around the device and its tap ring

* degenerated input pair
XM1 DN INP SP SP sky130_fd_pr__nfet_01v8_lvt L=2 W=500 nf=20 as=145 ad=145 ps=1001 pd=1001 $ w/l 250; body on its source in its own p-well, so gm1 is 1/(r + 2/gm) with no body-effect factor on r
XM2 DP INN SN SN sky130_fd_pr__nfet_01v8_lvt L=2 W=500 nf=20 as=145 ad=145 ps=1001 pd=1001 $ w/l 250, body on its source
XJP SP VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1340 perim=151 $ p-well to deep n-well, 47.5 x 28.2 um: the 45.9 x 25 um half with gate contacts and tap ring; the kit's card with rs leaves 0.7 pohm that ngspice cannot solve
XJN SN VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1340 perim=151 $ p-well of xm2
XRP SP TAIL VSS sky130_fd_pr__res_high_po w=1 l=50.9 $ r/2 = 17 kohm; with 2/gm near 5.4 kohm and the pair's output conductance at 0.1 v it sets gm1 = 25 us
XRN SN TAIL VSS sky130_fd_pr__res_high_po w=1 l=50.9 $ r/2, shared tail keeps its noise common-mode
XKN OUTN VCASN DN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=100 nf=5 as=29 ad=29 ps=201 pd=201 $ cascode, integrator leak below 100 hz
XKP OUTP VCASN DP VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=100 nf=5 as=29 ad=29 ps=201 pd=201 $ cascode

* degenerated cascoded pmos loads
XRLP VDD LP VSS sky130_fd_pr__res_high_po w=1 l=26 $ 10 kohm, 0.15 v drop, load noise near 4kt/r
XRLN VDD LN VSS sky130_fd_pr__res_high_po w=1 l=26 $ 10 kohm
XLP CP LOADG LP VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ 15 uA, vdsat near 0.12 v for headroom at 1.62 v
XLN CN LOADG LN VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ 15 uA, low vdsat
XCP OUTP VCASP CP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ cascode, l for gm*ro
XCN OUTN VCASP CN VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ cascode
XPK VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 as=0.41 ad=0.41 ps=3.38 pd=3.38 $ weak diode, leaves the loads 0.2 v

* common-mode feedback, reference-side drains into the load replica
XRD VDD LD VSS sky130_fd_pr__res_high_po w=1 l=100.6 $ 3.745 x rl with the end resistance, so the replica carries 4 uA at balance
XLD CD LOADG LD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=26.7 as=7.74 ad=7.74 ps=54.0 pd=54.0 $ 1/3.745 of a load, low impedance for the second pole
XCD LOADG VCASP CD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=26.7 as=7.74 ad=7.74 ps=54.0 pd=54.0 $ replica cascode, so the replica's drain sits where the loads' do and node 1 settles near vcmref
XCA1 VDD SENSEP TA1 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, linear over the output swing
XCA2 LOADG VCMREF TA2 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to the sense device
XCB1 VDD SENSEN TB1 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, linear over the output swing
XCB2 LOADG VCMREF TB2 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to the sense device
XRA TA1 TA2 VSS sky130_fd_pr__res_high_po w=0.5 l=650 $ about 500 kohm, cuts the loop gain so the second pole sits above unity
XRB TB1 TB2 VSS sky130_fd_pr__res_high_po w=0.5 l=650 $ about 500 kohm

* common-mode compensation
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, dominant common-mode pole
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf
.ends
