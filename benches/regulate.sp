frostbuck regulate bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice
.param iload=0.01

* pins
VEN en_source 0 {vdd}
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 {vdd}
VLOAD load_level 0 {iload}
.param coil_start={iload} vout_start=0.9
.include $ROOT/benches/fixture.inc

* operating point near regulation
* The logic's outputs start low, so RUN rises only as the transient starts and
* the converter goes through its whole start-up from this state. Under load the
* output sags in the preset window and takes about 100 us to settle again, so
* the run is 150 us long.
.ic v(VOUT)=0.9

* At most 2 ns a step at 1.98 V: with 10 ns, at ff and 70 C the PWM latch fell 10 to 20 ns
* early in some cycles with no input moving (gone at 2 ns or at reltol 1e-4), and the output
* wandered. At tt and ss_cold the duty moved by 0.01 % from cycle to cycle with 10 ns, so those
* runs keep the faster step.
.csparam max_step={vdd > 1.9 ? 2e-9 : 10e-9}

.control
set wr_singlescale
set wr_vecnames
save v(VOUT) v(LX) v(vdda_source) v(vddp_source) i(VDDA_SOURCE) i(VDDP_SOURCE) i(VBIAS_RAIL)
+ i(VSENSE) i(LCOIL)
tran 5n 150u 0 $&max_step
wrdata regulate.txt v(VOUT) v(LX) v(vdda_source) v(vddp_source) i(VDDA_SOURCE) i(VDDP_SOURCE)
+ i(VBIAS_RAIL) i(VSENSE) i(LCOIL)
.endc
.end
