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

.control
set wr_singlescale
set wr_vecnames
save v(VOUT) v(load_level)
tran 5n 200u 0 10n
wrdata step.txt v(VOUT) v(load_level)
.endc
.end
