frostbuck step bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice

* 2 to 12 mA with a 1 us edge at 60 us
VEN en_source 0 {vdd}
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 {vdd}
VLOAD load_level 0 PWL(0 2m 60u 2m 61u 12m)
.param coil_start=2m vout_start=0.9
.include $ROOT/benches/fixture.inc

.ic v(VOUT)=0.9 v(xdut.ss)={vdd} v(xdut.vc)=0.5

.control
save v(VOUT)
tran 5n 200u 0 10n
meas tran before avg v(VOUT) from=40u to=60u
meas tran lowest min v(VOUT) from=60u to=200u
meas tran final avg v(VOUT) from=180u to=200u
let undershoot_mv = (before - lowest)*1000
let outside = abs(v(VOUT) - final) gt 0.01*final
let last_outside = vecmax(time*outside)
let recovery_us = (last_outside - 60u)*1e6
echo "undershoot_mv = $&undershoot_mv"
echo "recovery_us = $&recovery_us"
.endc
.end
