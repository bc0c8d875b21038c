fb_ea block testbench
.include $ROOT/ip/fb_bias.spice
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
Xlin vdda_lin 0 ref_lin ss_lin fb_lin vc_lin ib_lin run_lin vrun 0 0 fb_ea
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
Xup vdda_up 0 ref_up ss_up fb_up vc_up ib_up run_up 0 0 0 fb_ea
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
Xdn vdda_dn 0 ref_dn ss_dn fb_dn vc_dn ib_dn run_dn 0 0 0 fb_ea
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
Xpd vdda_pd 0 ref_pd ss_pd fb_pd vc_pd ib_pd run_pd 0 0 vrun fb_ea
Cvc_pd vc_pd 0 10f
Rfb_pd ref_pd fb_pd 10k

* start-up from power-down with the real bias, EN and RUN rising together at 5 us
* The follower loop settles VC at 0.5 V. Vsense_st reads the bias unit on IB_SS.
Vsup_st sup_st 0 {vdd}
Rsup_st sup_st vdda_st 0.1
Ibias_st bias_rail ibias_st 20n
Rbias_st bias_rail ibias_st 1G
Dclamp_st ibias_st bias_rail clamp
Ren_st ven en_st 1k
Rrun_st ven run_st 1k
Vsense_st vdda_st ibss_st 0
Xbias_st vdda_st 0 ibias_st en_st ib_st ibss_st vdda_st vdda_st vdda_st fb_bias
Cib_st ib_st 0 5f
Rref_st vref ref_st 10k
Rss_st vss_hi ss_st 10k
Xst vdda_st 0 ref_st ss_st fb_st vc_st ib_st run_st 0 0 0 fb_ea
Cvc_st vc_st 0 10f
Vshift_st fb_st vc_st 0.1

* late start, RUN rising 20 us after EN as after a trim search
Vsup_lt sup_lt 0 {vdd}
Rsup_lt sup_lt vdda_lt 0.1
Ibias_lt bias_rail ibias_lt 20n
Rbias_lt bias_rail ibias_lt 1G
Dclamp_lt ibias_lt bias_rail clamp
Ren_lt ven en_lt 1k
Rrun_lt vrun_late run_lt 1k
Xbias_lt vdda_lt 0 ibias_lt en_lt ib_lt vdda_lt vdda_lt vdda_lt vdda_lt fb_bias
Cib_lt ib_lt 0 5f
Rref_lt vref ref_lt 10k
Rss_lt vss_hi ss_lt 10k
Xlt vdda_lt 0 ref_lt ss_lt fb_lt vc_lt ib_lt run_lt 0 0 0 fb_ea
Cvc_lt vc_lt 0 10f
Vshift_lt fb_lt vc_lt 0.1

* shared drives
Vref vref 0 0.6
Vsshi vss_hi 0 {vdd}
Vrun vrun 0 {vdd}
Vbias_rail bias_rail 0 {vdd}
Ven ven 0 pwl(0 0 5u 0 5.002u {vdd})
Vrun_late vrun_late 0 pwl(0 0 25u 0 25.002u {vdd})
.model clamp d is=1e-15

.control
save v(ref_lin) v(fb_lin) v(vc_lin) i(vsup_lin) i(vsup_pd) v(vc_up) v(vc_dn)
foreach k 1 2 3 4 5 6 7 8 9 10
  save @m.xst.xmtail{$k}.msky130_fd_pr__pfet_01v8[id] @m.xlt.xmtail{$k}.msky130_fd_pr__pfet_01v8[id]
end
save i(vsense_st)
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

* start-up time, from RUN until the tail current stays within 5 % of its final value
let tail_st = 0
let tail_lt = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let tail_st = tail_st + @m.xst.xmtail{$k}.msky130_fd_pr__pfet_01v8[id]
  let tail_lt = tail_lt + @m.xlt.xmtail{$k}.msky130_fd_pr__pfet_01v8[id]
end
let bias_st = i(vsense_st)
meas tran tail_st_end avg tail_st from=200u to=260u
meas tran tail_lt_end avg tail_lt from=200u to=260u
meas tran bias_st_end avg bias_st from=200u to=260u
let error_st = abs(tail_st / tail_st_end - 1)
let error_lt = abs(tail_lt / tail_lt_end - 1)
let error_bias = abs(bias_st / bias_st_end - 1)
meas tran settle_st when error_st=0.05 fall=last
meas tran settle_lt when error_lt=0.05 fall=last
meas tran settle_bias when error_bias=0.05 fall=last

* A settling point only counts if the current stays in the band to the end of the run.
let after_st = settle_st + 20n
let after_lt = settle_lt + 20n
let after_bias = settle_bias + 20n
meas tran error_st_after max error_st from=$&after_st to=260u
meas tran error_lt_after max error_lt from=$&after_lt to=260u
meas tran error_bias_after max error_bias from=$&after_bias to=260u
let startup_us = (settle_st - 5u) * 1e6
let startup_late_us = (settle_lt - 25u) * 1e6
let bias_us = (settle_bias - 5u) * 1e6
let startup_tail_na = tail_st_end * 1e9
if error_st_after < 0.05
  print startup_us
else
  echo "startup_us not measured, the tail current leaves the 5 % band"
end
if error_lt_after < 0.05
  print startup_late_us
else
  echo "startup_late_us not measured, the tail current leaves the 5 % band"
end
if error_bias_after < 0.05
  print bias_us
else
  echo "bias_us not measured, the bias current leaves the 5 % band"
end
print startup_tail_na
.endc
.end
