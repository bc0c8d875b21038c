fb_clock block bench
.include $ROOT/ip/fb_clock.spice

* supply and pins
VDD vdd_source 0 {vdd}
RDD vdd_source VDDA 0.1
VCLK clk_source 0 PULSE(0 {vdd} 100n 2n 2n 498n 1u)
RCLK clk_source CLK 1k
VEN en_source 0 PULSE(0 {vdd} 50n 2n 2n 1 2)
REN en_source EN 1k
VHOLD HOLD 0 0
VTRIM TRIM 0 0
VPENDING PENDING 0 0
VTS ts_source 0 PWL(0 0 6u 0 6.002u {vdd} 9u {vdd} 9.002u 0)
RTS ts_source TRIM_START 1k

IIB IB 0 20n
RIB IB 0 1G
XDUT VDDA 0 CLK EN HOLD TRIM TRIM_START PENDING IB RST CKL fb_clock
CRST RST 0 30f
CCKL CKL 0 10f

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

.control
save v(CLK) v(RST) v(CKL) i(VDD)
tran 0.2n 12u
meas tran rst_start trig v(CLK) val=$&vhalf rise=3 targ v(RST) val=$&vhalf rise=3
meas tran rst_width trig v(RST) val=$&vhalf rise=3 targ v(RST) val=$&vhalf fall=3
meas tran rst_rise trig v(RST) val=$&vlow rise=3 targ v(RST) val=$&vhigh rise=3
meas tran idd_avg avg i(VDD) from=1.1u to=5.1u
meas tran ckl_run max v(CKL) from=1u to=5.9u
meas tran ckl_trim max v(CKL) from=6.2u to=9u
let rst_start_ns = rst_start*1e9
let rst_width_ns = rst_width*1e9
let rst_rise_ns = rst_rise*1e9
let idd_na = -idd_avg*1e9
echo "rst_start_ns = $&rst_start_ns"
echo "rst_width_ns = $&rst_width_ns"
echo "rst_rise_ns = $&rst_rise_ns"
echo "idd_na = $&idd_na"
echo "ckl_run_v = $&ckl_run"
echo "ckl_trim_v = $&ckl_trim"
.endc
.end
