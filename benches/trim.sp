frostbuck trim bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice

* search sequence
* RESET_N is low for the first 1.5 us, so the kept code starts at 1000. A search
* starts at 8 us and is aborted by EN low at 16 us. EN returns at 18 us with
* TRIM_START still high, which must not start a search. TRIM_START falls at 22 us
* and rises again at 24 us for a full search of 20 cycles.
VRESET reset_source 0 PWL(0 0 1.5u 0 1.502u {vdd})
VEN en_source 0 PWL(0 {vdd} 16u {vdd} 16.002u 0 18u 0 18.002u {vdd})
VTRIM_START trim_start_source 0 PWL(0 0 8u 0 8.002u {vdd} 22u {vdd} 22.002u 0 24u 0 24.002u {vdd})
VLOAD load_level 0 0
.param coil_start=0 vout_start=0.9
.include $ROOT/benches/fixture.inc

.ic v(VOUT)=0.9 v(xdut.ss)={vdd} v(xdut.vc)=0.5

.control
save v(xdut.xcore.ramp) v(xdut.trim) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
tran 5n 60u 0 10n
meas tran untrimmed_peak_v max v(xdut.xcore.ramp) from=5.3u to=6.3u
meas tran abort_code3 find v(xdut.code3) at=20u
meas tran peak_v max v(xdut.xcore.ramp) from=56.3u to=57.3u
meas tran trim_code3 find v(xdut.code3) at=58u
meas tran trim_code2 find v(xdut.code2) at=58u
meas tran trim_code1 find v(xdut.code1) at=58u
meas tran trim_code0 find v(xdut.code0) at=58u
echo "untrimmed_peak_v = $&untrimmed_peak_v"
echo "peak_v = $&peak_v"
.endc
.end
