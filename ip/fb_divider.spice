* fb_divider
.subckt fb_divider VOS FB MID VSS

* one unit above FB and two below, so the 2/3 ratio is set by matching alone
XRTOP VOS FB VSS sky130_fd_pr__res_high_po_0p35 l=280 $ 300 kohm unit, 1 uA at 0.9 V
XRMID FB MID VSS sky130_fd_pr__res_high_po_0p35 l=280 $ same unit
XRLOW MID VSS VSS sky130_fd_pr__res_high_po_0p35 l=280 $ same unit

.ends fb_divider
