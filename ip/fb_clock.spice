* fb_clock
.subckt fb_clock VDDA VSS CLK EN HOLD TRIM TRIM_START PENDING IB RST CKL

* No PMOS is shorter than 0.18 um. Off at ff and 70 C, the kit's pfet_01v8 leaks about
* 30 nA per um at 0.15 um and some 50 times less at 0.18 um, which costs only 6 % of drive.

* enable gate
XMG1P CLKGB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ CLK has 2 ns edges, minimum size is cheapest
XMG2P CLKGB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMG1N CLKGB CLK GATEMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMG2N GATEMID EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMCP CLKG CLKGB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast edge, minimum size
XMCN CLKG CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMEP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ EN moves rarely
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* starving bias
XMBP IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 20 nA unit
XMBM BIASN IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the unit into the NMOS diode
XMBN BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS diode for the pull-down starving devices

* delay stages
* Every slow edge is a rising edge limited to 160 nA, and the stage that reads it
* is starved on its own pull-up, so its crossbar current stays near 160 nA.
XMS1P S1HEAD CLKGB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start delay, about 8 ns
XMS1H DELAY1 IB S1HEAD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, 160 nA, next to the output so no charge is shared
XMS1N DELAY1 CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast pull-down
XMS2P S2HEAD DELAY1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sharp fall once DELAY1 passes the NMOS threshold
XMS2H DELAY1B IB S2HEAD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, 160 nA, next to the output so no charge is shared
XMS2N DELAY1B DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast pull-down
XMS3P S3HEAD DELAY1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
XMS3H DELAY2 IB S3HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units, 40 nA, sets the pulse width
XMS3N DELAY2 DELAY1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast pull-down
XMS4P S4HEAD DELAY2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sharp fall at the end of the pulse
XMS4H DELAY2B IB S4HEAD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, 160 nA, next to the output so no charge is shared
XMS4N DELAY2B DELAY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast pull-down
XMS5P STOP DELAY2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sharp rise at the end of the pulse
XMS5T STOP BIASN S5TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units limit crossbar on the slow rise of DELAY2B
XMS5N S5TAIL DELAY2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch

* power-down holders
XMH1 DELAY1B EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ no floating node while the bias is off
XMH2 DELAY2B EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMH3 STOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* pulse gate, RST is high after DELAY1B falls, before STOP rises, unless HOLD
XMR1P R1HEAD DELAY1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high stack, twice as wide
XMR2P R2HEAD HOLD R1HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMR3P PULSE STOP R2HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
XMR1N PULSE DELAY1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down
XMR2N PULSE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down
XMR3N PULSE STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR pull-down

* reset driver
XMD1P PULSEB PULSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sharp input edges only
XMD1N PULSEB PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMD2P RST PULSEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives about 30 fF in about 2 ns
XMD2N RST PULSEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above

* logic clock enable, latched while CLKG is low
XMQ1P REQMID TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ NOR of the three requests, static in Run
XMQ2P REQMID2 PENDING REQMID VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three-high stack, three times as wide
XMQ3P REQB TRIM_START REQMID2 VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as above
XMQ1N REQB TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMQ2N REQB PENDING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMQ3N REQB TRIM_START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XML1P L1HEAD REQB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked inverter, transparent while CLKG is low
XML2P ENLATCH CLKG L1HEAD VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XML2N ENLATCH CLKGB L1TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XML1N L1TAIL REQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMK1P ENLATCHB ENLATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter
XMK1N ENLATCHB ENLATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter
XMK2P ENLATCH ENLATCHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, overridden by the clocked inverter
XMK2N ENLATCH ENLATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* logic clock gate
XMA1P CKLB CLKG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, static output in Run
XMA2P CKLB ENLATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMA1N CKLB CLKG A1MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMA2N A1MID ENLATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMA3P CKL CKLB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the logic clock input
XMA3N CKL CKLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* wire loads
CWCLKGB CLKGB VSS 1f
CWGATEMID GATEMID VSS 1f
CWCLKG CLKG VSS 1f
CWENB ENB VSS 1f
CWBIASN BIASN VSS 1f
CWDELAY1 DELAY1 VSS 1f
CWDELAY1B DELAY1B VSS 1f
CWDELAY2 DELAY2 VSS 1f
CWDELAY2B DELAY2B VSS 1f
CWSTOP STOP VSS 1f
CWS1HEAD S1HEAD VSS 1f
CWS2HEAD S2HEAD VSS 1f
CWS3HEAD S3HEAD VSS 1f
CWS4HEAD S4HEAD VSS 1f
CWS5TAIL S5TAIL VSS 1f
CWR1HEAD R1HEAD VSS 1f
CWR2HEAD R2HEAD VSS 1f
CWPULSE PULSE VSS 1f
CWPULSEB PULSEB VSS 1f
CWREQMID REQMID VSS 1f
CWREQMID2 REQMID2 VSS 1f
CWREQB REQB VSS 1f
CWL1HEAD L1HEAD VSS 1f
CWL1TAIL L1TAIL VSS 1f
CWENLATCH ENLATCH VSS 1f
CWENLATCHB ENLATCHB VSS 1f
CWCKLB CKLB VSS 1f
CWA1MID A1MID VSS 1f
.ends fb_clock
