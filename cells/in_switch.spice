.subckt in_switch INP INN GP GN SHORT SHORT_B VDD VSS

* inp series switch, always closed, so both paths see the same resistance
XNP INP VDD GP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cmos pair, well under 1 kohm at 0.9 v and 1.62 v
XPP INP VSS GP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ twice the nmos for mobility

* inn series switch, open during calibration
XNN INN SHORT_B GN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to the inp switch
XPN INN SHORT GN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ matched to the inp switch

* shunt between the gm1 gates, closed during calibration
XNS GP SHORT GN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same pair, so the gates meet at inp
XPS GP SHORT_B GN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ same pair
.ends
