.subckt ibias REFP REFN IGM1 IGM2 IGM3 IDAC1 IDAC2 ITRIM VBN VDD VSS

* ota tail, from a resistor
XRT VDD TREF VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 uA, long and narrow for area
XMTR TREF TREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror reference, weak inversion
XMT TAIL TREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, 1:1 with its reference

* nmos-input ota
XM1 LOADD RTOP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ large area for offset under 1 mV
XM2 PG REFP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ large area for offset under 1 mV
XM3 LOADD LOADD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same unit as the mirrors, so loadd tracks pg
XM4 PG LOADD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same unit as the mirrors, so loadd tracks pg

* compensation at the mirror gates
XCC PG VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF dominant pole, also holds vsg against supply steps

* pass device and reference resistor
XP0 RTOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit, lvt for gate headroom at 1.62 v
XP1 RTOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XP2 RTOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XP3 RTOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit
XR RTOP REFN VSS sky130_fd_pr__res_high_po w=1 l=191.25 $ 62.5 kohm, same segment as the ladder

* bias outputs
XPG1 IGM1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA, vdsat under 0.3 v for compliance
XPG2 IGM2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA
XPG3 IGM3 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA
XPD1 IDAC1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=1.725 as=0.5 ad=0.5 ps=4.03 pd=4.03 $ 0.8625 ua: dac1 at 0.96 of the input scale centres the gain error of ss and ff, where 2/gm of the gm1 pair does not follow the resistors
XPD2 IDAC2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2.24 as=0.65 ad=0.65 ps=5.06 pd=5.06 $ 1.12 uA
XPT0 TS1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units in series, about 0.24 ua for the trim dac
XPT1 TS2 PG TS1 VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ each its own draw, so the stack averages four
XPT2 TS3 PG TS2 VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPT3 ITRIM PG TS3 VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* comparator tail bias
XPVB VBN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 uA
XMVB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same unit as the comparator tails
.ends
