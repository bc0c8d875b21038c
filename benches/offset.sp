fb_ea and fb_divider output offset
.include $ROOT/ip/fb_divider.spice
.include $ROOT/ip/fb_ea.spice

Vsup sup 0 {vdd}
Rsup sup vdda 0.1
Vref vref 0 0.6
Rref vref ref 10k
Rss vdda ss 10k
Iib ib 0 20n
Rib ib 0 1G
Rrun vdda run 1k
Rdone vdda ssdone 1k
Vos vos 0 0.9

Xdiv vos fb mid 0 fb_divider
Xea vdda 0 ref ss fb vc ib run ssdone 0 0 fb_ea
Cvc vc 0 10f

.control
save v(vc)
dc vos 0.87 0.93 25u
* VC falls as VOS rises; a missing crossing voids the run
meas dc vos_cross when v(vc)=0.5 fall=1
let vout_offset_mv = (vos_cross - 0.9) * 1000
print vout_offset_mv
.endc
.end
