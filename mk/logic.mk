# Trim search logic

LOGIC_RTL := rtl/trim_sar.sv rtl/trim_sar_cosim.sv

# Build the Icarus image for d_cosim
build/trim_sar_cosim.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	@echo "building $@"
	iverilog -g2012 -s trim_sar_cosim -o $@ $(LOGIC_RTL)

# Synthesise the search onto the kit's cells for the idd bench
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_DONT_USE := -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_sighold -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
LOGIC_GATES := build/logic/trim_sar_gates.spice

build/logic/trim_sar_gates.v: rtl/trim_sar.sv
	@mkdir -p $(@D)
	@echo "synthesising $@"
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(STDCELL_LIB); \
	  read_slang rtl/trim_sar.sv --top trim_sar; synth -top trim_sar -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB) $(STDCELL_DONT_USE); \
	  abc -liberty $(STDCELL_LIB) $(STDCELL_DONT_USE); opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  splitnets -ports; insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; check -assert; \
	  stat -liberty $(STDCELL_LIB); write_verilog -noattr -noexpr -nohex -nodec $@"

$(LOGIC_GATES): build/logic/trim_sar_gates.v tools/gates_spice.py
	python3 tools/gates_spice.py $< $(STDCELL_SPICE) $@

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
