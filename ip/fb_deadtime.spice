* fb_deadtime
.subckt fb_deadtime VDDA VSS RST CMP RUN POWER GPS GNS PON NON READY PWM

* No PMOS is shorter than 0.18 um. Off at ff and 70 C, the kit's pfet_01v8 leaks about
* 30 nA per um at 0.15 um and some 50 times less at 0.18 um, which costs only 6 % of drive.

* PWM latch, set by RST and cleared by CMP
XMQ1P Q1HEAD CMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR, minimum for the 1 MHz toggle
XMQ2P PWM PWMB Q1HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMQ1N PWM CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMQ2N PWM PWMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMQ3P Q3HEAD RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR, minimum for the 1 MHz toggle
XMQ4P PWMB PWM Q3HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMQ3N PWMB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMQ4N PWMB PWM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* ready latch
* The high side waits for the first CMP rise after RUN, which proves that the
* ramp and the comparator have their bias.
XMRUNP RUNB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ RUN moves rarely
XMRUNN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMY1P Y1HEAD RUNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of the ready latch
XMY2P READY READYB Y1HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMY1N READY RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMY2N READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMY3P Y3HEAD CMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of the ready latch
XMY4P READYB READY Y3HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMY3N READYB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMY4N READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* gate sensing
XMSNP GNOFF GNS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up puts the threshold near 0.5 V, so GN is well off
XMSNN GNOFF GNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, as above
XMSPP GPOFFB GPS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up puts the threshold near 1.3 V, so GP is well off
XMSPN GPOFFB GPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down, as above

* high-side request, PWM and POWER and the low side off
* POWER follows READY once the preset window is over, so the PWM latch runs while both
* power FETs are still off.
XMH1P PONB PWM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND3, minimum
XMH2P PONB POWER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMH3P PONB GNOFF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMH1N PONB PWM H1MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice as wide
XMH2N H1MID POWER H2MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMH3N H2MID GNOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMH4P PON PONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the first driver gate and its wire
XMH4N PON PONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* low-side request, PWM low and POWER and the high side off
XML1P NONB PWMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND3, minimum
XML2P NONB POWER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XML3P NONB GPOFF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XML1N NONB PWMB L1MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice as wide
XML2N L1MID POWER L2MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XML3N L2MID GPOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XML4P NON NONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the first driver gate and its wire
XML4N NON NONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMGOP GPOFF GPOFFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ GPOFF is high once GP is above the sense threshold
XMGON GPOFF GPOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* wire loads
CWQ1HEAD Q1HEAD VSS 1f
CWQ3HEAD Q3HEAD VSS 1f
CWPWMB PWMB VSS 1f
CWRUNB RUNB VSS 1f
CWY1HEAD Y1HEAD VSS 1f
CWY3HEAD Y3HEAD VSS 1f
CWREADYB READYB VSS 1f
CWGNOFF GNOFF VSS 1f
CWGPOFFB GPOFFB VSS 1f
CWGPOFF GPOFF VSS 1f
CWPONB PONB VSS 1f
CWH1MID H1MID VSS 1f
CWH2MID H2MID VSS 1f
CWNONB NONB VSS 1f
CWL1MID L1MID VSS 1f
CWL2MID L2MID VSS 1f
.ends fb_deadtime
