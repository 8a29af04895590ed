# Trim search logic

LOGIC_RTL := rtl/trim_sar.sv rtl/trim_sar_cosim.sv

# Build the Icarus image for d_cosim
build/trim_sar_cosim.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	@echo "building $@"
	iverilog -g2012 -s trim_sar_cosim -o $@ $(LOGIC_RTL)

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
	rm -rf build/tests/logic build/flow
