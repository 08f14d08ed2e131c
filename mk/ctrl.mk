# Controller builds: d_cosim library and Icarus testbench

CTRL_RTL := rtl/lerix_ctrl.sv
CTRL_WRAPPER := benches/lerix_ctrl_cosim.sv
CTRL_TB := tests/logic/tb_lerix_ctrl.sv
CTRL_COSIM_DIR := build/cosim
CTRL_COSIM_LIB := $(CTRL_COSIM_DIR)/lerix_ctrl_cosim.so
CTRL_LOGIC_DIR := build/logic

.PHONY: cosim logic-tb

cosim: $(CTRL_COSIM_LIB)

# vlnggen names its output after the first argument ending in .v. With .sv sources it
# finds none and writes .so and _obj_dir, so the library is renamed afterwards. Both are
# removed first, because a failed build must leave no .so for the mv to pick up.
# The port lists that vlnggen extracted must match the bit order of the decks' d_cosim
# instances (din, then dout before wl), so the recipe fails on any other order or width.
$(CTRL_COSIM_LIB): $(CTRL_WRAPPER) $(CTRL_RTL)
	rm -rf $(CTRL_COSIM_DIR)/_obj_dir $(CTRL_COSIM_DIR)/.so $@
	mkdir -p $(CTRL_COSIM_DIR)
	cd $(CTRL_COSIM_DIR) && ngspice vlnggen -- --top-module lerix_ctrl_cosim \
		$(abspath $(CTRL_WRAPPER) $(CTRL_RTL))
	test "$$(grep -h VL_DATA $(CTRL_COSIM_DIR)/_obj_dir/inputs.h \
		$(CTRL_COSIM_DIR)/_obj_dir/outputs.h | sed 's/VL_DATA([0-9]*,//' | tr '\n' ' ')" \
		= "din,9,0) dout,10,0) wl,31,0) "
	mv $(CTRL_COSIM_DIR)/.so $@

logic-tb:
	mkdir -p $(CTRL_LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(CTRL_LOGIC_DIR)/tb_lerix_ctrl $(CTRL_TB) $(CTRL_RTL)
	vvp -n $(CTRL_LOGIC_DIR)/tb_lerix_ctrl
