fb_comparator block bench
.include $ROOT/ip/fb_comparator.spice

* shared reset pulse, 20 ns every 1 us
Vrst rstsrc 0 pulse(0 {vdd} 50n 2n 2n 18n 1u)
Rrst rstsrc rst 1k
Vhalf half 0 {vdd/2}

* ramp, reset with the pulse and rising at 1 V/us
Vramp rampsrc 0 pulse(0 0.978 72n 978n 2n 1p 1u)

* A: ramp against VC = 0.5 V
Vsa vdda 0 {vdd}
Rsa vdda vdda_a 0.1
Ria rampsrc inp_a 1k
Cia inp_a 0 260f
Vca vc_a 0 0.5
Rca vc_a ea_a 1Meg
Cca ea_a 0 5p
Rna ea_a inn_a 10k
Iba ib_a 0 20n
Rba ib_a 0 1G
Rea vdda_a en_a 1k
Xa vdda_a 0 inp_a inn_a rst ib_a en_a out_a fb_comparator
Cla out_a 0 10f

* B: ramp against VC = 0.6 V
Vsb vddb 0 {vdd}
Rsb vddb vdda_b 0.1
Rib rampsrc inp_b 1k
Cib inp_b 0 260f
Vcb vc_b 0 0.6
Rcb vc_b ea_b 1Meg
Ccb ea_b 0 5p
Rnb ea_b inn_b 10k
Ibb ib_b 0 20n
Rbb ib_b 0 1G
Reb vdda_b en_b 1k
Xb vdda_b 0 inp_b inn_b rst ib_b en_b out_b fb_comparator
Clb out_b 0 10f

* C: held ramp 10 mV above VREF
Vsc vddc 0 {vdd}
Rsc vddc vdda_c 0.1
Vhc held_c 0 0.61
Ric held_c inp_c 1k
Cic inp_c 0 260f
Vcc vc_c 0 0.6
Rcc vc_c ea_c 1Meg
Ccc ea_c 0 5p
Rnc ea_c inn_c 10k
Ibc ib_c 0 20n
Rbc ib_c 0 1G
Rec vdda_c en_c 1k
Xc vdda_c 0 inp_c inn_c rst ib_c en_c out_c fb_comparator
Clc out_c 0 10f

* D: held ramp 10 mV below VREF
Vsd vddd 0 {vdd}
Rsd vddd vdda_d 0.1
Vhd held_d 0 0.59
Rid held_d inp_d 1k
Cid inp_d 0 260f
Vcd vc_d 0 0.6
Rcd vc_d ea_d 1Meg
Ccd ea_d 0 5p
Rnd ea_d inn_d 10k
Ibd ib_d 0 20n
Rbd ib_d 0 1G
Red vdda_d en_d 1k
Xd vdda_d 0 inp_d inn_d rst ib_d en_d out_d fb_comparator
Cld out_d 0 10f

* E: power-down, IB open, clock gated, ramp and VC discharged
Vse vdde 0 {vdd}
Rse vdde vdda_e 0.1
Xe vdda_e 0 0 0 0 ib_e 0 out_e fb_comparator
Cle out_e 0 10f

.control
save v(inp_a) v(inn_a) v(out_a) v(inp_b) v(inn_b) v(out_b) v(out_c) v(out_d) v(out_e) v(half) i(vsa) i(vse)
tran 0.2n 5.1u 0 0.5n

meas tran cross_a when v(inp_a)=v(inn_a) rise=1 td=2u
meas tran fire_a when v(out_a)=v(half) rise=1 td=2u
meas tran cross_b when v(inp_b)=v(inn_b) rise=1 td=2u
meas tran fire_b when v(out_b)=v(half) rise=1 td=2u
meas tran spur_a max v(out_a) from=3.075u to=3.45u
meas tran spur_b max v(out_b) from=3.075u to=3.55u
meas tran hi_c find v(out_c) at=3.572u
meas tran lo_d find v(out_d) at=3.572u
meas tran low_d max v(out_d) from=1.075u to=5.05u
meas tran iavg_a avg i(vsa) from=1.05u to=5.05u
meas tran iavg_e avg i(vse) from=1.05u to=5.05u

let delay_ns = (fire_a - cross_a)*1e9
let delay_06_ns = (fire_b - cross_b)*1e9
let spurious_v = max(spur_a, spur_b)
let idd_na = -iavg_a*1e9
let pd_na = -iavg_e*1e9
echo "delay_ns = $&delay_ns"
echo "delay_06_ns = $&delay_06_ns"
echo "held_hi_v = $&hi_c"
echo "held_lo_v = $&lo_d"
echo "held_lo_max_v = $&low_d"
echo "spurious_v = $&spurious_v"
echo "idd_na = $&idd_na"
echo "pd_na = $&pd_na"
.endc
.end
