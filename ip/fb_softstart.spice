* fb_softstart
.subckt fb_softstart VDDA VSS IB RUN READY FB SS SSDONE PARK PRESET POWER

* run inverter
XMRP RUNB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sees logic edges only
XMRN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* charging current, half a unit
XMD IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 20 nA unit
XMOUT STEER IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the length gives 10 nA

* tracking clamp
* Until SSDONE the charging current is steered away from SS once SS runs some 45 mV ahead
* of FB, so the loop never lags soft-start by more than that and the output does not
* overshoot when SS passes VREF. XMCHG is 4 times XMDUMP, which sets the 45 mV.
XMCHG SS SS STEER STEER sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges SS
XMDUMP DUMP FB STEER STEER sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the current once SS leads FB
XMDSW DUMP SSDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ releases the clamp at SSDONE
XMDNP SSDONEB SSDONE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ SSDONE inverter
XMDNN SSDONEB SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* soft-start capacitor
XCSS SS VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF, 10 nA gives 15 mV/us, VREF in 40 us

* start-up timers
* Two unit currents into MIM capacitors time the start from RUN. For the first 5 us the
* amplifier starts with VC and its first stage parked (PARK). Then, once the comparator has
* fired (READY), the power FETs stay off while the amplifier sets VC from the PWM latch's
* duty (PRESET), so that forced conduction starts near 20 us with VC where it holds the output.
XMTIM1 TIMER1 IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA, as the soft-start source
XCTIM1 TIMER1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ 71 fF reaches the detector in about 5 us
XMTDIS1 TIMER1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rearms the timer while RUN is low
XMTIM TIMER IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA
XCTIM TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.32 pF reaches the detector in about 20 us
XMTDIS TIMER RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* timer detectors
* Each first inverter sees a slow timer edge, so it is long on both sides, as the done
* detector below.
XMV1P STARTEDB TIMER1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up lowers the threshold
XMV1N STARTEDB TIMER1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossbar current
XMV2P STARTED STARTEDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the slow edge
XMV2N STARTED STARTEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMW1P TIMEDB TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMV1P
XMW1N TIMEDB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMV1N
XMW2P TIMED TIMEDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the slow edge
XMW2N TIMED TIMEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* PARK, not both RUN and started
XMH1P PARK RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND of RUN and STARTED
XMH2P PARK STARTED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMH1N PARK RUN H1MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack, twice as wide
XMH2N H1MID STARTED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above

* PRESET, READY and started and not timed
XMP1P PRESETB READY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND3
XMP2P PRESETB STARTED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMP4P PRESETB TIMEDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMP1N PRESETB READY P1MID VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack, three times as wide
XMP2N P1MID STARTED P2MID VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as above
XMP5N P2MID TIMEDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as above
XMP3P PRESET PRESETB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter
XMP3N PRESET PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* POWER, READY and timed
XMQ1P POWERB READY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND of READY and TIMED
XMQ2P POWERB TIMED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMQ1N POWERB READY Q1MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack, twice as wide
XMQ2N Q1MID TIMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
XMQ3P POWER POWERB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter
XMQ3N POWER POWERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* SS held at FB until the power FETs start
* SS follows FB through power-down, a search and the preset window, so soft-start begins
* from the output's own level. A step of SS at READY would also throw the amplifier's first
* stage off balance through the input device's channel charge.
XMHOLD FB POWERB SS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of kohm against 0.66 pF

* done detector
* The first inverter sees the slow SS edge, so both devices are long to limit the
* crossbar current, and the weak PMOS lowers the threshold. SS already sits at FB in the
* preset window, so SSDONE waits for POWER as well, which keeps the amplifier's slew boost
* and the trim logic's requests waiting through the window.
* SS sits at FB, mid-swing, through power-down and a search, so the pull-up is cut while RUN
* is low. RUNB, not POWERB, gates it, so DONEB is high well before POWER rises and SSDONE
* cannot glitch at that edge.
XMT1H T1TOP RUNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ header, small beside the l=20 pull-up
XMT1P DONEB SS T1TOP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up lowers the threshold
XMT1N DONEB SS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossbar current
XMT2P T2MID DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR with POWERB sharpens the slow edge
XMT3P SSDONE POWERB T2MID VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack, twice as wide
XMT2N SSDONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMT3N SSDONE POWERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* wire loads
CWRUNB RUNB VSS 1f
CWIB IB VSS 1f
CWSTEER STEER VSS 1f
CWDUMP DUMP VSS 1f
CWSSDONEB SSDONEB VSS 1f
CWDONEB DONEB VSS 1f
CWTIMER TIMER VSS 1f
CWTIMER1 TIMER1 VSS 1f
CWPARKEDB STARTEDB VSS 1f
CWPARKED STARTED VSS 1f
CWH1MID H1MID VSS 1f
CWP2MID P2MID VSS 1f
CWTIMEDB TIMEDB VSS 1f
CWTIMED TIMED VSS 1f
CWPRESETB PRESETB VSS 1f
CWP1MID P1MID VSS 1f
CWPOWERB POWERB VSS 1f
CWQ1MID Q1MID VSS 1f
CWT2MID T2MID VSS 1f
CWT1TOP T1TOP VSS 1f
.ends fb_softstart
