trim dac transfer over all codes

* supplies and references
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}

* bias with the other blocks' diode loads
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xlgm1 igm1 igm1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm2 igm2 igm2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlgm3 igm3 igm3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac1 idac1 idac1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code bits through kit buffers, as from the logic
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
xb0 bit0 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_1
xb1 bit1 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_1
xb2 bit2 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_1
xb3 bit3 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_1
xb4 bit4 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_1
xb5 bit5 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_1
xb6 bit6 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_1

xtrim outp outn t0 t1 t2 t3 t4 t5 t6 itrim vdd 0 trimdac

* outputs held at the common mode
vmeasp outp 0 {vcm}
vmeasn outn 0 {vcm}

.control
set num_threads=1
let vhigh = v(vdd)
let idiff = vector(128)
let code = 0
while code < 128
  let rest = code
  foreach bit 0 1 2 3 4 5 6
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let volts = level*vhigh
    alter vbit$bit dc = $&volts
  end
  op
  let idiff[code] = (i(vmeasp) - i(vmeasn))/2
  let code = code + 1
end
* the differential current into outp, in nA, for every code
let na = 1e9*idiff
let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = na[k+1] - na[k]
  let k = k + 1
end
let step_na = (na[127] - na[0])/127
let span_na = (na[127] - na[0])/2
let dnl_lsb = max(abs(steps/step_na - 1))
print step_na span_na dnl_lsb
.endc

.end
