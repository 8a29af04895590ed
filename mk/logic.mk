# Trim search logic

LOGIC_RTL := rtl/trim_sar.sv rtl/trim_sar_cosim.sv

# Build the Icarus image for d_cosim
build/trim_sar_cosim.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	@echo "building $@"
	iverilog -g2012 -s trim_sar_cosim -o $@ $(LOGIC_RTL)

# Convert the routed search to SPICE for the idd bench
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_LEF := $(STDCELL)/lef/sg13g2_stdcell.lef
FLOW_RESULTS := build/flow/results/ihp-sg13g2/trim_sar/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SOURCES := rtl/trim_sar.sv flow/run.py flow/config.mk flow/trim_sar.sdc flow/tracks.tcl flow/fastroute.tcl
LOGIC_GATES := build/logic/trim_sar_routed.spice

# The order of the ports that benches/idd_logic.cir connects
LOGIC_PORTS := clk rst_n trim_en code_in0 code_in1 code_in2 code_in3 code_in4 flag \
  code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 \
  trial_rst code_out0 code_out1 code_out2 code_out3 code_out4 done

$(FLOW_NETLIST): $(FLOW_SOURCES)
	python3 flow/run.py

# 6_final.v leaves out the cells that the flow counts as physical only (fill,
# decap, antenna), so the DEF's placement is read as well
$(LOGIC_GATES): $(FLOW_NETLIST) tools/gates_spice.py
	@mkdir -p $(@D)
	python3 tools/gates_spice.py $< $(STDCELL_SPICE) $@ --def $(FLOW_RESULTS)/6_final.def \
	  --lef $(STDCELL_LEF) --subckt trim_sar_routed --ports "$(LOGIC_PORTS)"

# Run the Icarus self-test
.PHONY: logic-test
logic-test:
	bash tests/logic/run.sh

# Run the search through the stock flow and time it at slow and fast
.PHONY: flow
flow:
	python3 flow/run.py

.PHONY: logic-clean
logic-clean:
	rm -f build/trim_sar_cosim.vvp
	rm -rf build/logic
	rm -rf build/tests/logic build/flow
