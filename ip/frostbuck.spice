* frostbuck
.include fb_pwm_core.spice
.include fb_preset.spice
.include fb_power_stage.spice

.subckt frostbuck VDDA VDDP VSS LX VOS VREF IBIAS CLK EN TRIM_START RESET_N TRIM_DONE

* bias and reference path
XBIAS VDDA VSS IBIAS EN IB_EA IB_SS IB_RAMP IB_CMP IB_CLK fb_bias
XDIVIDER VOS FB MID VSS fb_divider
XEA VDDA VSS VREF SS FBA VC IB_EA RUN SSDONE PRESET PARK fb_ea
XSOFTSTART VDDA VSS IB_SS RUN READY FB SS SSDONE PARK PRESET POWER fb_softstart
XPRESET VDDA VSS PARK PWM PRESET FB MID VC FBA fb_preset

* modulator
XCORE VDDA VSS IB_RAMP IB_CMP RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 VC VREF EN CMP fb_pwm_core
XCLOCK VDDA VSS CLK EN HOLD TRIM TRIM_START PENDING IB_CLK RST CKL fb_clock
XTRIM VDDA VSS CKL CMP EN TRIM_START RESET_N SSDONE CODE0 CODE1 CODE2 CODE3 TRIM HOLD RUN TRIM_DONE
+ PENDING fb_trim_logic

* power path
XDEADTIME VDDA VSS RST CMP RUN POWER GP GN PON NON READY PWM fb_deadtime
XDRIVER VDDP VSS PON NON GP GN fb_driver
XPOWER VDDP VSS GP GN LX fb_power_stage

* wire loads between blocks
CWFB FB VSS 5f
CWMID MID VSS 5f
CWFBA FBA VSS 5f
CWPRESET PRESET VSS 5f
CWPARK PARK VSS 5f
CWPOWER POWER VSS 5f
CWPWM PWM VSS 5f
CWSS SS VSS 5f
CWSSDONE SSDONE VSS 5f
CWVC VC VSS 5f
CWIB_EA IB_EA VSS 5f
CWIB_SS IB_SS VSS 5f
CWIB_RAMP IB_RAMP VSS 5f
CWIB_CMP IB_CMP VSS 5f
CWIB_CLK IB_CLK VSS 5f
CWRST RST VSS 5f
CWCKL CKL VSS 5f
CWCMP CMP VSS 5f
CWTRIM TRIM VSS 5f
CWHOLD HOLD VSS 5f
CWRUN RUN VSS 5f
CWPENDING PENDING VSS 5f
CWREADY READY VSS 5f
CWCODE0 CODE0 VSS 5f
CWCODE1 CODE1 VSS 5f
CWCODE2 CODE2 VSS 5f
CWCODE3 CODE3 VSS 5f
CWPON PON VSS 5f
CWNON NON VSS 5f
.ends frostbuck
