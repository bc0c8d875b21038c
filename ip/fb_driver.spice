* fb_driver
.subckt fb_driver VDDP VSS PON NON GP GN

* high-side chain, five stages, GP low turns the PMOS on
XMP1P P1 PON VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small first gate keeps the controller load low
XMP1N P1 PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMP2P P2 P1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of about four
XMP2N P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
XMP3P P3 P2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ taper of about four
XMP3N P3 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
XMP4P P4 P3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ taper of about four
XMP4N P4 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ as above
XMP5P GP P4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38 $ taper of about four
XMP5N GP P4 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ as above

* low-side chain, four stages
XMN1P N1 NON VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small first gate keeps the controller load low
XMN1N N1 NON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMN2P N2 N1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of about four
XMN2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XMN3P N3 N2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ taper of about four
XMN3N N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as above
XMN4P GN N3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=6 ad=9.28 as=12.373 pd=65.74 ps=87.653 $ taper of about four
XMN4N GN N3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=3 ad=6.187 as=6.187 pd=43.827 ps=43.827 $ as above

* wire loads
CWP1 P1 VSS 1f
CWP2 P2 VSS 1f
CWP3 P3 VSS 1f
CWP4 P4 VSS 1f
CWN1 N1 VSS 1f
CWN2 N2 VSS 1f
CWN3 N3 VSS 1f
.ends fb_driver
