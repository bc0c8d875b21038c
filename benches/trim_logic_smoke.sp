fb_trim_logic smoke test: two searches on a stand-in ramp land on their codes

.include $ROOT/ip/fb_trim_logic.spice

.param spread_first=1.05 spread_second=0.85
.csparam spread_first={spread_first}
.csparam spread_second={spread_second}

* supply and inputs
VDDA vdda 0 {vdd}
VCKL ckl 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
VRESET reset_n 0 PWL(0 0 1.2u 0 1.202u {vdd})
VEN en 0 PWL(0 0 2.2u 0 2.202u {vdd})
VSTART trim_start 0 PWL(0 0 4.25u 0 4.252u {vdd} 8.25u {vdd} 8.252u 0
+ 32.25u 0 32.252u {vdd} 35.25u {vdd} 35.252u 0)

* stand-in for the ramp and comparator
* The held peak follows C0 + CODE x Cu of the ramp with 8 of its 13 sources,
* scaled by a part spread that steps between the two searches.
VSPREAD spread 0 PWL(0 {spread_first} 30u {spread_first} 30.01u {spread_second})
Bcode code 0 V=u(v(code0)-v(vdda)/2) + 2*u(v(code1)-v(vdda)/2) + 4*u(v(code2)-v(vdda)/2)
+ + 8*u(v(code3)-v(vdda)/2)
Bpeak peak 0 V=v(spread)*270/(196.4 + 9.2*v(code))*8/13
apeak [peak] [above_d] trip
.model trip adc_bridge in_low=0.6 in_high=0.6 rise_delay=60n fall_delay=60n
acmp [above_d] [cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

Xdut vdda 0 ckl cmp en trim_start reset_n code0 code1 code2 code3 trim hold run trim_done
+ fb_trim_logic

.control
set num_threads=1
save v(code) v(trim) v(trim_done) v(hold) v(run) v(vdda)
tran 10n 56u
meas tran code_before find v(code) at=3u
meas tran run_before find v(run) at=3u
meas tran code_first find v(code) at=27u
meas tran code_second find v(code) at=55u
meas tran done_second find v(trim_done) at=55u
meas tran hold_width trig v(hold) val=0.9 rise=1 targ v(hold) val=0.9 fall=1
let expected_first = floor((spread_first*270/0.975 - 196.4)/9.2)
let expected_second = floor((spread_second*270/0.975 - 196.4)/9.2)
echo "code_before = $&code_before"
echo "code_first = $&code_first"
echo "expected_first = $&expected_first"
echo "code_second = $&code_second"
echo "expected_second = $&expected_second"
echo "done_second = $&done_second"
echo "hold_width = $&hold_width"
.endc

.end
