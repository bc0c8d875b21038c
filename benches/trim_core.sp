frostbuck trim search on the core, with the bias, the clock and the logic
.include $ROOT/ip/fb_bias.spice
.include $ROOT/ip/fb_clock.spice
.include $ROOT/ip/fb_pwm_core.spice
.include $ROOT/ip/fb_trim_logic.spice

* supply
VDDA_SOURCE vdda_source 0 {vdd}
RDDA vdda_source VDDA 0.1

* reference
VREF_SOURCE vref_source 0 0.6
RREF vref_source VREF 10k

* bias current
.include $ROOT/benches/reference.inc

* 1 MHz clock
VCLK clock_source 0 PULSE(0 {vdd} 200n 2n 2n 498n 1u)
RCLK clock_source CLK 1k

* search sequence
* RESET_N rises at 0.2 us and EN at 0.3 us. The 300 ns TRIM_START pulse at 1.3 us
* stays pending until SSDONE rises at 24 us. The ramp's start-up window closes
* about 6 us after EN, but its gate node then settles with a time constant near
* 6 us. SSDONE comes late enough that the peak is within 2 mV of its final value,
* as it is after soft-start in the whole circuit.
VRESET reset_source 0 PWL(0 0 0.2u 0 0.202u {vdd})
VEN en_source 0 PWL(0 0 0.3u 0 0.302u {vdd})
VTRIM_START trim_start_source 0 PWL(0 0 1.3u 0 1.302u {vdd} 1.6u {vdd} 1.602u 0)
VSSDONE ssdone_source 0 PWL(0 0 24u 0 24.002u {vdd})
RRESET reset_source RESET_N 1k
REN en_source EN 1k
RTRIM_START trim_start_source TRIM_START 1k
RSSDONE ssdone_source SSDONE 1k

* error amplifier output
* VC sits near its level in Run behind 1 Mohm, so that the target switch and the
* comparator's kickback meet a node as soft as the amplifier's output.
VVC_SOURCE vc_source 0 0.33
RVC vc_source VC 1Meg

* blocks
XBIAS VDDA 0 IBIAS EN IB_EA IB_SS IB_RAMP IB_CMP IB_CLK fb_bias
XCORE VDDA 0 IB_RAMP IB_CMP RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 VC VREF EN CMP fb_pwm_core
XCLOCK VDDA 0 CLK EN HOLD TRIM TRIM_START PENDING IB_CLK RST CKL fb_clock
XTRIM VDDA 0 CKL CMP EN TRIM_START RESET_N SSDONE CODE0 CODE1 CODE2 CODE3 TRIM HOLD RUN TRIM_DONE
+ PENDING fb_trim_logic
CTRIM_DONE TRIM_DONE 0 5f

* wire loads between blocks
CWIB_EA IB_EA 0 5f
CWIB_SS IB_SS 0 5f
CWIB_RAMP IB_RAMP 0 5f
CWIB_CMP IB_CMP 0 5f
CWIB_CLK IB_CLK 0 5f
CWVC VC 0 5f
CWSSDONE SSDONE 0 5f
CWRST RST 0 5f
CWCKL CKL 0 5f
CWCMP CMP 0 5f
CWTRIM TRIM 0 5f
CWHOLD HOLD 0 5f
CWRUN RUN 0 5f
CWPENDING PENDING 0 5f
CWCODE0 CODE0 0 5f
CWCODE1 CODE1 0 5f
CWCODE2 CODE2 0 5f
CWCODE3 CODE3 0 5f

.csparam vhalf={vdd/2}

.control
save v(xcore.ramp) v(TRIM) v(TRIM_DONE) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
tran 5n 50.1u 0 10n

* A failed measurement keeps the value set here. Each sentinel puts the figure
* it feeds outside every limit, or makes the code read 16 or more.
let first_t = 1
let first_end_t = 1
let done_t = 1
let untrimmed_peak_v = 0
let kept3 = 100
let kept2 = 100
let kept1 = 100
let kept0 = 100
let peak1 = 0
let peak2 = 0
let peak3 = 0
let peak4 = 0

* search, served after SSDONE
meas tran first_t when v(TRIM)=$&vhalf rise=1
meas tran first_end_t when v(TRIM)=$&vhalf fall=1
meas tran done_t when v(TRIM_DONE)=$&vhalf rise=1

* peak in Run before the search
* The window holds the one peak that ends the last full cycle before TRIM rises.
let before_start = first_t - 1.75u
let before_end = first_t - 0.75u
if first_t lt 1
  meas tran untrimmed_peak_v max v(xcore.ramp) from=$&before_start to=$&before_end
end

* kept code and peak in Run after the search
meas tran kept3 find v(CODE3) at=50u
meas tran kept2 find v(CODE2) at=50u
meas tran kept1 find v(CODE1) at=50u
meas tran kept0 find v(CODE0) at=50u
meas tran peak1 max v(xcore.ramp) from=45.25u to=46.25u
meas tran peak2 max v(xcore.ramp) from=46.25u to=47.25u
meas tran peak3 max v(xcore.ramp) from=47.25u to=48.25u
meas tran peak4 max v(xcore.ramp) from=48.25u to=49.25u

* A search that has not ended by 45 us leaves no settled Run to read, so it
* counts as not done and its peak and code are refused.
let search_done = (done_t lt 45u) and (first_end_t lt 45u)
let code = 8*(kept3 gt vhalf) + 4*(kept2 gt vhalf) + 2*(kept1 gt vhalf) + (kept0 gt vhalf)
if (kept3 gt 10) or (kept2 gt 10) or (kept1 gt 10) or (kept0 gt 10)
  let code = 16
end
let peaks = vector(4)
let peaks[0] = peak1
let peaks[1] = peak2
let peaks[2] = peak3
let peaks[3] = peak4
let peak_v = peak4
let drift_mv = (vecmax(peaks) - vecmin(peaks))*1000
if search_done eq 0
  let peak_v = 0
  let code = 16
end
let search_us = (first_end_t - first_t)*1e6
echo "untrimmed_peak_v = $&untrimmed_peak_v"
echo "search_done = $&search_done"
echo "search_us = $&search_us"
echo "code = $&code"
echo "peak_v = $&peak_v"
echo "drift_mv = $&drift_mv"
.endc
.end
