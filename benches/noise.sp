Front-end input-referred noise

.param vdd=1.8 refp=1.025 refn=0.775 vcm=0.9
vdd vdd 0 {vdd}
vrefp refp 0 {refp}
vrefn refn 0 {refn}
xbias refp refn igm1 igm2 igm3 idac1 idac2 itrim vbn vdd 0 ibias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xldac2 idac2 idac2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bridge arms are noiseless, since the row excludes the source
vcm vcmin 0 {vcm}
vsignal sp vcmin dc 0 ac 1
rinp sp inp 1k noisy=0
rinn vcmin inn 1k noisy=0

* input switches in conversion: series closed, shunt open
vlow low 0 0
vhigh high 0 {vdd}
xshort low 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xshortb low 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_2
xinput inp inn gp gn short shortb vdd 0 in_switch

* node 1: gm1, its capacitor, gm3 with its inputs at the common mode, gm2 as load
xgm1 gp gn x1p x1n x1p x1n tap4 igm1 vdd 0 gm1
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xgm3 tap4 tap4 x1p x1n igm3 vdd 0 gm3
xgm2 x1p x1n x2p x2n x2p x2n tap4 igm2 vdd 0 gm2
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9

* dac1 delivering code 4 with the clock low, four units up and three down;
* trim code 36 takes back the one unit left over, so node 1 stays near balance
xclock low 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdrivers high high high high low low low low low low low high high high clk
+ p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb vdd 0 drivers
xdac1 x1n x1p tap4 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 ck ckb idac1 vdd 0 dac
xtrim x1n x1p low low high low low high low itrim vdd 0 trimdac

.control
set num_threads=1
noise v(x1p,x1n) vsignal dec 20 10 4k
setplot noise2
let vn_uv = inoise_total * 1e6
print vn_uv
.endc
.end
