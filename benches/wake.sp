frostbuck wake bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice
.param vout0=0 iload=0.01

* run length: an empty start comes within 2 % in about 160 us at the slow corner and a start
* from 0.6 V in about 90 us. A charged start comes within 2 % in about 55 us, but its last
* millivolts decay slowly and are still moving by 0.22 % over 80 to 100 us (tt). The
* settling rule needs 20 us of still output at the end.
.csparam stop_time={vout0 > 0.8 ? 150e-6 : vout0 > 0.3 ? 160e-6 : 200e-6}

* EN rises at 2 us
VEN en_source 0 PWL(0 0 2u 0 2.002u {vdd})
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 {vdd}
VLOAD load_level 0 {iload}
.param coil_start=0 vout_start={vout0}
.include $ROOT/benches/fixture.inc

* powered down, output still at vout0
.ic v(VOUT)={vout0}

* At most 2 ns a step at 1.98 V: with 10 ns, at ff and 70 C the PWM latch fell 10 to 20 ns
* early in some cycles with no input moving (gone at 2 ns or at reltol 1e-4), and the output
* wandered. At tt and ss_cold the duty moved by 0.01 % from cycle to cycle with 10 ns, so those
* runs keep the faster step.
.csparam max_step={vdd > 1.9 ? 2e-9 : 10e-9}

.control
set wr_singlescale
set wr_vecnames
save v(VOUT) v(EN) v(xdut.power) v(xdut.xea.pb) v(xdut.ib_ss) v(xdut.ib_ramp)
+ v(xdut.ib_cmp) v(xdut.ib_clk)
tran 5n $&stop_time 0 $&max_step
wrdata wake.txt v(VOUT) v(EN) v(xdut.power) v(xdut.xea.pb) v(xdut.ib_ss) v(xdut.ib_ramp)
+ v(xdut.ib_cmp) v(xdut.ib_clk)
.endc
.end
