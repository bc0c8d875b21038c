frostbuck step bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice

* 2 to 12 mA with a 1 us edge at 90 us, after soft-start has ended
VEN en_source 0 {vdd}
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 {vdd}
VLOAD load_level 0 PWL(0 2m 90u 2m 91u 12m)
.param coil_start=2m vout_start=0.9
.include $ROOT/benches/fixture.inc

.ic v(VOUT)=0.9

* At most 2 ns a step at 1.98 V: with 10 ns, at ff and 70 C the PWM latch fell 10 to 20 ns
* early in some cycles with no input moving (gone at 2 ns or at reltol 1e-4), and the output
* wandered. At tt and ss_cold the duty moved by 0.01 % from cycle to cycle with 10 ns, so those
* runs keep the faster step.
.csparam max_step={vdd > 1.9 ? 2e-9 : 10e-9}

.control
set wr_singlescale
set wr_vecnames
save v(VOUT) v(load_level)
tran 5n 200u 0 $&max_step
wrdata step.txt v(VOUT) v(load_level)
.endc
.end
