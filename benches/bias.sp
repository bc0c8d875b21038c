fb_bias bench, start from power-down with each block's input diode as load
.include $ROOT/ip/frostbuck.spice

* supply
VDDA_SOURCE vdda_source 0 {vdd}
RDDA vdda_source VDDA 0.1

* bias current
.include $ROOT/benches/reference.inc

* sequence
* EN is low until 2 us, so the first 2 us show the power-down current.
VEN en_source 0 PWL(0 0 2u 0 2.002u {vdd})
REN en_source EN 1k

* block
XDUT VDDA 0 IBIAS EN IB_EA IB_SS IB_RAMP IB_CMP IB_CLK fb_bias

* wire loads between blocks
CWIB_EA IB_EA 0 5f
CWIB_SS IB_SS 0 5f
CWIB_RAMP IB_RAMP 0 5f
CWIB_CMP IB_CMP 0 5f
CWIB_CLK IB_CLK 0 5f

* input diodes of the blocks fed
* Each sense source sits between a block's diode and the bias pin, so it reads the
* current that the output sinks.
VSENSE_EA EA_DIODE IB_EA 0
XEA_DIODE1 EA_DIODE EA_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb_ea's PB diode, four units
XEA_DIODE2 EA_DIODE EA_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEA_DIODE3 EA_DIODE EA_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEA_DIODE4 EA_DIODE EA_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VSENSE_SS SS_DIODE IB_SS 0
XSS_DIODE SS_DIODE SS_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb_softstart's diode
VSENSE_RAMP RAMP_DIODE IB_RAMP 0
XRAMP_DIODE RAMP_DIODE RAMP_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fb_ramp's diode
VSENSE_CMP CMP_DIODE IB_CMP 0
XCMP_DIODE CMP_DIODE CMP_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fb_comparator's diode
VSENSE_CLK CLK_DIODE IB_CLK 0
XCLK_DIODE CLK_DIODE CLK_DIODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fb_clock's diode

.control
save i(VDDA_SOURCE) i(VBIAS_RAIL) i(VSENSE_EA) i(VSENSE_SS) i(VSENSE_RAMP) i(VSENSE_CMP) i(VSENSE_CLK) v(xdut.diode)
tran 2n 42u 0 20n

* power-down current, VDDA and the reference pin
meas tran idda_off avg i(VDDA_SOURCE) from=0.5u to=1.9u
meas tran ibias_off avg i(VBIAS_RAIL) from=0.5u to=1.9u
let off_na = -(idda_off + ibias_off)*1e9

* final currents, mean of the last 2 us
meas tran ea_end avg i(VSENSE_EA) from=40u to=42u
meas tran ss_end avg i(VSENSE_SS) from=40u to=42u
meas tran ramp_end avg i(VSENSE_RAMP) from=40u to=42u
meas tran cmp_end avg i(VSENSE_CMP) from=40u to=42u
meas tran clk_end avg i(VSENSE_CLK) from=40u to=42u

* current after start-up, VDDA less what the five outputs pass
meas tran idda_end avg i(VDDA_SOURCE) from=40u to=42u
let idle_na = -idda_end*1e9 - (ea_end + ss_end + ramp_end + cmp_end + clk_end)*1e9

* start time
* For each output, the last time point outside 2 % of its final value, taken
* from EN rising; the slowest output gives start_us.
let en_t = 2u
let late_ea = vecmax(time * (abs(i(VSENSE_EA)/ea_end - 1) gt 0.02))
let late_ss = vecmax(time * (abs(i(VSENSE_SS)/ss_end - 1) gt 0.02))
let late_ramp = vecmax(time * (abs(i(VSENSE_RAMP)/ramp_end - 1) gt 0.02))
let late_cmp = vecmax(time * (abs(i(VSENSE_CMP)/cmp_end - 1) gt 0.02))
let late_clk = vecmax(time * (abs(i(VSENSE_CLK)/clk_end - 1) gt 0.02))
let lates = vector(5)
let lates[0] = late_ea
let lates[1] = late_ss
let lates[2] = late_ramp
let lates[3] = late_cmp
let lates[4] = late_clk
let start_us = (vecmax(lates) - en_t)*1e6

let ib_ea_na = ea_end*1e9
let ib_ss_na = ss_end*1e9
let ib_ramp_na = ramp_end*1e9
let ib_cmp_na = cmp_end*1e9
let ib_clk_na = clk_end*1e9
echo "ib_ea_na = $&ib_ea_na"
echo "ib_ss_na = $&ib_ss_na"
echo "ib_ramp_na = $&ib_ramp_na"
echo "ib_cmp_na = $&ib_cmp_na"
echo "ib_clk_na = $&ib_clk_na"
echo "start_us = $&start_us"
echo "off_na = $&off_na"
echo "idle_na = $&idle_na"
.endc
.end
