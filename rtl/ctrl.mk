# CONTROLLER COSIM LIBRARY
CTRL_BUILD := build/ctrl
CTRL_RTL := rtl/qdll_ctrl.sv rtl/qdll_ctrl_cosim.sv
CTRL_SO := $(CTRL_BUILD)/qdll_ctrl_cosim.so

.PHONY: ctrl
ctrl: $(CTRL_SO)

# vlnggen names its library after the first argument ending in .v. The sources
# are .sv, so it writes a bare .so and _obj_dir, and the library is renamed here.
$(CTRL_SO): $(CTRL_RTL) rtl/ctrl.mk
	@rm -rf $(CTRL_BUILD) && mkdir -p $(CTRL_BUILD)
	cd $(CTRL_BUILD) && ngspice vlnggen -- --top-module qdll_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(CTRL_RTL)) > vlnggen.log 2>&1
	@test -f $(CTRL_BUILD)/.so || { echo "vlnggen built no library (see $(CTRL_BUILD)/vlnggen.log)"; exit 1; }
	@printf 'ins\nchains\nchains_b\nstatus\n' > $(CTRL_BUILD)/expected_ports.txt
	@cat $(CTRL_BUILD)/_obj_dir/inputs.h $(CTRL_BUILD)/_obj_dir/outputs.h \
		| sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' > $(CTRL_BUILD)/ports.txt
	@cmp -s $(CTRL_BUILD)/ports.txt $(CTRL_BUILD)/expected_ports.txt || \
		{ echo "cosim port order differs from rtl/ctrl.sp: $$(tr '\n' ' ' < $(CTRL_BUILD)/ports.txt)"; exit 1; }
	mv $(CTRL_BUILD)/.so $@
