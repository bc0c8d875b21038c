frostbuck powerdown bench
.include $ROOT/ip/frostbuck.spice

* trim logic in kit cells
* The synthesized netlist stands in for the d_cosim model, which draws no supply current.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/fb_trim_logic_cells.spice

* a few switching cycles, then EN low from 3 us
* RESET_N is low at the operating point, so every flip-flop starts from its clear and none
* is left metastable, and the kept code is 1000 through power-down. Unlike the d_cosim model
* the cells give RUN high at the operating point, so the converter switches from the start.
VEN en_source 0 PWL(0 {vdd} 3u {vdd} 3.002u 0)
VTRIM_START trim_start_source 0 0
VRESET reset_source 0 PWL(0 0 100n 0 102n {vdd})
VLOAD load_level 0 0
.param coil_start=0 vout_start=0.9
.include $ROOT/benches/fixture.inc

.ic v(VOUT)=0.9 v(xdut.ss)={vdd} v(xdut.vc)=0.5

.control
save v(VOUT) i(VDDA_SOURCE) i(VBIAS_RAIL) i(VDDP_SOURCE)
tran 5n 20u 0 10n
meas tran idda avg i(VDDA_SOURCE) from=17u to=20u
meas tran ibias avg i(VBIAS_RAIL) from=17u to=20u
meas tran iddp avg i(VDDP_SOURCE) from=17u to=20u
let idd_na = -(idda + ibias)*1e9
let stage_leak_na = -iddp*1e9
echo "idd_na = $&idd_na"
echo "stage_leak_na = $&stage_leak_na"
.endc
.end
