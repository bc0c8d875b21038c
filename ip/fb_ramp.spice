* fb_ramp
.subckt fb_ramp VDDA VSS IB EN RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 RAMP

* enable inverter
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ EN moves rarely
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* steering control
XMHP HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic edges, static in Run
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMNP1 NOR1 TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up, twice as wide
XMNP2 FIVEON HOLD NOR1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
XMNN1 FIVEON TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down
XMNN2 FIVEON HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down
XMFP FIVEOFF FIVEON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ complement for the steering pair
XMFN FIVEOFF FIVEON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* reference diode, closed through XMSHORT once started
XMDS DIODETOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ below 1 mV at 20 nA, lets IB rest at VSS in power-down
XMD IB DIODEGATE DIODETOP VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMGA IB FIRST DIODEGATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no current, small for little charge
XMGB GATE SECOND DIODEGATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCIB IB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, damps the second phase
XMPARKIB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ IB starts from VSS and settles from below
XMSHORT IB DONE GATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMGA
XMPARK GATE EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ units off in power-down

* start-up
* GATE carries 2 pF, which 20 nA would take about 100 us to bring down from VDDA. Until
* DONE, a unity-gain buffer drives GATE from IB, so the bias only moves IB. XMD is first a
* diode on IB, then its gate moves to GATE and the loop through the buffer settles GATE
* where XMD carries the bias current, free of the buffer's offset. The timer counts a
* unit current from GATE, so each phase ends a fixed charge after GATE has arrived.
* The buffer is cut off before its tail turns off, because the fall of the tail would
* reach both nodes through its 16 um2 pair, and XMSHORT then makes XMD a diode again.
XMOE TAILTOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ open in power-down
XMOT TAIL OTAOFF TAILTOP VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, slews 2 pF at 1 to 2 V/us
XMO1 MIRROR BUFIN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, so the first phase ends within a few mV
XMO2 BUFOUT BUFFB TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XMO3 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, 8 um2, long because its drain and the output differ by up to 0.6 V
XMO4 BUFOUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMOOFF MIRROR OTAOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps XMO4 off after start-up
XMOPD MIRROR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and in power-down
XMSIN IB DONEB BUFIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens first, small for little charge
XMSFB GATE DONEB BUFFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMSOUT GATE DONEB BUFOUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMTG GATE DONEB TIMERGATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens before XMTF acts, so XMT's change of charge stays off GATE
XMT TIMER TIMERGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 13 nA, starts only as GATE arrives
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, so DONE comes 5 to 9 us after EN
XMTF TIMER DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ finishes the timer at once
XMTR TIMER ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer in power-down
XMI1P DONEB TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high threshold near 1 V, long enough for the slow input once a wake
XMI1N DONEB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMI2P DONE DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, so XMSHORT closes after the buffer is off
XMI2N DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMI3P OTAOFF DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high threshold, turns the buffer off first
XMI3N OTAOFF DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMI4P FIRST TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold near 0.45 V, ends the first phase well before DONE
XMI4N FIRST TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XMI5P SECOND FIRST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ buffer
XMI5N SECOND FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* eight units, on the ramp unless HOLD
* Each group's pair steers its current to the ramp or to VSS. The cascode from GATE keeps
* the units' drains still whatever the pair and the ramp do, so the dump needs no level of
* its own and no charge reaches GATE. While the buffer pulls GATE down at start-up, the
* forming channels draw charge from the drains, which the clamp supplies.
XMU0 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit, 40 um2 for 2.8 % matching
XMU1 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU2 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU3 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU4 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU5 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU6 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU7 DRAIN8 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMCL8 DRAIN8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds DRAIN8 above about -0.5 V, long for little leakage
XMC8 EIGHT GATE DRAIN8 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode, holds DRAIN8 0.3 to 0.45 V below VDDA at every corner
XMSA8 RAMP HOLD EIGHT VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering pair
XMSD8 VSS HOLDB EIGHT VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* five units, on the ramp in Run only
XMU8 DRAIN5 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU9 DRAIN5 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU10 DRAIN5 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU11 DRAIN5 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMU12 DRAIN5 GATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA unit
XMCL5 DRAIN5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMCL8
XMC5 FIVE GATE DRAIN5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the eight-unit cascode
XMSA5 RAMP FIVEOFF FIVE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the eight-unit pair
XMSD5 VSS FIVEON FIVE VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* reset switch
XMRST RAMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 0.25 pF in a few ns of the 20 ns pulse

* fixed capacitor
XC0 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=6.89 l=6.89 $ sets the untrimmed peak near 1.0 V at code 1000 at tt

* trim array
* Each unit is two plates in series, smaller than the smallest single plate, with
* its switch between them. RST empties the middle at every reset, because a floating
* middle drifts below VSS and its junction then clamps the start of each ramp. Every
* unit has its own nodes and switches, so all see the same parasitics.
XCA0_0 RAMP TOP0_0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB0_0 TOP0_0 CODE0 BOT0_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm against 6 fF
XCB0_0 BOT0_0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR0_0 TOP0_0 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, RST moves every cycle
XCA1_0 RAMP TOP1_0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB1_0 TOP1_0 CODE1 BOT1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB1_0 BOT1_0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR1_0 TOP1_0 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA1_1 RAMP TOP1_1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB1_1 TOP1_1 CODE1 BOT1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB1_1 BOT1_1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR1_1 TOP1_1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA2_0 RAMP TOP2_0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB2_0 TOP2_0 CODE2 BOT2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB2_0 BOT2_0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR2_0 TOP2_0 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA2_1 RAMP TOP2_1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB2_1 TOP2_1 CODE2 BOT2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB2_1 BOT2_1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR2_1 TOP2_1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA2_2 RAMP TOP2_2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB2_2 TOP2_2 CODE2 BOT2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB2_2 BOT2_2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR2_2 TOP2_2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA2_3 RAMP TOP2_3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB2_3 TOP2_3 CODE2 BOT2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB2_3 BOT2_3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR2_3 TOP2_3 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_0 RAMP TOP3_0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_0 TOP3_0 CODE3 BOT3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_0 BOT3_0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_0 TOP3_0 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_1 RAMP TOP3_1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_1 TOP3_1 CODE3 BOT3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_1 BOT3_1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_1 TOP3_1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_2 RAMP TOP3_2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_2 TOP3_2 CODE3 BOT3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_2 BOT3_2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_2 TOP3_2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_3 RAMP TOP3_3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_3 TOP3_3 CODE3 BOT3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_3 BOT3_3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_3 TOP3_3 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_4 RAMP TOP3_4 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_4 TOP3_4 CODE3 BOT3_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_4 BOT3_4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_4 TOP3_4 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_5 RAMP TOP3_5 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_5 TOP3_5 CODE3 BOT3_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_5 BOT3_5 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_5 TOP3_5 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_6 RAMP TOP3_6 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_6 TOP3_6 CODE3 BOT3_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_6 BOT3_6 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_6 TOP3_6 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCA3_7 RAMP TOP3_7 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMB3_7 TOP3_7 CODE3 BOT3_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XCB3_7 BOT3_7 VSS sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ unit half
XMR3_7 TOP3_7 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* wire loads
CWENB ENB VSS 1f
CWHOLDB HOLDB VSS 1f
CWNOR1 NOR1 VSS 1f
CWFIVEON FIVEON VSS 1f
CWFIVEOFF FIVEOFF VSS 1f
CWGATE GATE VSS 1f
CWDIODETOP DIODETOP VSS 1f
CWDIODEGATE DIODEGATE VSS 1f
CWFIRST FIRST VSS 1f
CWSECOND SECOND VSS 1f
CWTAILTOP TAILTOP VSS 1f
CWTAIL TAIL VSS 1f
CWMIRROR MIRROR VSS 1f
CWBUFIN BUFIN VSS 1f
CWBUFFB BUFFB VSS 1f
CWBUFOUT BUFOUT VSS 1f
CWTIMER TIMER VSS 1f
CWTIMERGATE TIMERGATE VSS 1f
CWDONEB DONEB VSS 1f
CWDONE DONE VSS 1f
CWOTAOFF OTAOFF VSS 1f
CWDRAIN8 DRAIN8 VSS 1f
CWEIGHT EIGHT VSS 1f
CWDRAIN5 DRAIN5 VSS 1f
CWFIVE FIVE VSS 1f
CWTOP0_0 TOP0_0 VSS 1f
CWBOT0_0 BOT0_0 VSS 1f
CWTOP1_0 TOP1_0 VSS 1f
CWBOT1_0 BOT1_0 VSS 1f
CWTOP1_1 TOP1_1 VSS 1f
CWBOT1_1 BOT1_1 VSS 1f
CWTOP2_0 TOP2_0 VSS 1f
CWBOT2_0 BOT2_0 VSS 1f
CWTOP2_1 TOP2_1 VSS 1f
CWBOT2_1 BOT2_1 VSS 1f
CWTOP2_2 TOP2_2 VSS 1f
CWBOT2_2 BOT2_2 VSS 1f
CWTOP2_3 TOP2_3 VSS 1f
CWBOT2_3 BOT2_3 VSS 1f
CWTOP3_0 TOP3_0 VSS 1f
CWBOT3_0 BOT3_0 VSS 1f
CWTOP3_1 TOP3_1 VSS 1f
CWBOT3_1 BOT3_1 VSS 1f
CWTOP3_2 TOP3_2 VSS 1f
CWBOT3_2 BOT3_2 VSS 1f
CWTOP3_3 TOP3_3 VSS 1f
CWBOT3_3 BOT3_3 VSS 1f
CWTOP3_4 TOP3_4 VSS 1f
CWBOT3_4 BOT3_4 VSS 1f
CWTOP3_5 TOP3_5 VSS 1f
CWBOT3_5 BOT3_5 VSS 1f
CWTOP3_6 TOP3_6 VSS 1f
CWBOT3_6 BOT3_6 VSS 1f
CWTOP3_7 TOP3_7 VSS 1f
CWBOT3_7 BOT3_7 VSS 1f
.ends fb_ramp
