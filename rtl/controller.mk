# SAR and DWA controller: Icarus model, testbenches, kit-cell netlist

CONTROLLER_BUILD := build/controller
CONTROLLER_RTL   := rtl/sar_dwa_controller.sv
CONTROLLER_TESTS := controller_tb controller_reset_tb
CONTROLLER_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONTROLLER_LIB   := $(CONTROLLER_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONTROLLER_KIT   := $(CONTROLLER_HD)/spice/sky130_fd_sc_hd.spice
CONTROLLER_CELLS := $(CONTROLLER_HD)/verilog/primitives.v $(CONTROLLER_HD)/verilog/sky130_fd_sc_hd.v
CONTROLLER_PORTS := VDDD VSSD CLK RST_N READY DATA DOUT2 DOUT1 DOUT0 DONE MUP MDN LUP LDN \
                    SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN
CONTROLLER_AVOID := -dont_use *lpflow* -dont_use *probe*

.PHONY: controller controller-bench controller-netlist controller-flow

# d_cosim model
controller: $(CONTROLLER_BUILD)/controller_cosim.vvp

$(CONTROLLER_BUILD)/controller_cosim.vvp: $(CONTROLLER_RTL) rtl/controller_cosim.sv
	@mkdir -p $(CONTROLLER_BUILD)
	iverilog -g2012 -s controller_cosim -o $@ $^

# synthesis
# Two netlists are written. The one with bus ports runs the testbenches, and
# the one with split ports feeds the SPICE converter.
controller-netlist: $(CONTROLLER_BUILD)/sar_dwa_controller.spice

$(CONTROLLER_BUILD)/sar_dwa_controller.v: $(CONTROLLER_RTL) rtl/controller.mk
	@mkdir -p $(CONTROLLER_BUILD)
	TMPDIR=/tmp yosys -q -l $(CONTROLLER_BUILD)/synth.log -p "\
	  read_slang $<; \
	  synth -top sar_dwa_controller -flatten; \
	  dfflibmap -liberty $(CONTROLLER_LIB) $(CONTROLLER_AVOID); \
	  abc -liberty $(CONTROLLER_LIB) $(CONTROLLER_AVOID); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; \
	  opt_clean -purge; \
	  write_verilog -noattr -noexpr $(CONTROLLER_BUILD)/sar_dwa_controller_bus.v; \
	  splitnets -ports; \
	  opt_clean -purge; \
	  tee -o $(CONTROLLER_BUILD)/synth_stat.txt stat -liberty $(CONTROLLER_LIB); \
	  write_verilog -noattr -noexpr $@"

$(CONTROLLER_BUILD)/sar_dwa_controller_bus.v: $(CONTROLLER_BUILD)/sar_dwa_controller.v

$(CONTROLLER_BUILD)/sar_dwa_controller.spice: $(CONTROLLER_BUILD)/sar_dwa_controller.v rtl/gates_to_spice.py
	python3 rtl/gates_to_spice.py $< $(CONTROLLER_KIT) $@ --ports "$(CONTROLLER_PORTS)"

# testbenches, on the RTL and on the synthesized netlist
$(CONTROLLER_BUILD)/%_tb.vvp: $(CONTROLLER_RTL) tests/controller/%_tb.sv
	@mkdir -p $(CONTROLLER_BUILD)
	iverilog -g2012 -s $*_tb -o $@ $^

$(CONTROLLER_BUILD)/%_tb_gates.vvp: $(CONTROLLER_BUILD)/sar_dwa_controller_bus.v tests/controller/%_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s $*_tb -o $@ $(CONTROLLER_CELLS) $^ 2> $@.warnings

# Each run prints its own failures line. Only the total goes out under that
# name, so the figure appears once, and a run that stops early fails the target.
CONTROLLER_RUNS := $(CONTROLLER_TESTS) $(CONTROLLER_TESTS:%=%_gates)

controller-bench: $(CONTROLLER_RUNS:%=$(CONTROLLER_BUILD)/%.vvp)
	@total=0; \
	for run in $(CONTROLLER_RUNS); do \
	  vvp -n $(CONTROLLER_BUILD)/$$run.vvp > $(CONTROLLER_BUILD)/$$run.log 2>&1; \
	  count=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(CONTROLLER_BUILD)/$$run.log); \
	  if [ -z "$$count" ]; then cat $(CONTROLLER_BUILD)/$$run.log; echo "$$run did not finish"; exit 1; fi; \
	  grep -v -e '^failures = ' -e 'finish called' $(CONTROLLER_BUILD)/$$run.log | sed "s/^/$$run: /"; \
	  total=$$((total + count)); \
	done; \
	echo "failures = $$total"

# stock OpenROAD flow, with routing violations and slack at the slow and fast corners
controller-flow:
	bash rtl/controller_flow.sh
