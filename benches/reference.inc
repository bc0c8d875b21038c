* reference current for the benches, clamped as a mirror output would be
VBIAS_RAIL bias_rail 0 {vdd}
IBIAS_SOURCE bias_rail IBIAS 20n
RBIAS_SOURCE bias_rail IBIAS 1G
DCLAMP IBIAS bias_rail clamp
.model clamp d is=1e-15
