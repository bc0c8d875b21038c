* fb_softstart
.subckt fb_softstart VDDA VSS IB RUN SS SSDONE

* run inverter
XMRP RUNB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sees logic edges only
XMRN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* charging current, half a unit
XMD IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 20 nA unit
XMOUT SS IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the length gives 10 nA

* soft-start capacitor and discharge
XCSS SS VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF, 10 nA gives 15 mV/us, VREF in 40 us
XMDIS SS RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties 0.66 pF in well under 1 us, long to cut leakage

* done detector
* The first inverter sees the slow SS edge, so both devices are long to limit the
* crossbar current, and the weak PMOS places the threshold near 0.8 V.
XMT1P DONEB SS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up lowers the threshold
XMT1N DONEB SS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossbar current
XMT2P SSDONE DONEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second stage sharpens the slow edge
XMT2N SSDONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* wire loads
CWRUNB RUNB VSS 1f
CWIB IB VSS 1f
CWDONEB DONEB VSS 1f
.ends fb_softstart
