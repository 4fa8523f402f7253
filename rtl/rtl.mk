# rtl.mk: kt_ctrl's RTL bench and its d_cosim library. Included by the top Makefile; run from
# the repository root. Everything built goes under build/.
#
#   make rtl-test   Icarus bench of kt_ctrl (WINDOW 8 and 256); prints "failures = N"
#   make cosim      build/kt_cosim.so for ngspice's d_cosim (Verilator, WINDOW 8)
#   make flow       kt_ctrl (WINDOW 256) through the stock flow on sky130hd; prints its slack
#   make flow-test  tests of the flow bench's figure script

# signoff runs the bench once for each corner of its row, side by side, so each of those runs
# builds in its own folder.
RTL_BUILD    ?= build/rtl$(if $(SIGNOFF_CORNER),/$(SIGNOFF_CORNER))
COSIM_BUILD  ?= build/cosim
COSIM_WINDOW ?= 8
VLNGGEN      ?= /usr/local/share/ngspice/scripts/vlnggen
IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE      ?= ngspice

.PHONY: rtl-test cosim flow flow-test

# The bench of kt_ctrl alone, then conversions on the timed core model at each corner, with the
# parameters that `make model-params` fitted from the block benches (model/params/CORNER).
MODEL_CORNERS := tt ss ff sf fs

rtl-test: $(RTL_BUILD)/kt_ctrl_tb.vvp $(foreach c,$(MODEL_CORNERS),$(RTL_BUILD)/kt_model_tb_$(c).vvp)
	bash rtl/rtl_test.sh $(RTL_BUILD) $(MODEL_CORNERS)

$(RTL_BUILD)/kt_model_tb_%.vvp: model/kt_core_model.sv model/kt_model_tb.sv rtl/kt_ctrl.sv model/params/%/kt_model_params.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I model/params/$* -s kt_model_tb -o $@ \
	  model/kt_core_model.sv model/kt_model_tb.sv rtl/kt_ctrl.sv

$(RTL_BUILD)/kt_ctrl_tb.vvp: rtl/kt_ctrl.sv rtl/kt_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s kt_ctrl_tb -o $@ $^

# vlnggen names its output after the first *.v argument and reads Verilator's options after
# "--"; kt_cosim.v is a link to the .sv source, read as SystemVerilog (+1800-2017ext+v).
# Verilator's own flags are -Os -fpic (no -march); at most two compile jobs.
cosim: build/kt_cosim.so

build/kt_cosim.so: rtl/kt_cosim.sv rtl/kt_ctrl.sv
	rm -rf $(COSIM_BUILD)
	mkdir -p $(COSIM_BUILD)
	ln -s $(CURDIR)/rtl/kt_cosim.sv $(COSIM_BUILD)/kt_cosim.v
	cd $(COSIM_BUILD) && $(NGSPICE) $(VLNGGEN) -- --top-module kt_cosim -GWINDOW=$(COSIM_WINDOW) \
	  --build-jobs 2 -Wall +1800-2017ext+v kt_cosim.v $(CURDIR)/rtl/kt_ctrl.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	@test -f $(COSIM_BUILD)/kt_cosim.so || { tail -30 $(COSIM_BUILD)/vlnggen.log; exit 1; }
	cp $(COSIM_BUILD)/kt_cosim.so $@

# The flow writes under build/flow and never into $(FLOW_HOME).
flow:
	bash flow/run.sh

flow-test:
	python3 flow/test_flow_figures.py
