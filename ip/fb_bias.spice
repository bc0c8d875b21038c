* fb_bias
.subckt fb_bias VDDA VSS IBIAS EN IB_EA IB_SS IB_RAMP IB_CMP IB_CLK

* enable inverter
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ EN moves rarely, size is leakage only
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* input switch opens IBIAS in power-down
XMSW IBIAS EN DIODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 20 nA, leakage below 1 pA off

* reference diode
* Four units, two in series and two in parallel, keep the unit's W/L with four
* times its area, so the diode adds little to each output's spread.
XMDA1 DIODE DIODE DIODEA VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, upper half of a stack
XMDA2 DIODEA DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, lower half
XMDB1 DIODE DIODE DIODEB VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, second stack
XMDB2 DIODEB DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XMOFF DIODE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror gates at VSS in power-down

* unit outputs
XMEA IB_EA DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 um2 for 1.8 % sigma, long for moderate inversion
XMSS IB_SS DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMRAMP IB_RAMP DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMCMP IB_CMP DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMCLK IB_CLK DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* start-up one-shot
* DIODE carries about 180 um2 of gate, which 20 nA alone brings up only after about
* 20 us. XMPULL pulls it up from EN until XMTIMER, a copy of the mirror about 80 units
* wide, has emptied TIMER, which happens as DIODE nears its final level. XMTIMER then
* holds TIMER at VSS with no drain voltage, so nothing flows once the window has
* closed and the diode settles alone from near its level.
XMPRE TIMER EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fills TIMER in power-down
XCTIMER TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, the smallest plate, so the window closes as DIODE arrives
XMTIMER TIMER DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide and short to empty TIMER near the final level, 1 um2 of gate
XMKP1 KICKB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND of EN and TIMER, long for the slow TIMER edge
XMKP2 KICKB TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMKN1 KICKB EN KICKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMKN2 KICKN TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMPULL DIODE KICKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 to 0.8 uA, long so that DIODE rises slowly enough to stop near its level

* wire loads
CWENB ENB VSS 1f
CWDIODE DIODE VSS 1f
CWDIODEA DIODEA VSS 1f
CWDIODEB DIODEB VSS 1f
CWTIMER TIMER VSS 1f
CWKICKB KICKB VSS 1f
CWKICKN KICKN VSS 1f
.ends fb_bias
