* fb_bias
.subckt fb_bias VDDA VSS IBIAS EN IB_EA IB_SS IB_RAMP IB_CMP IB_CLK

* enable inverter
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ EN moves rarely, size is leakage only
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* input switch opens IBIAS in power-down
XMSW IBIAS EN DIODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 20 nA, leakage below 1 pA off

* reference diode
XMD DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for output resistance, small gate area for a 5 us start
XMOFF DIODE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror gates at VSS in power-down

* unit outputs
XMEA IB_EA DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA unit, same size as the diode
XMSS IB_SS DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA unit
XMRAMP IB_RAMP DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA unit
XMCMP IB_CMP DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA unit
XMCLK IB_CLK DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA unit

* wire loads
CWENB ENB VSS 1f
CWDIODE DIODE VSS 1f
.ends fb_bias
