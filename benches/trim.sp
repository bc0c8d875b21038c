frostbuck trim bench
.include $ROOT/ip/frostbuck.spice
.include $ROOT/ip/fb_trim_logic.spice

* search sequence
* RESET_N is low for the first 0.2 us, so the kept code starts at 1000, and EN
* rises at 0.3 us. A 300 ns TRIM_START pulse inside the clock's high phase at
* 1.3 us, 1 us after EN, must be held pending until soft-start has finished and
* then served. A second search starts at 118 us and is aborted by EN low at
* 128 us. EN returns at 130 us with TRIM_START still high, which must start no
* search, and TRIM_START falls at 134 us. The kept code is then read in Run.
VRESET reset_source 0 PWL(0 0 0.2u 0 0.202u {vdd})
VEN en_source 0 PWL(0 0 0.3u 0 0.302u {vdd} 128u {vdd} 128.002u 0 130u 0 130.002u {vdd})
VTRIM_START trim_start_source 0 PWL(0 0 1.3u 0 1.302u {vdd} 1.6u {vdd} 1.602u 0
+ 118u 0 118.002u {vdd} 134u {vdd} 134.002u 0)
VLOAD load_level 0 0
.param coil_start=0 vout_start=0.9
.include $ROOT/benches/fixture.inc

.ic v(VOUT)=0.9

.csparam vhalf={vdd/2}

.control
save v(xdut.xcore.ramp) v(xdut.trim) v(xdut.ssdone) v(xdut.code3) v(xdut.code2)
+ v(xdut.code1) v(xdut.code0)
tran 5n 170u 0 10n

* first search, served after SSDONE
meas tran ssdone_t when v(xdut.ssdone)=$&vhalf rise=1
meas tran first_t when v(xdut.trim)=$&vhalf rise=1
meas tran first_end_t when v(xdut.trim)=$&vhalf fall=1
let before_start = first_t - 1.75u
let before_end = first_t - 0.75u
meas tran untrimmed_peak_v max v(xdut.xcore.ramp) from=$&before_start to=$&before_end
let after_first = first_end_t + 2u
meas tran first3 find v(xdut.code3) at=$&after_first
meas tran first2 find v(xdut.code2) at=$&after_first
meas tran first1 find v(xdut.code1) at=$&after_first
meas tran first0 find v(xdut.code0) at=$&after_first

* aborted search, and EN rising with TRIM_START high
meas tran second_t when v(xdut.trim)=$&vhalf rise=2
meas tran wake_trim_v max v(xdut.trim) from=130.2u to=170u

* kept code and peak in Run after the wake
meas tran kept3 find v(xdut.code3) at=160u
meas tran kept2 find v(xdut.code2) at=160u
meas tran kept1 find v(xdut.code1) at=160u
meas tran kept0 find v(xdut.code0) at=160u
meas tran peak1 max v(xdut.xcore.ramp) from=164.25u to=165.25u
meas tran peak2 max v(xdut.xcore.ramp) from=165.25u to=166.25u
meas tran peak3 max v(xdut.xcore.ramp) from=166.25u to=167.25u
meas tran peak4 max v(xdut.xcore.ramp) from=167.25u to=168.25u
meas tran peak5 max v(xdut.xcore.ramp) from=168.25u to=169.25u

let code_first = 8*(first3 gt vhalf) + 4*(first2 gt vhalf) + 2*(first1 gt vhalf) + (first0 gt vhalf)
let code_kept = 8*(kept3 gt vhalf) + 4*(kept2 gt vhalf) + 2*(kept1 gt vhalf) + (kept0 gt vhalf)
let search_wait_us = (first_t - ssdone_t)*1e6
let abort_start_us = second_t*1e6
let wake_searches = wake_trim_v gt vhalf
let code_changed = code_kept ne code_first
let peak_v = peak5
let peaks = vector(5)
let peaks[0] = peak1
let peaks[1] = peak2
let peaks[2] = peak3
let peaks[3] = peak4
let peaks[4] = peak5
let drift_mv = (vecmax(peaks) - vecmin(peaks))*1000
echo "untrimmed_peak_v = $&untrimmed_peak_v"
echo "search_wait_us = $&search_wait_us"
echo "code_first = $&code_first"
echo "abort_start_us = $&abort_start_us"
echo "wake_searches = $&wake_searches"
echo "code_kept = $&code_kept"
echo "code_changed = $&code_changed"
echo "peak_v = $&peak_v"
echo "drift_mv = $&drift_mv"
.endc
.end
