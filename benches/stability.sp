Common-mode and bias loop gains

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 dc {refp} ac 0
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
* the second copy's bias from a second cell, its comparators share vbn
xbiasb refp refn igm1b igm2b igm3b idac1b idac2b itrimb vbnb vdd 0 ibias
xlvbnb vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* bridge at its common mode through the 1 kohm arms
vcm vcmin 0 {vcm}

* two copies of the loop filter, each with one common-mode loop broken at its sense inputs,
* because breaking both at once leaves the other loop open at ac and couples them through gm3
.subckt filter inp inn x1p x1n x2p x2n s1p s1n s2p s2n tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1 igm2 igm3 idac1 idac2 itrim vbn vdd
* both nodes loaded as in the whole circuit while converting: input switch closed, dac1 and dac2
* in their pulse half with four units high and three low, trim dac at code 64
xinput inp inn gp gn 0 vdd vdd 0 in_switch
xgm1 gp gn x1p x1n s1p s1n tap4 igm1 vdd 0 gm1
xdac1 x1n x1p tap4 vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 vdd vdd vdd
+ vdd vdd vdd vdd 0 0 0 0 vdd idac1 vdd 0 dac
xtrim x1n x1p 0 0 0 0 0 0 vdd itrim vdd 0 trimdac
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 x2n x2p x1p x1n igm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n s2p s2n tap4 igm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xdac2 x2n x2p tap4 vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 vdd vdd vdd
+ vdd vdd vdd vdd 0 0 0 0 vdd idac2 vdd 0 dac2
xcmp1 x2p x2n tap1 tap7 0 t0 tb0 vbn vdd 0 comparator
xcmp2 x2p x2n tap2 tap6 0 t1 tb1 vbn vdd 0 comparator
xcmp3 x2p x2n tap3 tap5 0 t2 tb2 vbn vdd 0 comparator
xcmp4 x2p x2n tap4 tap4 0 t3 tb3 vbn vdd 0 comparator
xcmp5 x2p x2n tap5 tap3 0 t4 tb4 vbn vdd 0 comparator
xcmp6 x2p x2n tap6 tap2 0 t5 tb5 vbn vdd 0 comparator
xcmp7 x2p x2n tap7 tap1 0 t6 tb6 vbn vdd 0 comparator
* estimated wire loads as in the top level, 0.1 ff/um of metal 2
cwire_gp gp 0 3f $ 30 um, input switch to gm1
cwire_gn gn 0 3f $ 30 um, input switch to gm1
cwire_x1p x1p 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n x1n 0 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x2p x2p 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n x2n 0 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_t0 t0 0 28f $ 280 um, comparator to drivers and logic
cwire_t1 t1 0 28f $ 280 um, comparator to drivers and logic
cwire_t2 t2 0 28f $ 280 um, comparator to drivers and logic
cwire_t3 t3 0 28f $ 280 um, comparator to drivers and logic
cwire_t4 t4 0 28f $ 280 um, comparator to drivers and logic
cwire_t5 t5 0 28f $ 280 um, comparator to drivers and logic
cwire_t6 t6 0 28f $ 280 um, comparator to drivers and logic
cwire_tb0 tb0 0 6f $ 60 um, comparator to drivers
cwire_tb1 tb1 0 6f $ 60 um, comparator to drivers
cwire_tb2 tb2 0 6f $ 60 um, comparator to drivers
cwire_tb3 tb3 0 6f $ 60 um, comparator to drivers
cwire_tb4 tb4 0 6f $ 60 um, comparator to drivers
cwire_tb5 tb5 0 6f $ 60 um, comparator to drivers
cwire_tb6 tb6 0 6f $ 60 um, comparator to drivers
.ends

* node 1 loop broken at the sense gates and driven there, node 2 loop closed; the closed loop's
* outputs are held at dc at the other copy's balance level, and the open loop's difference at zero,
* through 1 gh, which is open from 10 hz, so that neither can latch when a loop turns positive
rinpa vcmin inpa 1k
rinna vcmin inna 1k
xfirst inpa inna x1pa x1na x2pa x2na s1 s1 x2pa x2na tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1 igm2 igm3 idac1 idac2 itrim vbn vdd filter
vsense1 s1 0 dc {vcm} ac 0
lhold1a x1pa x1na 1g
lhold2pa x2pa pin2 1g
lhold2na x2na pin2 1g
vpin2 pin2 0 dc {vcm}

* node 2 loop broken, node 1 loop closed
rinpb vcmin inpb 1k
rinnb vcmin innb 1k
xsecond inpb innb x1pb x1nb x2pb x2nb x1pb x1nb s2 s2 tap1 tap2 tap3 tap4 tap5 tap6 tap7 igm1b igm2b igm3b idac1b idac2b itrimb vbn vdd filter
vsense2 s2 0 dc {vcm} ac 0
lhold1pb x1pb pin1 1g
lhold1nb x1nb pin1 1g
vpin1 pin1 0 dc {vcm}
lhold2b x2pb x2nb 1g

* estimated wire loads as in the top level, 0.1 ff/um of metal 2
cwire_refp refp 0 50f $ 505 um, pin to bias and ladder
cwire_refn refn 0 50f $ 505 um, pin to bias and ladder
cwire_tap1 tap1 0 18f $ 180 um, ladder up the comparator column
cwire_tap2 tap2 0 18f $ 180 um, ladder up the comparator column
cwire_tap3 tap3 0 18f $ 180 um, ladder up the comparator column
cwire_tap4 tap4 0 83f $ 830 um, comparators, gm1, gm2, dac1 and dac2 dump
cwire_tap5 tap5 0 18f $ 180 um, ladder up the comparator column
cwire_tap6 tap6 0 18f $ 180 um, ladder up the comparator column
cwire_tap7 tap7 0 18f $ 180 um, ladder up the comparator column
cwire_igm1 igm1 0 20f $ 205 um, bias to gm1
cwire_igm2 igm2 0 50f $ 505 um, bias to gm2
cwire_igm3 igm3 0 50f $ 495 um, bias to gm3
cwire_idac1 idac1 0 6f $ 60 um, bias to dac1's edge
cwire_idac2 idac2 0 40f $ 400 um, bias to dac2
cwire_itrim itrim 0 8f $ 80 um, bias to trim dac
cwire_vbn vbn 0 40f $ 405 um, bias to comparator column
cwire_igm1b igm1b 0 20f $ 205 um, bias to gm1
cwire_igm2b igm2b 0 50f $ 505 um, bias to gm2
cwire_igm3b igm3b 0 50f $ 495 um, bias to gm3
cwire_idac1b idac1b 0 6f $ 60 um, bias to dac1's edge
cwire_idac2b idac2b 0 40f $ 400 um, bias to dac2
cwire_itrimb itrimb 0 8f $ 80 um, bias to trim dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1pa) v(x1na) v(x2pb) v(x2nb) v(s1) v(s2) v(xbias.rtop) v(refp)

* each open loop's sense level is set by bisection where its outputs' common mode meets it, the
* closed loop's balance point, which a loop that turned positive would leave for a rail; each copy's
* held node is then set to the other copy's level and the search is repeated within 10 mV
set low1 = 0.5
set high1 = 1.3
set low2 = 0.5
set high2 = 1.3
alter @vsense1[dc] = $low1
alter @vsense2[dc] = $low2
op
let gap = v(x1pa) + v(x1na) - 2 * v(s1)
set start1 = $&gap
let gap = v(x2pb) + v(x2nb) - 2 * v(s2)
set start2 = $&gap
repeat 21
  let middle = ($low1 + $high1) / 2
  set middle1 = $&middle
  alter @vsense1[dc] = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = $&middle
  alter @vsense2[dc] = $middle2
  op
  let side = (v(x1pa) + v(x1na) - 2 * v(s1)) * $start1
  if side > 0
    set low1 = $middle1
  else
    set high1 = $middle1
  end
  let side = (v(x2pb) + v(x2nb) - 2 * v(s2)) * $start2
  if side > 0
    set low2 = $middle2
  else
    set high2 = $middle2
  end
end
let middle = ($low1 + $high1) / 2
set found1 = $&middle
alter @vsense1[dc] = $found1
alter @vpin1[dc] = $found1
let middle = ($low2 + $high2) / 2
set found2 = $&middle
alter @vsense2[dc] = $found2
alter @vpin2[dc] = $found2

let low = $found1 - 10m
set low1 = $&low
let high = $found1 + 10m
set high1 = $&high
let low = $found2 - 10m
set low2 = $&low
let high = $found2 + 10m
set high2 = $&high
alter @vsense1[dc] = $low1
alter @vsense2[dc] = $low2
op
let gap = v(x1pa) + v(x1na) - 2 * v(s1)
set start1 = $&gap
let gap = v(x2pb) + v(x2nb) - 2 * v(s2)
set start2 = $&gap
repeat 16
  let middle = ($low1 + $high1) / 2
  set middle1 = $&middle
  alter @vsense1[dc] = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = $&middle
  alter @vsense2[dc] = $middle2
  op
  let side = (v(x1pa) + v(x1na) - 2 * v(s1)) * $start1
  if side > 0
    set low1 = $middle1
  else
    set high1 = $middle1
  end
  let side = (v(x2pb) + v(x2nb) - 2 * v(s2)) * $start2
  if side > 0
    set low2 = $middle2
  else
    set high2 = $middle2
  end
end
let middle = ($low1 + $high1) / 2
set found1 = $&middle
alter @vsense1[dc] = $found1
alter @vpin1[dc] = $found1
let middle = ($low2 + $high2) / 2
set found2 = $&middle
alter @vsense2[dc] = $found2
alter @vpin2[dc] = $found2

alter @vsense1[acmag] = 1
ac dec 40 10 1g
let cmfb1 = -(v(x1pa) + v(x1na)) / 2
let cmfb1_re = real(cmfb1)
let cmfb1_im = imag(cmfb1)
set first = $curplot
alter @vsense1[acmag] = 0

alter @vsense2[acmag] = 1
ac dec 40 10 1g
let cmfb2 = -(v(x2pb) + v(x2nb)) / 2
let cmfb2_re = real(cmfb2)
let cmfb2_im = imag(cmfb2)
set second = $curplot
alter @vsense2[acmag] = 0

* the bias loop is closed inside the cell; its ota takes refp minus rtop, so rtop/refp = t/(1+t)
alter @vrefp[acmag] = 1
ac dec 40 10 1g
let follower = v(xbias.rtop) / v(refp)
let bias = follower / (1 - follower)
let bias_re = real(bias)
let bias_im = imag(bias)

let cmfb1_re = {$first}.cmfb1_re
let cmfb1_im = {$first}.cmfb1_im
let cmfb2_re = {$second}.cmfb2_re
let cmfb2_im = {$second}.cmfb2_im
wrdata stability.txt cmfb1_re cmfb1_im cmfb2_re cmfb2_im bias_re bias_im
.endc
.end
