.subckt gm2 INP INN OUTP OUTN SENSEP SENSEN VCMREF IBIAS VDD VSS

* bias mirror, 1 uA in
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference diode, 1 uA unit
XTP SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=16 as=4.64 ad=4.64 ps=33.2 pd=33.2 $ 4 uA tail, 4 units
XTN SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=16 as=4.64 ad=4.64 ps=33.2 pd=33.2 $ 4 uA tail
XMA1 TA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA cmfb tail, split for degeneration
XMA2 TA2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA
XMB1 TB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA
XMB2 TB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA
XMK VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA for the pmos cascode bias
XMP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA for the nmos cascode bias

* nmos cascode bias, a replica of the cascode on a diode
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XPN VCASN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XNR VCASN VCASN NB VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6.7 as=1.94 ad=1.94 ps=14 pd=14 $ cascode density at 1 uA
XND NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sets the pair's drain near 0.6 v

* input pair, degenerated between the sources
XM1 DN INP SP VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ weak inversion, 2/gm about 6 % of 1/gm2
XM2 DP INN SN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=100 nf=4 as=29 ad=29 ps=201 pd=201 $ weak inversion
XR SP SN VSS sky130_fd_pr__res_high_po w=1 l=925 $ 337 kohm sets gm2 = 2.8 us; no dc drop, so the tails are split
XKN OUTN VCASN DN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=2 as=7.25 ad=7.25 ps=51 pd=51 $ cascode, node 2 leak below 100 hz
XKP OUTP VCASN DP VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=25 nf=2 as=7.25 ad=7.25 ps=51 pd=51 $ cascode

* degenerated cascoded pmos loads
XRLP VDD LP VSS sky130_fd_pr__res_high_po w=1 l=64 $ 25 kohm, 0.1 v drop keeps node 2 headroom
XRLN VDD LN VSS sky130_fd_pr__res_high_po w=1 l=64 $ 25 kohm
XLP CP LOADG LP VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=25 as=7.25 ad=7.25 ps=51 pd=51 $ 4 uA, vdsat near 0.1 v
XLN CN LOADG LN VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=25 as=7.25 ad=7.25 ps=51 pd=51 $ 4 uA
XCP OUTP VCASP CP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=25 as=7.25 ad=7.25 ps=51 pd=51 $ cascode
XCN OUTN VCASP CN VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=25 as=7.25 ad=7.25 ps=51 pd=51 $ cascode
XPK VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1.4 as=0.41 ad=0.41 ps=3.38 pd=3.38 $ weak diode, leaves the loads 0.2 v

* common-mode feedback, reference-side drains into the load replica
XRD VDD LD VSS sky130_fd_pr__res_high_po w=1 l=128 $ 2 x rl, so the replica carries 2 uA at balance
XLD LOADG LOADG LD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=12.5 as=3.63 ad=3.63 ps=25.6 pd=25.6 $ half a load, low impedance for the second pole
XCA1 VDD SENSEP TA1 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, linear over the node 2 swing
XCA2 LOADG VCMREF TA2 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to the sense device
XCB1 VDD SENSEN TB1 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, linear over the node 2 swing
XCB2 LOADG VCMREF TB2 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to the sense device
XRA TA1 TA2 VSS sky130_fd_pr__res_high_po w=1 l=520 $ 200 kohm, cuts the loop gain so the second pole sits above unity
XRB TB1 TB2 VSS sky130_fd_pr__res_high_po w=1 l=520 $ 200 kohm

* common-mode compensation
XCCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, dominant common-mode pole
XCCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf
.ends
