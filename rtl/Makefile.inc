RTL_SOURCES := rtl/sigstep_ctrl.sv rtl/sigstep_clkgate.sv
RTL_BUILD := build/rtl
SKY130_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SKY130_HD_LIB := $(SKY130_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# stage-2 top-plate units and gain ratio at code 0, typical corner
CAL_N ?= 57.6
CAL_R0 ?= 1.16

.PHONY: rtl gl caltable caltable-check ctrl-lint ctrl-check

rtl: caltable-check $(RTL_BUILD)/sigstep_ctrl.vvp

gl: $(RTL_BUILD)/sigstep_ctrl_gl.spice

# The table is committed so that lint, synthesis and the flow read it without a build.
# The build copy only shows that it still matches CAL_N and CAL_R0.
caltable:
	python3 rtl/caltable.py $(CAL_N) $(CAL_R0) -o rtl/sigstep_caltable.svh

caltable-check:
	python3 rtl/caltable.py $(CAL_N) $(CAL_R0) -o $(RTL_BUILD)/sigstep_caltable.svh
	@cmp -s $(RTL_BUILD)/sigstep_caltable.svh rtl/sigstep_caltable.svh || { \
	  echo "rtl/sigstep_caltable.svh does not match N = $(CAL_N), r0 = $(CAL_R0): run make caltable" >&2; \
	  exit 1; }

$(RTL_BUILD)/sigstep_ctrl.vvp: $(RTL_SOURCES) rtl/sigstep_caltable.svh
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sigstep_ctrl -I rtl -o $@ $(RTL_SOURCES)

# synthesis onto sky130_fd_sc_hd at tt
# Only the cells of rtl/synth_cells.txt are used, so the power bench knows every cell it simulates.
$(RTL_BUILD)/dont_use.txt: rtl/synth_cells.py rtl/synth_cells.txt
	@mkdir -p $(RTL_BUILD)
	python3 rtl/synth_cells.py $(SKY130_HD_LIB) rtl/synth_cells.txt > $@ || { rm -f $@; exit 1; }

$(RTL_BUILD)/sigstep_ctrl_gl.v: $(RTL_SOURCES) rtl/sigstep_caltable.svh $(RTL_BUILD)/dont_use.txt
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "\
	  read_liberty -lib $(SKY130_HD_LIB); \
	  read_slang -D SKY130_CELLS -I rtl --top sigstep_ctrl $(RTL_SOURCES); \
	  synth -top sigstep_ctrl -flatten; \
	  dfflibmap $$(cat $(RTL_BUILD)/dont_use.txt) -liberty $(SKY130_HD_LIB); \
	  abc $$(cat $(RTL_BUILD)/dont_use.txt) -liberty $(SKY130_HD_LIB); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*; \
	  check -assert; \
	  tee -q -o $(RTL_BUILD)/sigstep_ctrl_gl.stat stat -liberty $(SKY130_HD_LIB); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

$(RTL_BUILD)/sigstep_ctrl_gl.spice: $(RTL_BUILD)/sigstep_ctrl_gl.v scripts/gl_spice.py
	python3 scripts/gl_spice.py $< $(SKY130_HD)/spice/sky130_fd_sc_hd.spice -o $@

ctrl-lint:
	verilator --lint-only -Wall -Irtl --top-module sigstep_ctrl $(RTL_SOURCES)

$(RTL_BUILD)/ctrl_tb.vvp: tests/cases/ctrl_tb.sv $(RTL_SOURCES) rtl/sigstep_caltable.svh
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s ctrl_tb -I rtl -DCAL_N=$(CAL_N) -DCAL_R0=$(CAL_R0) -o $@ tests/cases/ctrl_tb.sv $(RTL_SOURCES)

ctrl-check: $(RTL_BUILD)/ctrl_tb.vvp
	vvp -n $<
