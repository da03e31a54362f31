.subckt apatrim INP INN REFP REFN CLK RST_N TRIM_OVR TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE2 CODE1 CODE0 CAL_DONE VDD VSS

* bias and references
xbias REFP REFN IGM1 IGM2 IGM3 IDAC1 IDAC2 ITRIM VBN VDD VSS ibias
xladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder

* front end and first integrator
xinput INP INN GP GN SHORT SHORT_B VDD VSS in_switch
xgm1 GP GN X1P X1N X1P X1N TAP4 IGM1 VDD VSS gm1
* each capacitor is two halves with crossed plates, so both nodes see the same bottom-plate load
xc1a X1P X1N sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4 $ 15.6 pf a half, c1 = 31.3 pf from the loop coefficients
xc1b X1N X1P sky130_fd_pr__cap_mim_m3_1 w=88.4 l=88.4
xreset1n X1P RESET X1N VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset1p X1P RESET_B X1N VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* resonator feedback: node 2 back into node 1, inputs crossed for the minus sign
xgm3 X2N X2P X1P X1N IGM3 VDD VSS gm3

* second integrator
xgm2 X1P X1N X2P X2N X2P X2N TAP4 IGM2 VDD VSS gm2
xc2a X2P X2N sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9 $ 5 pf a half, c2 = 10 pf
xc2b X2N X2P sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xreset2n X2P RESET X2N VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xreset2p X2P RESET_B X2N VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* flash: comparator k against tap k minus tap 8-k
xcmp1 X2P X2N TAP1 TAP7 CLKI T0 TB0 VBN VDD VSS comparator
xcmp2 X2P X2N TAP2 TAP6 CLKI T1 TB1 VBN VDD VSS comparator
xcmp3 X2P X2N TAP3 TAP5 CLKI T2 TB2 VBN VDD VSS comparator
xcmp4 X2P X2N TAP4 TAP4 CLKI T3 TB3 VBN VDD VSS comparator
xcmp5 X2P X2N TAP5 TAP3 CLKI T4 TB4 VBN VDD VSS comparator
xcmp6 X2P X2N TAP6 TAP2 CLKI T5 TB5 VBN VDD VSS comparator
xcmp7 X2P X2N TAP7 TAP1 CLKI T6 TB6 VBN VDD VSS comparator

* feedback dacs, outputs crossed for negative feedback
xdrivers T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 CLKI
+ P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CK CKB VDD VSS drivers
xdac1 X1N X1P TAP4 P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CK CKB IDAC1 VDD VSS dac
xdac2 X2N X2P TAP4 P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CK CKB IDAC2 VDD VSS dac2

* offset trim: a higher code pulls node 1 down
xtrim X1N X1P S0 S1 S2 S3 S4 S5 S6 ITRIM VDD VSS trimdac

* clock and reset buffers
xclock CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_2
xclockinv CLK VSS VSS VDD VDD CLKS sky130_fd_sc_hd__clkinv_2
xresetinv RST_N VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_2
xresetbuf RST_N VSS VSS VDD VDD RESET_B sky130_fd_sc_hd__buf_2

* calibration logic, clocked on the falling edge of CLK
aread [CLKS RST_N TRIM_OVR TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T6 T5 T4 T3 T2 T1 T0]
+ [dclk drst dovr dpin6 dpin5 dpin4 dpin3 dpin2 dpin1 dpin0 dt6 dt5 dt4 dt3 dt2 dt1 dt0] reader
aseq [dclk drst dovr dpin6 dpin5 dpin4 dpin3 dpin2 dpin1 dpin0 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [dcode2 dcode1 dcode0 ddone dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dshort] sequencer
awrite [dcode2 dcode1 dcode0 ddone dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dshort]
+ [LCODE2 LCODE1 LCODE0 LDONE L6 L5 L4 L3 L2 L1 L0 LSHORT] writer
.model reader adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/apatrim_cosim.vvp"]
.model writer dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* logic to the analog switches and pins through kit cells
xshort LSHORT VSS VSS VDD VDD SHORT sky130_fd_sc_hd__buf_2
xshortinv LSHORT VSS VSS VDD VDD SHORT_B sky130_fd_sc_hd__inv_2
xs6 L6 VSS VSS VDD VDD S6 sky130_fd_sc_hd__buf_1
xs5 L5 VSS VSS VDD VDD S5 sky130_fd_sc_hd__buf_1
xs4 L4 VSS VSS VDD VDD S4 sky130_fd_sc_hd__buf_1
xs3 L3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__buf_1
xs2 L2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__buf_1
xs1 L1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__buf_1
xs0 L0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__buf_1
xcode2 LCODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode1 LCODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode0 LCODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xdone LDONE VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

* estimated wire loads, 0.1 ff/um of metal 2 over the floorplan estimate in the design notes;
* the wiring inside dac1's drawn array is left out, because dac1 is simulated from its extraction
cwire_inp INP VSS 2f $ 20 um, pin to input switch
cwire_inn INN VSS 2f $ 20 um, pin to input switch
cwire_gp GP VSS 3f $ 30 um, input switch to gm1
cwire_gn GN VSS 3f $ 30 um, input switch to gm1
cwire_x1p X1P VSS 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x1n X1N VSS 34f $ 340 um, gm1, c1, gm3, gm2, trim dac and dac1's edge
cwire_x2p X2P VSS 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_x2n X2N VSS 25f $ 250 um, gm2, c2, gm3, comparator column, dac2
cwire_tap1 TAP1 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap2 TAP2 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap3 TAP3 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap5 TAP5 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap6 TAP6 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap7 TAP7 VSS 18f $ 180 um, ladder up the comparator column
cwire_tap4 TAP4 VSS 83f $ 830 um, comparators, gm1, gm2, dac1 and dac2 dump
cwire_t0 T0 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t1 T1 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t2 T2 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t3 T3 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t4 T4 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t5 T5 VSS 28f $ 280 um, comparator to drivers and logic
cwire_t6 T6 VSS 28f $ 280 um, comparator to drivers and logic
cwire_tb0 TB0 VSS 6f $ 60 um, comparator to drivers
cwire_tb1 TB1 VSS 6f $ 60 um, comparator to drivers
cwire_tb2 TB2 VSS 6f $ 60 um, comparator to drivers
cwire_tb3 TB3 VSS 6f $ 60 um, comparator to drivers
cwire_tb4 TB4 VSS 6f $ 60 um, comparator to drivers
cwire_tb5 TB5 VSS 6f $ 60 um, comparator to drivers
cwire_tb6 TB6 VSS 6f $ 60 um, comparator to drivers
cwire_p0 P0 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p1 P1 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p2 P2 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p3 P3 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p4 P4 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p5 P5 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_p6 P6 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb0 PB0 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb1 PB1 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb2 PB2 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb3 PB3 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb4 PB4 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb5 PB5 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_pb6 PB6 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n0 N0 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n1 N1 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n2 N2 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n3 N3 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n4 N4 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n5 N5 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_n6 N6 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb0 NB0 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb1 NB1 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb2 NB2 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb3 NB3 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb4 NB4 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb5 NB5 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_nb6 NB6 VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_ck CK VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_ckb CKB VSS 10f $ 100 um, drivers to dac1's edge and dac2
cwire_clk CLK VSS 2f $ 20 um, pin to clock buffers
cwire_clki CLKI VSS 36f $ 355 um, clock buffer to comparators and drivers
cwire_clks CLKS VSS 5f $ 50 um, clock inverter to logic
cwire_rst_n RST_N VSS 4f $ 40 um, pin to reset buffers and logic
cwire_reset RESET VSS 55f $ 550 um, reset buffer to both integrators' switches
cwire_reset_b RESET_B VSS 55f $ 550 um, reset buffer to both integrators' switches
cwire_short SHORT VSS 43f $ 430 um, logic to input switch
cwire_short_b SHORT_B VSS 43f $ 430 um, logic to input switch
cwire_s0 S0 VSS 20f $ 205 um, logic to trim dac
cwire_s1 S1 VSS 20f $ 205 um, logic to trim dac
cwire_s2 S2 VSS 20f $ 205 um, logic to trim dac
cwire_s3 S3 VSS 20f $ 205 um, logic to trim dac
cwire_s4 S4 VSS 20f $ 205 um, logic to trim dac
cwire_s5 S5 VSS 20f $ 205 um, logic to trim dac
cwire_s6 S6 VSS 20f $ 205 um, logic to trim dac
cwire_code2 CODE2 VSS 4f $ 40 um, logic to pin
cwire_code1 CODE1 VSS 4f $ 40 um, logic to pin
cwire_code0 CODE0 VSS 4f $ 40 um, logic to pin
cwire_cal_done CAL_DONE VSS 4f $ 40 um, logic to pin
cwire_refp REFP VSS 50f $ 505 um, pin to bias and ladder
cwire_refn REFN VSS 50f $ 505 um, pin to bias and ladder
cwire_igm1 IGM1 VSS 20f $ 205 um, bias to gm1
cwire_igm2 IGM2 VSS 50f $ 505 um, bias to gm2
cwire_igm3 IGM3 VSS 50f $ 495 um, bias to gm3
cwire_idac1 IDAC1 VSS 6f $ 60 um, bias to dac1's edge
cwire_idac2 IDAC2 VSS 40f $ 400 um, bias to dac2
cwire_itrim ITRIM VSS 8f $ 80 um, bias to trim dac
cwire_vbn VBN VSS 40f $ 405 um, bias to comparator column

.ends apatrim
