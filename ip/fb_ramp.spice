* fb_ramp
.subckt fb_ramp VDDA VSS IB RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 RAMP

* source control
XMHP HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic edges, static in Run
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
XMNP1 NOR1 TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up of the NOR, twice as wide
XMNP2 FIVEON HOLD NOR1 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
XMNN1 FIVEON TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down
XMNN2 FIVEON HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down

* reference diode
XMD IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 like each unit, for matching

* eight units, on unless HOLD
XMU0 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU1 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU2 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU3 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU4 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU5 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU6 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMU7 EIGHT IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit, 20 um2 for 1 % matching
XMSA EIGHT HOLDB RAMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold passes a 1.0 V ramp at 1.62 V

* five units, off in a search
XMU8 FIVE IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit
XMU9 FIVE IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit
XMU10 FIVE IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit
XMU11 FIVE IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit
XMU12 FIVE IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA unit
XMSB FIVE FIVEON RAMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the eight-unit switch

* reset switch
XMRST RAMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 0.3 pF in a few ns of the 20 ns pulse

* fixed capacitor
XC0 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ sets the peak near 1.0 V at code 1000

* trim array
XMB0 PLATE0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm against tens of fF
XCB0_0 RAMP PLATE0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XMB1 PLATE1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm against tens of fF
XCB1_0 RAMP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB1_1 RAMP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XMB2 PLATE2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm against tens of fF
XCB2_0 RAMP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB2_1 RAMP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB2_2 RAMP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB2_3 RAMP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XMB3 PLATE3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few kohm against tens of fF
XCB3_0 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_1 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_2 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_3 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_4 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_5 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_6 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF
XCB3_7 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit 9.2 fF

* wire loads
CWHOLDB HOLDB VSS 1f
CWNOR1 NOR1 VSS 1f
CWFIVEON FIVEON VSS 1f
CWIB IB VSS 1f
CWEIGHT EIGHT VSS 1f
CWFIVE FIVE VSS 1f
CWPLATE0 PLATE0 VSS 1f
CWPLATE1 PLATE1 VSS 1f
CWPLATE2 PLATE2 VSS 1f
CWPLATE3 PLATE3 VSS 1f
.ends fb_ramp
