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

# block benches at the crossings of the ranges, outside CI (make -j4 crossings)
CROSSING_BENCHES := amplifier comparator ramp clock
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_passives_low ff_passives_high
CROSSINGS := $(BUILD)/crossings
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS)/$(bench).$(corner).log))

.PHONY: crossings

crossings: $(CROSSING_LOGS)
	python3 scripts/crossings_table.py $(CROSSINGS) --benches $(CROSSING_BENCHES) \
		--corners $(CROSSING_CORNERS) --output doc/crossings_table.md

# A bench that fails still leaves its log, which the table reports.
$(CROSSINGS)/%.log: benches/crossings.toml
	mkdir -p $(CROSSINGS)
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 \
		--out $(BUILD)/signoff/crossings_$*  > $@.part 2>&1; \
	echo "exit status $$?" >> $@.part; mv $@.part $@

# tests of the project's own measurement code
.PHONY: check clean

check:
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
