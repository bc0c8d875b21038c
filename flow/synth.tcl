# fb_trim_logic in sky130_fd_sc_hd cells
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set rtl [lindex $argv 0]
set output [lindex $argv 1]

# The low-power cells carry extra supply pins that the macro does not route,
# and the probe cells are for test pads only.
set dont_use {*lpflow* *probe*}

read_liberty -lib $liberty
read_slang --top fb_trim_logic $rtl
hierarchy -check -top fb_trim_logic

synth -top fb_trim_logic -flatten

dfflibmap -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
abc -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
opt_clean -purge

setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
