fb_pwm_core alone, ramp peak at code 1000 after a wake from power-down

* supply
VDDA_SOURCE vdda_source 0 {vdd}
RDDA vdda_source vdda 0.1

* unit currents, sunk as fb_bias's NMOS mirror outputs would sink them, from EN on
* The bias block cuts its outputs in power-down, so each sink starts with EN.
IRAMP_SINK ib_ramp 0 PWL(0 0 0.5u 0 0.502u 20n)
RRAMP_SINK ib_ramp 0 1G
DRAMP_CLAMP 0 ib_ramp clamp
ICMP_SINK ib_cmp 0 PWL(0 0 0.5u 0 0.502u 20n)
RCMP_SINK ib_cmp 0 1G
DCMP_CLAMP 0 ib_cmp clamp
.model clamp d is=1e-15

* reset pulses as fb_clock makes them, 20 ns from 10 ns after each 1 MHz clock edge
VRST rst_source 0 PULSE(0 {vdd} 1.01u 2n 2n 20n 1u)
RRST rst_source rst 1k

* digital pins: EN rises at 0.5 us, code 1000, no search
VEN en_source 0 PWL(0 0 0.5u 0 0.502u {vdd})
REN en_source en 1k
VTRIM trim 0 0
VHOLD hold 0 0
VCODE3 code3 0 {vdd}
VCODE2 code2 0 0
VCODE1 code1 0 0
VCODE0 code0 0 0

* targets
VVC_SOURCE vc_source 0 0.5
RVC vc_source vc 10k
VREF_SOURCE vref_source 0 0.6
RREF vref_source vref 10k

* core
XDUT vdda 0 ib_ramp ib_cmp rst trim hold code0 code1 code2 code3 vc vref en cmp fb_pwm_core
CCMP cmp 0 5f

.control
save v(xdut.ramp)
tran 0.5n 19.1u 0 2n

* peaks, each cycle from after its reset to just past the next one
meas tran peak_early max v(xdut.ramp) from=14.05u to=15.02u
meas tran peak_late max v(xdut.ramp) from=18.05u to=19.02u
let untrimmed_peak_v = peak_late
let settle_drift_mv = (peak_late - peak_early)*1e3
echo "untrimmed_peak_v = $&untrimmed_peak_v"
echo "settle_drift_mv = $&settle_drift_mv"
.endc
.end
