# frostbuck build

BUILD := build
COSIM_LIB := $(BUILD)/fb_trim_cosim.so
COSIM_SOURCES := rtl/fb_trim_cosim.v rtl/fb_trim_logic.sv

.PHONY: all cosim

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and exits with status
# zero even when Verilator fails, so the library is checked afterwards.
$(COSIM_LIB): $(COSIM_SOURCES)
	mkdir -p $(BUILD)
	rm -rf $(BUILD)/fb_trim_cosim_obj_dir $@
	cd $(BUILD) && ngspice vlnggen -- --top-module fb_trim_cosim $(addprefix ../,$(COSIM_SOURCES))
	test -f $@
