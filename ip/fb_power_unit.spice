* fb_power_unit
.subckt fb_power_unit VDDP VSS GP GN LX
XMHIGH LX GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=16 ad=25.52 as=28.71 pd=180.64 ps=203.22 $ sixteen slices give 1.2 ohm at 1.8 V
XMLOW LX GN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ sixteen slices give 0.8 ohm at 1.8 V
.ends fb_power_unit
