fb_ea block testbench
.include $ROOT/ip/fb_ea.spice

* linear instance: the loop is closed at DC through Lfb (1 TH, open in the AC run), so FB
* rests 0.1 V above VC and VC sits near 0.5 V
Vsup_lin sup_lin 0 {vdd}
Rsup_lin sup_lin vdda_lin 0.1
Rref_lin vref ref_lin 10k
Rss_lin vss_hi ss_lin 10k
Iib_lin ib_lin 0 20n
Rib_lin ib_lin 0 1G
Rrun_lin vrun run_lin 1k
Xlin vdda_lin 0 ref_lin ss_lin fb_lin vc_lin ib_lin run_lin fb_ea
Cvc_lin vc_lin 0 10f
Vshift_lin vcs_lin vc_lin 0.1
Lfb_lin vcs_lin fb_lin 1T
Cinj_lin fb_lin inj_lin 1
Vinj_lin inj_lin 0 dc 0 ac 1

* slew up: FB steps 100 mV down at 5 us
Vsup_up sup_up 0 {vdd}
Rsup_up sup_up vdda_up 0.1
Rref_up vref ref_up 10k
Rss_up vss_hi ss_up 10k
Iib_up ib_up 0 20n
Rib_up ib_up 0 1G
Rrun_up vrun run_up 1k
Xup vdda_up 0 ref_up ss_up fb_up vc_up ib_up run_up fb_ea
Cvc_up vc_up 0 10f
Vshift_up vcs_up vc_up 0.1
Lfb_up vcs_up fb_up 1T
Cinj_up fb_up inj_up 1
Vinj_up inj_up 0 pwl(0 0 5u 0 5.002u -0.1)

* slew down: FB steps 100 mV up at 5 us, then 200 mV down at 100 us after VC has wound up at 0 V
Vsup_dn sup_dn 0 {vdd}
Rsup_dn sup_dn vdda_dn 0.1
Rref_dn vref ref_dn 10k
Rss_dn vss_hi ss_dn 10k
Iib_dn ib_dn 0 20n
Rib_dn ib_dn 0 1G
Rrun_dn vrun run_dn 1k
Xdn vdda_dn 0 ref_dn ss_dn fb_dn vc_dn ib_dn run_dn fb_ea
Cvc_dn vc_dn 0 10f
Vshift_dn vcs_dn vc_dn 0.1
Lfb_dn vcs_dn fb_dn 1T
Cinj_dn fb_dn inj_dn 1
Vinj_dn inj_dn 0 pwl(0 0 5u 0 5.002u 0.1 100u 0.1 100.002u -0.1)

* power-down: RUN low, IB open
Vsup_pd sup_pd 0 {vdd}
Rsup_pd sup_pd vdda_pd 0.1
Rref_pd vref ref_pd 10k
Rss_pd vss_hi ss_pd 10k
Rib_pd ib_pd 0 1G
Rrun_pd 0 run_pd 1k
Xpd vdda_pd 0 ref_pd ss_pd fb_pd vc_pd ib_pd run_pd fb_ea
Cvc_pd vc_pd 0 10f
Rfb_pd ref_pd fb_pd 10k

* shared drives
Vref vref 0 0.6
Vsshi vss_hi 0 {vdd}
Vrun vrun 0 {vdd}

.control
save v(ref_lin) v(fb_lin) v(vc_lin) i(vsup_lin) i(vsup_pd) v(vc_up) v(vc_dn)
op
let offset_mv = (v(fb_lin) - v(ref_lin)) * 1000
let vc_op_v = v(vc_lin)
let idd_na = -i(vsup_lin) * 1e9
let pd_na = -i(vsup_pd) * 1e9
print offset_mv vc_op_v idd_na pd_na

ac dec 20 1m 100Meg
let gain = vdb(vc_lin) - vdb(fb_lin)
let phase = 180 / pi * cph(-v(vc_lin) / v(fb_lin))
meas ac gain_db find gain at=1m
let pole_level = gain_db - 3
meas ac pole_hz when gain=pole_level fall=1
meas ac zero_hz when phase=-45 rise=1
let mid_at = 10 * zero_hz
meas ac midband_db find gain at=mid_at
meas ac gain_25k_db find gain at=25k
meas ac phase_25k_deg find phase at=25k
meas ac ugf_hz when gain=0 fall=1
print gain_db pole_hz zero_hz midband_db gain_25k_db phase_25k_deg ugf_hz

tran 20n 260u
meas tran up_t1 when v(vc_up)=0.6 rise=1
meas tran up_t2 when v(vc_up)=0.9 rise=1
meas tran dn_t1 when v(vc_dn)=0.4 fall=1
meas tran dn_t2 when v(vc_dn)=0.1 fall=1
meas tran vc_high_v max v(vc_up) from=60u to=100u
meas tran vc_low_v min v(vc_dn) from=60u to=100u
meas tran windup_t when v(vc_dn)=0.5 rise=1 from=100u
let vc_slew_up_mv_us = 300 / ((up_t2 - up_t1) * 1e6)
let vc_slew_down_mv_us = 300 / ((dn_t2 - dn_t1) * 1e6)
let windup_us = (windup_t - 100u) * 1e6
print vc_slew_up_mv_us vc_slew_down_mv_us vc_high_v vc_low_v windup_us
.endc
.end
