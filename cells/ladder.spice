.subckt ladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS
XR1 REFP TAP1 VSS sky130_fd_pr__res_high_po w=1 l=191.25 $ 62.5 kohm a segment, matched to the bias resistor
XR2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR6 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR7 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=1 l=191.25
XR8 TAP7 REFN VSS sky130_fd_pr__res_high_po w=1 l=191.25
.ends
