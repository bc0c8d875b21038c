fb_ramp bench in fb_pwm_core, with fb_bias and fb_clock
.include $ROOT/ip/fb_bias.spice
.include $ROOT/ip/fb_clock.spice
.include $ROOT/ip/fb_pwm_core.spice

* supply
VDDA_SOURCE vdda_source 0 {vdd}
RDDA vdda_source vdda 0.1
VCORE_SENSE vdda vdda_core 0

* bias current
.include $ROOT/benches/reference.inc

* 1 MHz clock, rising edges at 1 us and every 1 us after
VCLK clock_source 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
RCLK clock_source clk 1k

* sequence
* EN rises at 0.5 us. The code stays at 1000 until 20 us, then holds 0, 1, 14 and 15
* for three cycles each and returns to 1000 at 32 us. TRIM is high from 34 to 41 us,
* with held cycles from 36 to 37 us and from 39 to 40 us. Every change is at a rising
* clock edge, as the logic makes it.
VEN en_source 0 PWL(0 0 0.5u 0 0.502u {vdd})
REN en_source en 1k
VTRIM trim_source 0 PWL(0 0 34u 0 34.002u {vdd} 41u {vdd} 41.002u 0)
RTRIM trim_source trim 1k
VHOLD hold_source 0 PWL(0 0 36u 0 36.002u {vdd} 37u {vdd} 37.002u 0 39u 0 39.002u {vdd} 40u {vdd} 40.002u 0)
RHOLD hold_source hold 1k
VCODE3 code3_source 0 PWL(0 {vdd} 20u {vdd} 20.002u 0 26u 0 26.002u {vdd})
RCODE3 code3_source code3 1k
VCODE2 code2_source 0 PWL(0 0 26u 0 26.002u {vdd} 32u {vdd} 32.002u 0)
RCODE2 code2_source code2 1k
VCODE1 code1_source 0 PWL(0 0 26u 0 26.002u {vdd} 32u {vdd} 32.002u 0)
RCODE1 code1_source code1 1k
VCODE0 code0_source 0 PWL(0 0 23u 0 23.002u {vdd} 26u {vdd} 26.002u 0 29u 0 29.002u {vdd} 32u {vdd} 32.002u 0)
RCODE0 code0_source code0 1k
VPENDING pending 0 0
VTRIM_START trim_start 0 0

* targets
VVC_SOURCE vc_source 0 0.5
RVC vc_source vc 10k
VREF_SOURCE vref_source 0 0.6
RREF vref_source vref 10k

* blocks
XBIAS vdda 0 ibias en ib_ea ib_ss ib_ramp ib_cmp ib_clk fb_bias
XCLOCK vdda 0 clk en hold trim trim_start pending ib_clk rst ckl fb_clock
XCORE vdda_core 0 ib_ramp ib_cmp rst trim hold code0 code1 code2 code3 vc vref en cmp fb_pwm_core
CIB_EA ib_ea 0 5f
CIB_SS ib_ss 0 5f
CIB_RAMP ib_ramp 0 5f
CIB_CMP ib_cmp 0 5f
CIB_CLK ib_clk 0 5f
CRST rst 0 5f
CCKL ckl 0 5f
CCMP cmp 0 5f
CTRIM trim 0 5f
CHOLD hold 0 5f
CCODE0 code0 0 5f
CCODE1 code1 0 5f
CCODE2 code2 0 5f
CCODE3 code3 0 5f
CVC vc 0 5f
CEN en 0 5f

* unit current monitor
* A copy of one unit outside the core reads the unit current at any time. Its gate
* follows the core's gate node measured from VDDA, through a 0.1 us filter that hides
* switching spikes, and it sits on the clean supply so that no supply bounce reaches it.
EMONITOR monitor_source vdda_source xcore.xramp.gate vdda 1
RMONITOR monitor_source monitor_gate 1Meg
XMONITOR monitor_drain monitor_gate vdda_source vdda_source sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMONITOR_DRAIN monitor_drain 0 {vdd-0.4}

.control
save v(xcore.ramp) v(xcore.xramp.gate) i(vmonitor_drain) i(vcore_sense)
tran 0.5n 45.1u 0 2n

* start-up
let unit_current = i(vmonitor_drain)
meas tran unit_final avg unit_current from=42u to=45u
let settle_error = abs(unit_current/unit_final - 1) - 0.05
meas tran settled when settle_error=0 cross=last from=0.5u to=45u

* peaks, each cycle from after its reset to just past the next one
meas tran peak_a max v(xcore.ramp) from=14.05u to=15.02u
meas tran peak_b max v(xcore.ramp) from=15.05u to=16.02u
meas tran peak_c max v(xcore.ramp) from=16.05u to=17.02u
meas tran peak_d max v(xcore.ramp) from=17.05u to=18.02u
meas tran peak_e max v(xcore.ramp) from=18.05u to=19.02u
meas tran peak_code0 max v(xcore.ramp) from=21.05u to=22.02u
meas tran peak_code1 max v(xcore.ramp) from=24.05u to=25.02u
meas tran peak_code14 max v(xcore.ramp) from=27.05u to=28.02u
meas tran peak_code15 max v(xcore.ramp) from=30.05u to=31.02u
meas tran peak_f max v(xcore.ramp) from=42.05u to=43.02u
meas tran peak_g max v(xcore.ramp) from=43.05u to=44.02u
meas tran peak_h max v(xcore.ramp) from=44.05u to=45.02u

* first held cycle, and the second for repeatability
meas tran held_peak find v(xcore.ramp) at=36.02u
meas tran held_decision find v(xcore.ramp) at=36.52u
meas tran held_second find v(xcore.ramp) at=39.52u

* gate node from before TRIM rises to the end
meas tran gate_before find v(xcore.xramp.gate) at=33.99u
meas tran gate_max max v(xcore.xramp.gate) from=33.99u to=45.1u
meas tran gate_min min v(xcore.xramp.gate) from=33.99u to=45.1u

* supply in Run and in power-down
meas tran core_current avg i(vcore_sense) from=14u to=19u
meas tran core_pd avg i(vcore_sense) from=0.1u to=0.45u

let startup_us = (settled - 0.5u)*1e6
let peak_v = peak_e
let peak_code0_v = peak_code0
let peak_code15_v = peak_code15
let step_code0_pct = (peak_code0 - peak_code1)/peak_code0*100
let step_code15_pct = (peak_code14 - peak_code15)/peak_code14*100
let held_ratio = held_decision/peak_e
let kick_up = gate_max - gate_before
let kick_down = gate_before - gate_min
let kick_mv = kick_up*1e3
if kick_down > kick_up
  let kick_mv = kick_down*1e3
end
let droop_mv = (held_peak - held_decision)*1e3
let drift_high = peak_f
let drift_low = peak_f
foreach cycle peak_g peak_h
  if $cycle > drift_high
    let drift_high = $cycle
  end
  if $cycle < drift_low
    let drift_low = $cycle
  end
end
let drift_mv = (drift_high - drift_low)*1e3
let settle_drift_mv = (peak_e - peak_a)*1e3
let return_mv = (peak_h - peak_e)*1e3
let held_repeat_mv = (held_second - held_decision)*1e3
let units_na = 13*unit_final*1e9
let idd_na = core_current*1e9
let idd_pd_na = core_pd*1e9
echo "startup_us = $&startup_us"
echo "peak_v = $&peak_v"
echo "peak_code0_v = $&peak_code0_v"
echo "peak_code15_v = $&peak_code15_v"
echo "step_code0_pct = $&step_code0_pct"
echo "step_code15_pct = $&step_code15_pct"
echo "held_ratio = $&held_ratio"
echo "held_peak_v = $&held_peak"
echo "kick_mv = $&kick_mv"
echo "droop_mv = $&droop_mv"
echo "drift_mv = $&drift_mv"
echo "settle_drift_mv = $&settle_drift_mv"
echo "return_mv = $&return_mv"
echo "held_repeat_mv = $&held_repeat_mv"
echo "units_na = $&units_na"
echo "idd_na = $&idd_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
