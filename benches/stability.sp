Common-mode and bias loop gains

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 dc {refp} ac 0
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
* the second copy's bias from a second cell, its comparators share vbn
xbiasb refp refn igm1b igm2b igm3b idac1b idac2b itrimb vbnb vdd 0 ibias
xldac1b idac1b idac1b 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2b idac2b idac2b 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrimb itrimb itrimb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlvbnb vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* the dac and trim bias outputs into their blocks' reference diodes
xldac1 idac1 idac1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xltrim itrim itrim 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bridge at its common mode through the 1 kohm arms
vcm vcmin 0 {vcm}

* two copies of the loop filter, each with one common-mode loop broken at its sense inputs,
* because breaking both at once leaves the other loop open at ac and couples them through gm3
.subckt filter gp gn x1p x1n x2p x2n s1p s1n s2p s2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1 igm2 igm3 vbn vdd
xgm1 gp gn x1p x1n s1p s1n tap4 igm1 vdd 0 gm1
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 x2n x2p x1p x1n igm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n s2p s2n tap4 igm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xcmp1 x2p x2n tap1 tap7 0 t0 tb0 vbn vdd 0 comparator
xcmp2 x2p x2n tap2 tap6 0 t1 tb1 vbn vdd 0 comparator
xcmp3 x2p x2n tap3 tap5 0 t2 tb2 vbn vdd 0 comparator
xcmp4 x2p x2n tap4 tap4 0 t3 tb3 vbn vdd 0 comparator
xcmp5 x2p x2n tap5 tap3 0 t4 tb4 vbn vdd 0 comparator
xcmp6 x2p x2n tap6 tap2 0 t5 tb5 vbn vdd 0 comparator
xcmp7 x2p x2n tap7 tap1 0 t6 tb6 vbn vdd 0 comparator
.ends

* node 1 loop broken: closed for dc, driven for ac
rinpa vcmin gpa 1k
rinna vcmin gna 1k
xfirst gpa gna x1pa x1na x2pa x2na s1p s1n x2pa x2na tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1 igm2 igm3 vbn vdd filter
l1p x1pa s1p 1g
l1n x1na s1n 1g
c1p s1p inject1 1
c1n s1n inject1 1
vinject1 inject1 0 dc 0 ac 0

* node 2 loop broken
rinpb vcmin gpb 1k
rinnb vcmin gnb 1k
xsecond gpb gnb x1pb x1nb x2pb x2nb x1pb x1nb s2p s2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1b igm2b igm3b vbn vdd filter
l2p x2pb s2p 1g
l2n x2nb s2n 1g
c2p s2p inject2 1
c2n s2n inject2 1
vinject2 inject2 0 dc 0 ac 0

* start each loop at its balance point; a loop that turned positive settles there too and reads a negative margin
.nodeset v(x1pa)={vcm} v(x1na)={vcm} v(s1p)={vcm} v(s1n)={vcm} v(x2pa)={vcm} v(x2na)={vcm}
.nodeset v(x1pb)={vcm} v(x1nb)={vcm} v(s2p)={vcm} v(s2n)={vcm} v(x2pb)={vcm} v(x2nb)={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1pa) v(x1na) v(s1p) v(x2pb) v(x2nb) v(s2p) v(xbias.rtop) v(refp)

alter @vinject1[acmag] = 1
ac dec 40 10 1g
let cmfb1 = -(v(x1pa) + v(x1na)) / (2 * v(s1p))
let cmfb1_re = real(cmfb1)
let cmfb1_im = imag(cmfb1)
alter @vinject1[acmag] = 0

alter @vinject2[acmag] = 1
ac dec 40 10 1g
let cmfb2 = -(v(x2pb) + v(x2nb)) / (2 * v(s2p))

let cmfb2_re = real(cmfb2)
let cmfb2_im = imag(cmfb2)
alter @vinject2[acmag] = 0

* the bias loop is closed inside the cell; its ota takes refp minus rtop, so rtop/refp = t/(1+t)
alter @vrefp[acmag] = 1
ac dec 40 10 1g
let follower = v(xbias.rtop) / v(refp)
let bias = follower / (1 - follower)
let bias_re = real(bias)
let bias_im = imag(bias)

let cmfb1_re = ac1.cmfb1_re
let cmfb1_im = ac1.cmfb1_im
let cmfb2_re = ac2.cmfb2_re
let cmfb2_im = ac2.cmfb2_im
wrdata stability.txt cmfb1_re cmfb1_im cmfb2_re cmfb2_im bias_re bias_im
.endc
.end
