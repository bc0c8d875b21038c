* fb_comparator, the clock-synchronized PWM comparator of "Design of buck converter circuits operating in weak-inversion region", section II, Fig. 9
.subckt fb_comparator VDDA VSS INP INN RST IB EN OUT

* bias and 40 nA tail
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 nA unit
XMTA tail IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, two units
XMTB tail IB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* input pair
* The wells go to VDDA. On the tail, the gate on the target side would load the
* tail with about 2 fF/um2, and 40 nA could not carry the tail up a 1 V/us ramp.
* The ramp then sees 77 fF at 0 V rising to 95 fF at 1 V.
XMPA da INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 um2 each, pair offset sigma 2 mV
XMPB db INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above

* push-pull first stage
* Every matched NMOS is one 1 x 1 um unit, so the pull-down and the half copy
* follow from unit counts alone. Larger units match better but slow the firing
* at 1 V/us and the held decision of a trim search.
XMDA da da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp-side load, w=1 against narrow-width mismatch
XMDB db db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ target-side load, as above
XM7 x db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down, one unit
XM16A pas da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units stacked copy half the ramp side
XM16B pa da pas VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XM4 pa pa VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up mirror input, short to keep pa fast
XM15A x pa VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, two units
XM15B x pa VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* class-AB second stage
* XM13 keeps l=1. At l=0.5 it leaks 35 nA at ff and 70 C, which beats XM12 and
* fires the output with no input at all.
XM13S ys RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while RST is high
XM13 OUT x ys VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold turns on early in the fall of x, narrow for less charge on x
XM12A OUT da os1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ adaptive load, about a seventh of the ramp side
XM12B os1 da os2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM12C os2 da VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* output latch
* OUT pulls x down once it rises, so the comparator holds its decision until the
* next reset, also through the held cycle of a trim search.
XMFA x OUT xf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than XMRX, short for less charge on OUT
XMFB xf rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the latch during the reset, short for less charge on rstb

* reset of both stages
* XMEQ shorts the two loads while the ramp is emptied. Each cycle then starts
* balanced, whatever the last one did, and the target side takes over as soon
* as the ramp passes VC, even at VC = 0.
XMEQ da RST db VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few kohm against 40 nA
XMRX x rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA against the pull-down, 0.18 long against leakage at ff and 70 C
XMRYA OUT RST ry VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ waits for x high, so XM13 is already off
XMRYB ry x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above, short for less charge on x
XMIP rstb RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset inverter, RST edges are 2 ns
XMIN rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* power-down, EN low opens IB and holds x high and OUT low
XMPDB IB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leakage only
XMPDX x EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leakage only
XMPDO OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leakage only
XMENP enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter, long against slow edges
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* wire load
C1 tail VSS 1f
C2 da VSS 1f
C3 db VSS 1f
C4 x VSS 1f
C5 pa VSS 1f
C6 pas VSS 1f
C7 ys VSS 1f
C8 xf VSS 1f
C9 ry VSS 1f
C10 rstb VSS 1f
C11 enb VSS 1f
C12 os1 VSS 1f
C13 os2 VSS 1f
.ends fb_comparator
