* frostbuck bench conditions

* supplies, each through 0.1 ohm so that their currents are measured apart
VDDA_SOURCE vdda_source 0 {vdd}
RDDA vdda_source VDDA 0.1
VDDP_SOURCE vddp_source 0 {vin}
RDDP vddp_source VDDP 0.1

* reference
VREF_SOURCE vref_source 0 0.6
RREF vref_source VREF 10k

* bias current
.include $ROOT/benches/reference.inc

* 1 MHz clock
VCLK clock_source 0 PULSE(0 {vdd} 200n 2n 2n 498n 1u)
RCLK clock_source CLK 1k

* digital pins
REN en_source EN 1k
RTRIM_START trim_start_source TRIM_START 1k
RRESET reset_source RESET_N 1k

* macro
XDUT VDDA VDDP 0 LX VOS VREF IBIAS CLK EN TRIM_START RESET_N TRIM_DONE frostbuck
CTRIM_DONE TRIM_DONE 0 5f

* output filter, coil with Q of 30 at 1 MHz
LCOIL LX coil 10u ic={coil_start}
RCOIL coil VOUT 2.09
CCAP VOUT esr 4.7u ic={vout_start}
RESR esr 0 5m
VSENSE VOUT VOS 0

* load, a sink that loses its current below 0.1 V like a real one
BLOAD VOUT 0 I = v(load_level) * tanh(max(v(VOUT), 0) / 0.05)
