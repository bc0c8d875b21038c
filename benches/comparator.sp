fb_comparator block bench
.include $ROOT/ip/fb_comparator.spice
.include $ROOT/ip/fb_bias.spice

* shared reset pulse, 20 ns every 1 us, starting 9 ns after the clock edge
Vrst rstsrc 0 pulse(0 {vdd} 50n 2n 2n 18n 1u)
Rrst rstsrc rst 1k
Vhalf half 0 {vdd/2}
Vramprail ramprail 0 {vdd}
.model hold_switch sw vt={vdd/2} vh=0.1 ron=1k roff=1e15

* Each ramp is a current into 250 fF, emptied by a kit switch on RST as in
* fb_ramp. The current is set for about 1 V/us with the comparator input on it.
* Each target sits behind the transmission gate and the 1 pF capacitor of
* fb_pwm_core, and VC comes from an amplifier output of 1 Mohm and 5 pF.

* A: ramp against VC = 0.5 V
Vsa vdda 0 {vdd}
Rsa vdda vdda_a 0.1
Ira ramprail inp_a pulse(0 330n 45n 1n)
Rra inp_a 0 10G
Cra inp_a 0 250f
XRSa inp_a rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vca vcsrc_a 0 0.5
Rca vcsrc_a vc_a 1Meg
Cca vc_a 0 5p
XTNa vc_a vdda_a inn_a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPa vc_a 0 inn_a vdda_a sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTa inn_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTa inn_a 0 5f
Iba ib_a 0 20n
Rba ib_a 0 1G
Rea vdda_a en_a 1k
Xa vdda_a 0 inp_a inn_a rst ib_a en_a out_a fb_comparator
Cla out_a 0 10f

* B: ramp against VC = 0.6 V
Vsb vddb 0 {vdd}
Rsb vddb vdda_b 0.1
Irb ramprail inp_b pulse(0 330n 45n 1n)
Rrb inp_b 0 10G
Crb inp_b 0 250f
XRSb inp_b rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcb vcsrc_b 0 0.6
Rcb vcsrc_b vc_b 1Meg
Ccb vc_b 0 5p
XTNb vc_b vdda_b inn_b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPb vc_b 0 inn_b vdda_b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTb inn_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTb inn_b 0 5f
Ibb ib_b 0 20n
Rbb ib_b 0 1G
Reb vdda_b en_b 1k
Xb vdda_b 0 inp_b inn_b rst ib_b en_b out_b fb_comparator
Clb out_b 0 10f

* C and D: the trim search's held ramp, 10 mV above and below VREF
* Four plain ramps at 8/13 of the full slope reach the held value at the end of
* each cycle. The reset after the fourth is withheld and the switch that stands
* for the steered sources opens, so the ramp floats at its peak as under HOLD.
Vrsth rsthsrc 0 pwl(0 0 50n 0 52n {vdd} 70n {vdd} 72n 0 1.05u 0 1.052u {vdd} 1.07u {vdd} 1.072u 0
+ 2.05u 0 2.052u {vdd} 2.07u {vdd} 2.072u 0 3.05u 0 3.052u {vdd} 3.07u {vdd} 3.072u 0)
Rrsth rsthsrc rsth 1k
Vholdc holdc 0 pwl(0 {vdd} 4.05u {vdd} 4.051u 0)
Vtrimc trimc 0 pwl(0 0 72n 0 1.05u 0.61 1.051u 0 1.072u 0 2.05u 0.61 2.051u 0 2.072u 0 3.05u 0.61
+ 3.051u 0 3.072u 0 4.05u 0.61)
Vtrimd trimd 0 pwl(0 0 72n 0 1.05u 0.59 1.051u 0 1.072u 0 2.05u 0.59 2.051u 0 2.072u 0 3.05u 0.59
+ 3.051u 0 3.072u 0 4.05u 0.59)
Vref vrefsrc 0 0.6
Rref vrefsrc vref 10k

Vsc vddc 0 {vdd}
Rsc vddc vdda_c 0.1
Shc trimc inp_c holdc 0 hold_switch
Crc inp_c 0 250f
XRSc inp_c rsth 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNc vref vdda_c inn_c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPc vref 0 inn_c vdda_c sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTc inn_c 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTc inn_c 0 5f
Ibc ib_c 0 20n
Rbc ib_c 0 1G
Rec vdda_c en_c 1k
Xc vdda_c 0 inp_c inn_c rsth ib_c en_c out_c fb_comparator
Clc out_c 0 10f

Vsd vddd 0 {vdd}
Rsd vddd vdda_d 0.1
Shd trimd inp_d holdc 0 hold_switch
Crd inp_d 0 250f
XRSd inp_d rsth 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTNd vref vdda_d inn_d 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPd vref 0 inn_d vdda_d sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTd inn_d 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTd inn_d 0 5f
Ibd ib_d 0 20n
Rbd ib_d 0 1G
Red vdda_d en_d 1k
Xd vdda_d 0 inp_d inn_d rsth ib_d en_d out_d fb_comparator
Cld out_d 0 10f

* E: power-down, IB open, clock gated, ramp and VC discharged
Vse vdde 0 {vdd}
Rse vdde vdda_e 0.1
Xe vdda_e 0 0 0 0 ib_e 0 out_e fb_comparator
Cle out_e 0 10f

* F: VC = 0 V, the ramp is above VC from the end of each reset
Vsf vddf 0 {vdd}
Rsf vddf vdda_f 0.1
Irf ramprail inp_f pulse(0 330n 45n 1n)
Rrf inp_f 0 10G
Crf inp_f 0 250f
XRSf inp_f rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rcf vc_f 0 1Meg
Ccf vc_f 0 5p
XTNf vc_f vdda_f inn_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPf vc_f 0 inn_f vdda_f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTf inn_f 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTf inn_f 0 5f
Ibf ib_f 0 20n
Rbf ib_f 0 1G
Ref vdda_f en_f 1k
Xf vdda_f 0 inp_f inn_f rst ib_f en_f out_f fb_comparator
Clf out_f 0 10f

* G: VC = 1.0 V against a ramp peaking at about 1.05 V
* The crossing comes about 50 ns before the next reset, so that reset is
* withheld and the ramp held at its peak, to show the delay at this level.
Vrstg rstgsrc 0 pwl(0 0 50n 0 52n {vdd} 70n {vdd} 72n 0 1.05u 0 1.052u {vdd} 1.07u {vdd} 1.072u 0
+ 2.05u 0 2.052u {vdd} 2.07u {vdd} 2.072u 0 3.05u 0 3.052u {vdd} 3.07u {vdd} 3.072u 0)
Rrstg rstgsrc rstg 1k
Vrampg rampg 0 pwl(0 0 72n 0 1.05u 1.05 1.051u 0 1.072u 0 2.05u 1.05 2.051u 0 2.072u 0 3.05u 1.05
+ 3.051u 0 3.072u 0 4.05u 1.05)
Vsg vddg 0 {vdd}
Rsg vddg vdda_g 0.1
Shg rampg inp_g holdc 0 hold_switch
Crg inp_g 0 250f
XRSg inp_g rstg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcg vcsrc_g 0 1.0
Rcg vcsrc_g vc_g 1Meg
Ccg vc_g 0 5p
XTNg vc_g vdda_g inn_g 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPg vc_g 0 inn_g vdda_g sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTg inn_g 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTg inn_g 0 5f
Ibg ib_g 0 20n
Rbg ib_g 0 1G
Reg vdda_g en_g 1k
Xg vdda_g 0 inp_g inn_g rstg ib_g en_g out_g fb_comparator
Clg out_g 0 10f

* H: start from power-down, biased by fb_bias, VC = 0 V as at every wake
Vsh vddh 0 {vdd}
Rsh vddh vdda_h 0.1
Veh ensrc_h 0 pwl(0 0 1u 0 1.002u {vdd})
Reh ensrc_h en_h 1k
VBIAS_RAIL bias_rail 0 {vdd}
IBIAS_SOURCE bias_rail ibias_h 20n
RBIAS_SOURCE bias_rail ibias_h 1G
DCLAMP ibias_h bias_rail clamp
.model clamp d is=1e-15
Xbias vdda_h 0 ibias_h en_h ib_ea ib_ss ib_ramp ib_h ib_clk fb_bias
XLEA ib_ea ib_ea vdda_h vdda_h sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSS ib_ss ib_ss vdda_h vdda_h sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLRAMP ib_ramp ib_ramp vdda_h vdda_h sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCLK ib_clk ib_clk vdda_h vdda_h sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwh ib_h 0 5f
Irh ramprail inp_h pulse(0 330n 45n 1n)
Rrh inp_h 0 10G
Crh inp_h 0 250f
XRSh inp_h rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rch vc_h 0 1Meg
Cch vc_h 0 5p
XTNh vc_h vdda_h inn_h 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPh vc_h 0 inn_h vdda_h sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTh inn_h 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
CTh inn_h 0 5f
Xh vdda_h 0 inp_h inn_h rst ib_h en_h out_h fb_comparator
Clh out_h 0 10f

.control
save v(rst) v(rsth) v(half) v(inp_a) v(vc_a) v(out_a) v(inp_b) v(vc_b) v(out_b)
+ v(inp_c) v(inn_c) v(out_c) v(inp_d) v(inn_d) v(out_d) v(out_e) v(out_f)
+ v(inp_g) v(vc_g) v(out_g) v(en_h) v(out_h) i(vsa) i(vse) i(vsf)
tran 0.2n 10.1u 0 0.5n

* A failed measurement keeps the value set here, which reads as a delay of
* about 1 s and fails every row.
let cross_a = 0
let fire_a = 1
let cross_b = 0
let fire_b = 1
let cross_g = 0
let fire_g = 1
let fire_h = 1
let fire_f1 = 1
let fire_f2 = 1
let fire_f3 = 1
let end_f1 = 0
let end_f2 = 0
let end_f3 = 0

meas tran cross_a when v(inp_a)=v(vc_a) rise=1 td=6u
meas tran fire_a when v(out_a)=v(half) rise=1 td=6u
meas tran cross_b when v(inp_b)=v(vc_b) rise=1 td=6u
meas tran fire_b when v(out_b)=v(half) rise=1 td=6u
meas tran ramp_lo find v(inp_a) at=6.3u
meas tran ramp_hi find v(inp_a) at=6.7u
meas tran spur_a max v(out_a) from=6.075u to=6.3u
meas tran spur_b max v(out_b) from=6.075u to=6.4u
meas tran iavg_a avg i(vsa) from=5.05u to=9.05u
meas tran iavg_f avg i(vsf) from=5.05u to=9.05u
meas tran iavg_e avg i(vse) from=5.05u to=9.05u

meas tran hi_c find v(out_c) at=4.55u
meas tran lo_d find v(out_d) at=4.55u
meas tran low_d max v(out_d) from=4.06u to=4.55u
meas tran over_c find v(inp_c) at=4.55u
meas tran ref_c find v(inn_c) at=4.55u
meas tran over_d find v(inp_d) at=4.55u
meas tran ref_d find v(inn_d) at=4.55u

meas tran end_f1 when v(rst)=v(half) fall=1 td=6u
meas tran fire_f1 when v(out_f)=v(half) rise=1 td=6.06u
meas tran end_f2 when v(rst)=v(half) fall=1 td=7u
meas tran fire_f2 when v(out_f)=v(half) rise=1 td=7.06u
meas tran end_f3 when v(rst)=v(half) fall=1 td=8u
meas tran fire_f3 when v(out_f)=v(half) rise=1 td=8.06u

meas tran cross_g when v(inp_g)=v(vc_g) rise=1 td=3.5u
meas tran fire_g when v(out_g)=v(half) rise=1 td=3.5u
meas tran fire_h when v(out_h)=v(half) rise=1 td=1u

let delay_ns = (fire_a - cross_a)*1e9
let delay_06_ns = (fire_b - cross_b)*1e9
let delay_vc1_ns = (fire_g - cross_g)*1e9
let delay_vc0_ns = max(fire_f1 - end_f1, max(fire_f2 - end_f2, fire_f3 - end_f3))*1e9
let wake_fire_us = (fire_h - 1.001e-6)*1e6
let ramp_v_per_us = (ramp_hi - ramp_lo)/0.4
let spurious_v = max(spur_a, spur_b)
let held_hi_mv = (over_c - ref_c)*1e3
let held_lo_mv = (over_d - ref_d)*1e3
let idd_na = -iavg_a*1e9
let idd_vc0_na = -iavg_f*1e9
let pd_na = -iavg_e*1e9
echo "delay_ns = $&delay_ns"
echo "delay_06_ns = $&delay_06_ns"
echo "delay_vc0_ns = $&delay_vc0_ns"
echo "delay_vc1_ns = $&delay_vc1_ns"
echo "wake_fire_us = $&wake_fire_us"
echo "ramp_v_per_us = $&ramp_v_per_us"
echo "held_hi_v = $&hi_c"
echo "held_hi_mv = $&held_hi_mv"
echo "held_lo_v = $&lo_d"
echo "held_lo_mv = $&held_lo_mv"
echo "held_lo_max_v = $&low_d"
echo "spurious_v = $&spurious_v"
echo "idd_na = $&idd_na"
echo "idd_vc0_na = $&idd_vc0_na"
echo "pd_na = $&pd_na"
.endc
.end
