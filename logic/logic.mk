LOGIC_DIR := build/logic
CTRL_SOURCES := logic/pll_ctrl_cosim.sv logic/pll_ctrl.sv logic/ctrl_regs.sv logic/ctrl_sequencer.sv \
	logic/lock_detect.sv logic/gray_counter.sv logic/gray_sync.sv logic/reset_sync.sv logic/bit_sync.sv \
	logic/mash.sv
CTRL_HEADERS := logic/vga_default.svh
LOGIC_BEHAV_SOURCES := logic/mash.sv benches/behav/mmd_behav.sv benches/behav/loop_behav.sv
LOGIC_LIBRARIES := $(LOGIC_DIR)/loop_behav_n17p25.so $(LOGIC_DIR)/pll_ctrl_loop.so

# channels as N_INT and FRAC
LOGIC_CHANNEL_n17p25 := -GN_INT=17 -GFRAC=16384

# vlnggen names its output after the first .v argument, so an .sv build comes
# out as a bare ".so" in its working folder and is renamed here
define logic_vlnggen
	rm -rf $(basename $@).work
	mkdir -p $(basename $@).work
	cd $(basename $@).work && ngspice vlnggen -- $(1) $(abspath $(2)) > build.log 2>&1 || { tail -20 build.log; exit 1; }
	test -f $(basename $@).work/.so || { tail -20 $(basename $@).work/build.log; exit 1; }
	mv $(basename $@).work/.so $@
endef

.PHONY: logic
logic: $(LOGIC_LIBRARIES)

$(LOGIC_DIR)/loop_behav_%.so: $(LOGIC_BEHAV_SOURCES) logic/logic.mk
	$(call logic_vlnggen,--top-module loop_behav $(LOGIC_CHANNEL_$*),$(LOGIC_BEHAV_SOURCES))

# The transistor decks start with the bias block at its operating point, so their library waits 16
# reference cycles for it instead of 256; everything else is the product's logic.
$(LOGIC_DIR)/pll_ctrl_loop.so: $(CTRL_SOURCES) $(CTRL_HEADERS) logic/logic.mk
	$(call logic_vlnggen,--top-module pll_ctrl_cosim -GBIAS_CYCLES=16 -I$(abspath logic),$(CTRL_SOURCES))
