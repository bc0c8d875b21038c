fb_clock block bench
.include $ROOT/ip/fb_bias.spice
.include $ROOT/ip/fb_clock.spice

* supplies
* fb_bias sits on its own supply, so VDD carries the clock's current alone, with the
* 20 nA unit that the clock's diode passes to fb_bias.
VDD vdd_source 0 {vdd}
RDD vdd_source VDDA 0.1
VBIAS_SUPPLY bias_supply 0 {vdd}

* bias current
.include $ROOT/benches/reference.inc

* 1 MHz clock, rising edges at 0.1 us and every 1 us after
VCLK clk_source 0 PULSE(0 {vdd} 100n 2n 2n 498n 1u)
RCLK clk_source CLK 1k

* sequence
* EN rises at 50 ns, out of power-down, and falls again at 18.8 us. TRIM_START is high
* from 13 to 16 us. HOLD rises 2 ns after the clock edge at 17.1 us and falls 2 ns after
* the next one, as the logic makes it.
VEN en_source 0 PWL(0 0 50n 0 52n {vdd} 18.8u {vdd} 18.802u 0)
REN en_source EN 1k
VHOLD hold_source 0 PWL(0 0 17.102u 0 17.104u {vdd} 18.102u {vdd} 18.104u 0)
RHOLD hold_source HOLD 1k
VTRIM TRIM 0 0
VPENDING PENDING 0 0
VTS ts_source 0 PWL(0 0 13u 0 13.002u {vdd} 16u {vdd} 16.002u 0)
RTS ts_source TRIM_START 1k

* blocks and loads
XBIAS bias_supply 0 IBIAS EN bias_supply bias_supply bias_supply bias_supply IB fb_bias
XDUT VDDA 0 CLK EN HOLD TRIM TRIM_START PENDING IB RST CKL fb_clock
CIB IB 0 5f
CRST RST 0 30f
CCKL CKL 0 10f

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

.control
save v(CLK) v(RST) v(CKL) i(VDD)
tran 0.2n 22.5u

* first pulse after EN, with the bias starting from power-down
meas tran rst_first when v(RST)=$&vhalf rise=1

* reset pulse at the edge at 10.1 us, and nothing after it in that cycle
meas tran rst_start trig v(CLK) val=$&vhalf td=10u rise=1 targ v(RST) val=$&vhalf td=10u rise=1
meas tran rst_width trig v(RST) val=$&vhalf td=10u rise=1 targ v(RST) val=$&vhalf td=10u fall=1
meas tran rst_rise trig v(RST) val=$&vlow td=10u rise=1 targ v(RST) val=$&vhigh td=10u rise=1
meas tran rst_glitch max v(RST) from=10.3u to=11.05u

* current in Run, four whole cycles with the bias settled
meas tran idd_avg avg i(VDD) from=8.1u to=12.1u

* logic clock, stopped in Run, running while TRIM_START is high, stopped again after
meas tran ckl_run max v(CKL) from=1u to=12.9u
meas tran ckl_trim max v(CKL) from=13.2u to=16u
meas tran ckl_after max v(CKL) from=16.2u to=18.7u

* held cycle, no pulse at 17.1 us and one at 18.1 us
meas tran rst_held max v(RST) from=17.1u to=18u
meas tran rst_after_hold max v(RST) from=18.1u to=18.2u

* power-down
meas tran rst_off max v(RST) from=18.9u to=22.5u
meas tran idd_off_avg avg i(VDD) from=20.5u to=22.5u

let rst_first_us = rst_first*1e6
let rst_start_ns = rst_start*1e9
let rst_width_ns = rst_width*1e9
let rst_rise_ns = rst_rise*1e9
let idd_na = -idd_avg*1e9
let idd_off_na = -idd_off_avg*1e9
echo "rst_first_us = $&rst_first_us"
echo "rst_start_ns = $&rst_start_ns"
echo "rst_width_ns = $&rst_width_ns"
echo "rst_rise_ns = $&rst_rise_ns"
echo "rst_glitch_v = $&rst_glitch"
echo "idd_na = $&idd_na"
echo "ckl_run_v = $&ckl_run"
echo "ckl_trim_v = $&ckl_trim"
echo "ckl_after_v = $&ckl_after"
echo "rst_held_v = $&rst_held"
echo "rst_after_hold_v = $&rst_after_hold"
echo "rst_off_v = $&rst_off"
echo "idd_off_na = $&idd_off_na"
.endc
.end
