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
.ic v(VOUT)=0.9 v(xdut.ss)={vdd} v(xdut.vc)=0.5

.csparam vdd_value={vdd}
.csparam vin_value={vin}
.csparam load_value={iload}

.control
save v(VOUT) v(LX) i(VDDA_SOURCE) i(VDDP_SOURCE) i(VBIAS_RAIL) i(VSENSE)
tran 2n 80u 0 5n
meas tran vout_v avg v(VOUT) from=60u to=80u
meas tran edge_first when v(LX)=0.9 rise=1 from=59.5u
meas tran edge_last when v(LX)=0.9 rise=20 from=59.5u
meas tran idda avg i(VDDA_SOURCE) from=60u to=80u
meas tran ibias avg i(VBIAS_RAIL) from=60u to=80u
meas tran iddp avg i(VDDP_SOURCE) from=60u to=80u
meas tran idivider avg i(VSENSE) from=60u to=80u
let fsw_mhz = 19/(edge_last - edge_first)/1e6
let iq_ua = -(idda + ibias)*1e6
let divider_ua = idivider*1e6
let power_in = -(vin_value*iddp + vdd_value*(idda + ibias))
let efficiency_pct = 100*vout_v*load_value/power_in
echo "vout_v = $&vout_v"
echo "fsw_mhz = $&fsw_mhz"
echo "iq_ua = $&iq_ua"
echo "divider_ua = $&divider_ua"
echo "efficiency_pct = $&efficiency_pct"
.endc
.end
