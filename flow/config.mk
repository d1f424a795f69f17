export DESIGN_NAME = sigstep_ctrl
export PLATFORM = sky130hd

# the project root, from this file's own place
export SIGSTEP_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(SIGSTEP_ROOT)/rtl/sigstep_ctrl.sv $(SIGSTEP_ROOT)/rtl/sigstep_clkgate.sv
export VERILOG_INCLUDE_DIRS = $(SIGSTEP_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS
export SDC_FILE = $(SIGSTEP_ROOT)/flow/sigstep_ctrl.sdc
export SIGSTEP_SDC = $(SDC_FILE)

# Only the cells of rtl/synth_cells.txt and flow/cells.txt are used, so the power bench
# knows every cell of the routed netlist. Taps and fillers have no Liberty and stay free.
SIGSTEP_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export DONT_USE_CELLS := $(subst -dont_use,,$(shell cat $(SIGSTEP_ROOT)/rtl/synth_cells.txt $(SIGSTEP_ROOT)/flow/cells.txt \
    | python3 $(SIGSTEP_ROOT)/rtl/synth_cells.py $(SIGSTEP_LIBERTY) /dev/stdin))
ifeq ($(strip $(DONT_USE_CELLS)),)
  $(error flow/config.mk: no cell list, rtl/synth_cells.py failed)
endif
export ADDER_MAP_FILE :=

# area-oriented mapping, because the clock is only 20 MHz
export ABC_AREA = 1

# given here, because the stock flow reads it from a literal -period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 50000

# floorplan
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.75

# clock tree
# None is built (flow/cts.tcl). The hold repair that the stock step would run on ideal
# clocks runs after it on the propagated ones instead (flow/post_cts.tcl).
export PRE_CTS_TCL = $(SIGSTEP_ROOT)/flow/cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SIGSTEP_ROOT)/flow/post_cts.tcl

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# conb_1 breaks npc.2 beside some cells, so every legalisation pads it
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SIGSTEP_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SIGSTEP_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SIGSTEP_ROOT)/flow/padding.tcl
