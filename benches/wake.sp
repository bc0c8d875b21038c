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

.csparam vhalf={vdd/2}

.control
save v(VOUT) v(EN)
tran 5n 160u 0 10n
meas tran enable_time when v(EN)=$&vhalf rise=1
meas tran final avg v(VOUT) from=140u to=160u
meas tran early avg v(VOUT) from=140u to=150u
meas tran late avg v(VOUT) from=150u to=160u
meas tran peak max v(VOUT) from=2u to=160u
let drift = abs(late - early)/final

* The output must have stopped moving, otherwise no settling time is printed.
if drift < 0.002
  let outside = abs(v(VOUT) - final) gt 0.02*final
  let last_outside = vecmax(time*outside)
  let settle_us = (last_outside - enable_time)*1e6
  let overshoot_pct = 100*(peak - final)/final
  echo "settle_us = $&settle_us"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "output still moving at the end of the run"
end
echo "final_v = $&final"
.endc
.end
