FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sigstep_ctrl/base
FLOW_INPUTS := flow/config.mk flow/sigstep_ctrl.sdc flow/cells.txt flow/padding.tcl flow/cts.tcl flow/post_cts.tcl \
	flow/timing.tcl flow/run.py \
	rtl/sigstep_ctrl.sv rtl/sigstep_clkgate.sv rtl/sigstep_caltable.svh rtl/synth_cells.txt rtl/synth_cells.py
FLOW_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow

# the controller routed and timed at its slow and fast corners, about 3 minutes on 2 threads
flow:
	$(PYTHON) flow/run.py

$(FLOW_RESULTS)/1_2_yosys.v $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	$(PYTHON) flow/run.py

# the routed controller for the power bench, with the wiring capacitance of its SPEF
build/rtl/sigstep_ctrl_gl.spice: $(FLOW_RESULTS)/1_2_yosys.v $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
		scripts/gl_spice.py
	$(PYTHON) scripts/gl_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_CELLS) --ports-from $(FLOW_RESULTS)/1_2_yosys.v \
	  --spef $(FLOW_RESULTS)/6_final.spef -o $@
