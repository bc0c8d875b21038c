# frostbuck build

BUILD := build
COSIM_LIB := $(BUILD)/fb_trim_cosim.so
COSIM_SOURCES := rtl/fb_trim_cosim.v rtl/fb_trim_logic.sv

.PHONY: all cosim netlist

all: cosim netlist

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and exits with status
# zero even when Verilator fails, so the library is checked afterwards.
$(COSIM_LIB): $(COSIM_SOURCES)
	mkdir -p $(BUILD)
	rm -rf $(BUILD)/fb_trim_cosim_obj_dir $@
	cd $(BUILD) && ngspice vlnggen -- --top-module fb_trim_cosim $(addprefix ../,$(COSIM_SOURCES))
	test -f $@

# Trim logic in kit cells, for benches that need its supply current
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GATE_NETLIST := $(BUILD)/fb_trim_logic_cells.v
CELL_NETLIST := $(BUILD)/fb_trim_logic_cells.spice
CELL_PORTS := CKL CMP EN TRIM_START RESET_N SSDONE CODE0 CODE1 CODE2 CODE3 TRIM HOLD RUN TRIM_DONE PENDING

netlist: $(CELL_NETLIST)

$(GATE_NETLIST): rtl/fb_trim_logic.sv flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/fb_trim_logic_synth.log -p 'tcl flow/synth.tcl rtl/fb_trim_logic.sv $@'

$(CELL_NETLIST): $(GATE_NETLIST) scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< --cells $(CELL_SPICE) --power VDDA --ground VSS \
		--ports $(CELL_PORTS) --output $@

# tests of the project's own measurement code
.PHONY: check clean

check:
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
