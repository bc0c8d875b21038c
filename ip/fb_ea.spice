* fb_ea: two-stage Miller error amplifier with slew boost (Ahn et al., "Design of buck converter circuits operating in weak-inversion region", section II)
.subckt fb_ea VDDA VSS REF SS FB VC IB RUN SSDONE PRESET PARK

* run control
XMinvp RUNB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, no static current
XMinvn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibsw PB RUN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens IB when RUN is low
XMpboff PB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks every PMOS mirror off
XMhldp PARKB PARK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PARK inverter
XMhldn PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* first stage parked
* While PARK is high, VC is held at a preset level from outside and the Miller loop is open, so X
* would drift and throw VC off when it is let go. X is held instead at XR, where a copy of
* XMcs carries what XMcs carries once the comparator runs: the 30 nA load and about as much
* again that the comparator's reset pumps into VC through TARGET in every cycle (whole
* circuit at tt). The copy is exact because narrower devices sit in another model bin.
XMxrp1 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twelve 5 nA units
XMxrp2 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp3 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp4 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp5 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp6 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp7 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp8 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp9 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp10 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp11 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrp12 XRS PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxrsw XR PARKB XRS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no current once PARK falls
XMxr XR XR VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=6.4 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ copy of XMcs
XMxd X PARK XR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few hundred kohm, far below the first stage's output resistance

* bias diode
* Every PMOS mirror on PB is built from one 1 x 4 um unit at 5 nA, so PB carries about 80 um2
* of gate and settles with a time constant below 1 us.
XMpb1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units make the 20 nA diode
XMpb2 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb3 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb4 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* The pair sits in its own well tied to S, so it still conducts with SS at 0 V.
XMtail1 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA, well above the second stage
XMtail2 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail3 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail4 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail5 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail6 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail7 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail8 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail9 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail10 S PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref X REF S S sky130_fd_pr__pfet_01v8_lvt w=15.2 l=9.2 ad=4.41 as=4.41 pd=30.98 ps=30.98 $ 140 um2, since the lvt mismatch is 10.9 mV um
XMss X SS S S sky130_fd_pr__pfet_01v8_lvt w=8.2 l=5 ad=2.38 as=2.38 pd=16.98 ps=16.98 $ same W/L as XMref, smaller, as it only matters during soft-start
XMfb D FB S S sky130_fd_pr__pfet_01v8_lvt w=15.2 l=9.2 ad=4.41 as=4.41 pd=30.98 ps=30.98

* first-stage load
XMdio D D VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=6.4 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ 67 um2, its gm is 1.3 times that of the pair
XMmir X D VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=6.4 ad=3.05 as=3.05 pd=21.58 ps=21.58

* second stage
XMload1 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 nA, so VC rises at 6 mV/us while the output follows soft-start
XMload2 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload3 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload4 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload5 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload6 VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs VC X VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=6.4 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ weaker than XMdio, so X rests about 60 mV above D and the boost stays off

* compensation
* Rz also cancels the 1.4 Mohm of 1/gm of XMcs, so it is sized with the second-stage current.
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
* which XMbleed absorbs, so PBB stays at VDDA. While VC must rise faster than the 20 nA load
* can charge Cc, the 50 nA tail pulls X down to VSS, XMsense takes part of the diode current
* (XMrest gives it back to X), and the boost sinks about 130 nA from Y and sources as much into VC.
* Boost current never flows through Rz, so VC does not step when it starts. At DC, though, the
* Y sink can only be fed from X through Rz, which holds X low and the boost on until FB is some
* 10 to 20 mV above REF. XMnboff therefore cuts the boost once soft-start is done, so in Run the
* amplifier is linear and has no such second state, and XMnboff2 cuts it in the preset window,
* where its latching would overshoot the duty loop.
* The sensor leaks about 5 nA out of D at ff and 70 C even with X above D, which put 10 mV
* of offset on FB, so XMsensesw also opens its drain once soft-start is done.
XMsense NS X D D sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide and short for a low trip point
XMsensesw NB SSDONEB NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm in soft-start, leakage only after
XMsdp SSDONEB SSDONE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ SSDONE inverter, moves once a wake
XMsdn SSDONEB SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnboff NB SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ far stronger than XMnb
XMnboff2 NB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMnboff
XMrest X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with XMnb
XMpbbk PBB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbb PBB PBB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, so the boost mirrors have a large gain
XMbleed PBB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 11 nA at ff_hot, where the sensor leaks 1 nA
XMlimt LT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ Y sink limit, short so that PB stays light
XMby NY PBB LT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ far stronger than XMpbb, so the limits set both currents
XMny NY NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsy Y NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges Cc without a step across Rz
XMlimv LV PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ VC boost limit, as XMlimt
XMbv VC PBB LV VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up kick
* RUN parks PB at VDDA, and IB alone would need tens of microseconds to bring it down.
* XMkick pulls PB low as RUN rises and lets go once XMtim has charged T past the threshold
* of the NOR gate, some tens of nanoseconds after PB has come down. T then rests at VDDA,
* so the kick draws nothing in Run.
XMtim T PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XCt T VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest plate, 9 fF
XMtrst T RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rearms the kick while RUN is low
XMkp1 KP RUNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR of T and RUNB
XMkp2 K T KP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkn1 K T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkn2 K RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkick PB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, far above the PB diode near its bias

* wire loads
C1 PB VSS 1f
C2 S VSS 1f
C3 D VSS 1f
C4 X VSS 1f
C5 Y VSS 1f
C6 RUNB VSS 1f
C22 PARKB VSS 1f
C23 XR VSS 1f
C24 XRS VSS 1f
C7 NB VSS 1f
C8 PBB VSS 1f
C25 NS VSS 1f
C26 SSDONEB VSS 1f
C9 LT VSS 1f
C10 NY VSS 1f
C11 LV VSS 1f
C12 RZ1 VSS 1f
C13 RZ2 VSS 1f
C14 RZ3 VSS 1f
C15 RZ4 VSS 1f
C16 RZ5 VSS 1f
C17 RZ6 VSS 1f
C18 RZ7 VSS 1f
C19 T VSS 1f
C20 KP VSS 1f
C21 K VSS 1f
.ends fb_ea
