* fb_pwm_core
.subckt fb_pwm_core VDDA VSS IB_RAMP IB_CMP RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 VC VREF EN CMP

XRAMP VDDA VSS IB_RAMP EN RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 RAMP fb_ramp
XCMP VDDA VSS RAMP TARGET RST IB_CMP EN CMP fb_comparator

* target select, VREF in place of VC during a search
XMTP TRIMB TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM moves twice a search
XMTN TRIMB TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
XMVCN VC TRIMB TARGET VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold passes VC up to 1.2 V at 1.62 V
XMVCP VC TRIM TARGET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ completes the gate above that
XMREFN VREF TRIM TARGET VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes the 0.6 V reference
XMREFP VREF TRIMB TARGET VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* kickback filter
* The comparator's reset kicks its inputs every cycle, and VC is a high-impedance
* node above 100 kHz, so the target is held on its own capacitor behind the gate.
XCTARGET TARGET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF takes a 10 fC kick with 10 mV

* wire loads
CWRAMP RAMP VSS 5f
CWTARGET TARGET VSS 5f
CWTRIMB TRIMB VSS 1f
.ends fb_pwm_core
