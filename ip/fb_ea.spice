* fb_ea: two-stage Miller error amplifier with slew boost (Ahn et al., "Design of buck converter circuits operating in weak-inversion region", section II)
.subckt fb_ea VDDA VSS REF SS FB VC IB RUN

* run control
XMinvp RUNB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, no static current
XMinvn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibsw PB RUN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens IB when RUN is low
XMpboff PB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks every PMOS mirror off
XMvcdis VC RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges VC and Cc in a few us
XMxdis X RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the first stage from a known state

* bias diode
XMpb PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit for every PMOS mirror, 20 nA

* input pair
* The pair sits in its own well tied to S, so it still conducts with SS at 0 V.
XMtail1 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA, well above the second stage
XMtail2 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
XMref X REF S S sky130_fd_pr__pfet_01v8_lvt w=15.2 l=9.2 ad=4.41 as=4.41 pd=30.98 ps=30.98 $ 140 um2, since the lvt mismatch is 10.9 mV um
XMss X SS S S sky130_fd_pr__pfet_01v8_lvt w=8.2 l=5 ad=2.38 as=2.38 pd=16.98 ps=16.98 $ same W/L as XMref, smaller, as it only matters during soft-start
XMfb D FB S S sky130_fd_pr__pfet_01v8_lvt w=15.2 l=9.2 ad=4.41 as=4.41 pd=30.98 ps=30.98

* first-stage load
XMdio D D VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=6.4 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ 67 um2, its gm is 1.3 times that of the pair
XMmir X D VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=6.4 ad=3.05 as=3.05 pd=21.58 ps=21.58

* second stage
XMload1 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 nA, below the tail
XMload2 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
XMcs VC X VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=6.4 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ weaker than XMdio, so X rests about 60 mV above D and the boost stays off

* compensation
XRz1 X RZ1 VSS sky130_fd_pr__res_high_po_0p35 l=514 $ eight segments, 4.1 Mohm in all
XRz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po_0p35 l=514
XRz8 RZ7 Y VSS sky130_fd_pr__res_high_po_0p35 l=514
XCc1 Y VC sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ four 1.25 pF plates, 5.0 pF
XCc2 Y VC sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCc3 Y VC sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCc4 Y VC sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* slew boost
* XMsense compares X with D. At balance X sits above D and XMsense carries only leakage,
* which XMbleed absorbs, so PBB stays at VDDA. While VC must rise faster than the 30 nA load
* can charge Cc, the 50 nA tail pulls X down to VSS, XMsense takes part of the diode current
* (XMrest gives it back to X), and the boost sinks 120 nA from Y and sources 120 nA into VC.
* It stays on until the error falls below about 70 mV. Boost current never flows through Rz,
* so VC does not step when it starts.
XMsense NB X D D sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide and short for a low trip point
XMnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrest X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with XMnb
XMpbbk PBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbb PBB PBB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, so the boost mirrors have a large gain
XMbleed PBB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds PBB at VDDA against sensor leakage, about 1 nA
XMlimt1 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Y sink limit, 120 nA
XMlimt2 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimt3 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimt4 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimt5 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimt6 LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMby NY PBB LT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ far stronger than XMpbb, so the limits set both currents
XMny NY NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsy Y NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges Cc without a step across Rz
XMlimv1 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VC boost limit, 120 nA
XMlimv2 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimv3 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimv4 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimv5 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlimv6 LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbv VC PBB LV VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
C1 PB VSS 1f
C2 S VSS 1f
C3 D VSS 1f
C4 X VSS 1f
C5 Y VSS 1f
C6 RUNB VSS 1f
C7 NB VSS 1f
C8 PBB VSS 1f
C9 LT VSS 1f
C18 NY VSS 1f
C10 LV VSS 1f
C11 RZ1 VSS 1f
C12 RZ2 VSS 1f
C13 RZ3 VSS 1f
C14 RZ4 VSS 1f
C15 RZ5 VSS 1f
C16 RZ6 VSS 1f
C17 RZ7 VSS 1f
.ends fb_ea
