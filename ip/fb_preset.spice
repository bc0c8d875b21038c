* fb_preset
.subckt fb_preset VDDA VSS PARK PWM PRESET FB MID VC FBA

* preset inverter
XMIP PRESETB PRESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PRESET moves twice a wake
XMIN PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* PWM input, open outside the preset window
XMSN PWM PRESET PWMIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate, a few kohm against 1.5 Mohm
XMSP PWM PRESETB PWMIN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above

* duty filter
* The latch's duty scaled by 2/3, as the divider scales VOS, through two poles near 80 kHz,
* so that 1 MHz ripple reaches FBA at about 5 mV while the duty loop crosses near 50 kHz.
XRIN1 PWMIN RIN1 VSS sky130_fd_pr__res_high_po_0p35 l=538.5 $ 500 kohm segments
XRIN2 RIN1 RIN2 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRIN3 RIN2 DUTY VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRLOW1 DUTY RLOW1 VSS sky130_fd_pr__res_high_po_0p35 l=538.5 $ twice the input string, for the 2/3 ratio
XRLOW2 RLOW1 RLOW2 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRLOW3 RLOW2 RLOW3 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRLOW4 RLOW3 RLOW4 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRLOW5 RLOW4 RLOW5 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XRLOW6 RLOW5 RLOW6 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XMLOW RLOW6 PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the string outside the window
XCDUTY DUTY VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF on 1 Mohm, first pole
XROUT1 DUTY ROUT1 VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XROUT2 ROUT1 DUTYF VSS sky130_fd_pr__res_high_po_0p35 l=538.5
XCDUTYF DUTYF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF on 1 Mohm, second pole

* filter preset
* Both filter nodes wait at FB while PARK is high, so the duty loop starts with no false error
* while the filter would otherwise charge up from 0 V.
XMHD1 FB PARK DUTY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of kohm against 2 pF
XMHD2 FB PARK DUTYF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* amplifier input select, the filtered duty in the window and FB outside it
XMFB FB PRESETB FBA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes 0.6 V with 1 V of overdrive
XMDUTY DUTYF PRESET FBA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* coarse preset of VC
* Through power-down and the first microseconds after RUN (PARK), VC is parked at MID, a
* third of VOS, which lies within about 0.07 V of where forced conduction holds the output
* at any supply. The duty loop then has only that much left to correct.
XMVC MID PARK VC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of kohm beside the 200 kohm of MID

* wire loads
CWPRESETB PRESETB VSS 1f
CWPWMIN PWMIN VSS 1f
CWRIN1 RIN1 VSS 1f
CWRIN2 RIN2 VSS 1f
CWRLOW1 RLOW1 VSS 1f
CWRLOW2 RLOW2 VSS 1f
CWRLOW3 RLOW3 VSS 1f
CWRLOW4 RLOW4 VSS 1f
CWRLOW5 RLOW5 VSS 1f
CWROUT1 ROUT1 VSS 1f
CWRLOW6 RLOW6 VSS 1f
CWDUTYF DUTYF VSS 1f
.ends fb_preset
