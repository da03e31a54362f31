* multipliers fixed at the combined card's junction at tt: referring to the combined library's sw_pw_dnw_cj
* makes ngspice draw its random term again, which moves every mismatch sample
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 0.9819
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1

* the kit's card without series resistance, in the combined library's form; the combined card's rs is not solvable
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
D0 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
