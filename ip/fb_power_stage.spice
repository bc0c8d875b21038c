* fb_power_stage
.subckt fb_power_stage VDDP VSS GP GN LX
XUNIT0 VDDP VSS GP GN LX fb_power_unit
XUNIT1 VDDP VSS GP GN LX fb_power_unit
XUNIT2 VDDP VSS GP GN LX fb_power_unit
XUNIT3 VDDP VSS GP GN LX fb_power_unit
XUNIT4 VDDP VSS GP GN LX fb_power_unit
XUNIT5 VDDP VSS GP GN LX fb_power_unit
XUNIT6 VDDP VSS GP GN LX fb_power_unit
XUNIT7 VDDP VSS GP GN LX fb_power_unit
XUNIT8 VDDP VSS GP GN LX fb_power_unit
XUNIT9 VDDP VSS GP GN LX fb_power_unit
XUNIT10 VDDP VSS GP GN LX fb_power_unit
XUNIT11 VDDP VSS GP GN LX fb_power_unit
XUNIT12 VDDP VSS GP GN LX fb_power_unit
XUNIT13 VDDP VSS GP GN LX fb_power_unit
XUNIT14 VDDP VSS GP GN LX fb_power_unit
XUNIT15 VDDP VSS GP GN LX fb_power_unit
.ends fb_power_stage
