Gm1 linearity over +-15 mV

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* the other bias outputs into their blocks' reference diodes
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac1 idac1 idac1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrim itrim itrim 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* differential input around the bridge common mode, through the 1 kohm arms
vcm vcmin 0 {vcm}
edrivep sp vcmin vd 0 0.5
edriven sn vcmin vd 0 -0.5
vd vd 0 0
rinp sp inp 1k
rinn sn inn 1k

* outputs held at the common mode, so the currents are read in the sources
vhold hold 0 {vcm}
vop outp hold 0
von outn hold 0
xgm1 inp inn outp outn outp outn tap4 igm1 vdd 0 gm1

.control
set num_threads=1
save i(vop) i(von) v(vd)
dc vd -15.5m 15.5m 0.25m
let idiff = (i(vop) - i(von)) / 2
let gm = deriv(idiff)
let vin = v(vd)
let centre = length(vin) / 2 - 0.5
let gm0 = gm[floor(centre)] / 2 + gm[ceil(centre)] / 2
let inside = abs(vin) le 15.01m
let deviation = abs(gm / gm0 - 1) * inside * 100
let dev_pct = vecmax(deviation)
let gm_us = gm0 * 1e6
print gm_us dev_pct
.endc
.end
