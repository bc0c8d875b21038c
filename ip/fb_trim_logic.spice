* fb_trim_logic, the trim logic in Verilator through d_cosim
.subckt fb_trim_logic VDDA VSS CKL CMP EN TRIM_START RESET_N SSDONE CODE0 CODE1 CODE2 CODE3 TRIM
+ HOLD RUN TRIM_DONE PENDING

* input bridges
abridge_in [%vd(CKL VSS) %vd(CMP VSS) %vd(EN VSS) %vd(TRIM_START VSS) %vd(RESET_N VSS)
+ %vd(SSDONE VSS)] [ckl_d cmp_d en_d start_d reset_n_d ssdone_d] fb_trim_in
.model fb_trim_in adc_bridge in_low=0.8 in_high=0.9 rise_delay=100p fall_delay=100p

* logic
* Both vectors are listed MSB first, as fb_trim_cosim declares them.
acosim [ckl_d cmp_d en_d start_d reset_n_d ssdone_d]
+ [code3_d code2_d code1_d code0_d trim_d hold_d run_d done_d pending_d] fb_trim_cosim
.model fb_trim_cosim d_cosim simulation="$ROOT/build/fb_trim_cosim.so" delay=100p

* output bridges
abridge_out [code3_d code2_d code1_d code0_d trim_d hold_d run_d done_d pending_d]
+ [code3_b code2_b code1_b code0_b trim_b hold_b run_b done_b pending_b] fb_trim_out
.model fb_trim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output drivers
* Each output is rebuffered by two kit inverters on VDDA, so the blocks it
* drives see a real driver and their edges are supplied from VDDA.
* The PMOS are 0.18 um long because at L=0.15 they leak about 32 nA/um at ff and 70 C.
XN1_code0 code0_n code0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_code0 code0_n code0_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_code0 CODE0 code0_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_code0 CODE0 code0_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_code1 code1_n code1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_code1 code1_n code1_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_code1 CODE1 code1_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_code1 CODE1 code1_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_code2 code2_n code2_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_code2 code2_n code2_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_code2 CODE2 code2_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_code2 CODE2 code2_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_code3 code3_n code3_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_code3 code3_n code3_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_code3 CODE3 code3_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_code3 CODE3 code3_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_trim trim_n trim_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_trim trim_n trim_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_trim TRIM trim_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_trim TRIM trim_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_hold hold_n hold_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_hold hold_n hold_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_hold HOLD hold_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_hold HOLD hold_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_run run_n run_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_run run_n run_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_run RUN run_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_run RUN run_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_done done_n done_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_done done_n done_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_done TRIM_DONE done_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_done TRIM_DONE done_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN1_pending pending_n pending_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_pending pending_n pending_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage
XN2_pending PENDING pending_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_pending PENDING pending_n VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.18 long against leakage

.ends fb_trim_logic
