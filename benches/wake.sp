frostbuck wake bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice
.param vout0=0 iload=0.01

* EN rises at 2 us
VEN en_source 0 PWL(0 0 2u 0 2.002u {vdd})
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 {vdd}
VLOAD load_level 0 {iload}
.param coil_start=0 vout_start={vout0}
.include $ROOT/benches/fixture.inc

* powered down, output still at vout0
.ic v(VOUT)={vout0}

.control
set wr_singlescale
set wr_vecnames
save v(VOUT) v(EN) v(xdut.power) v(xdut.xea.pb) v(xdut.ib_ss) v(xdut.ib_ramp)
+ v(xdut.ib_cmp) v(xdut.ib_clk)
tran 5n 200u 0 10n
wrdata wake.txt v(VOUT) v(EN) v(xdut.power) v(xdut.xea.pb) v(xdut.ib_ss) v(xdut.ib_ramp)
+ v(xdut.ib_cmp) v(xdut.ib_clk)
.endc
.end
