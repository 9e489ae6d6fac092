# SAR control: the Icarus image for ngspice d_cosim, the Yosys netlist on the kit's cells and its
# SPICE view (sar_ctrl_gates). Included by the top Makefile (`make rtl`).
RTL_BUILD  = build/rtl
STDCELL    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_LIB    = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_SPICE  = $(STDCELL)/spice/sg13g2_stdcell.spice
RTL_SRC    = rtl/sar_ctrl.sv

.PHONY: rtl rtl-test logic
rtl: $(RTL_BUILD)/sar_ctrl.vvp $(RTL_BUILD)/sar_ctrl_syn.v $(RTL_BUILD)/sar_ctrl_gates.sp

$(RTL_BUILD):
	mkdir -p $@

# (a) the RTL for d_cosim (simulation="ivlng")
$(RTL_BUILD)/sar_ctrl.vvp: $(RTL_SRC) | $(RTL_BUILD)
	iverilog -g2012 -o $@ $(RTL_SRC)

# (b) synthesis to the kit's typical Liberty
$(RTL_BUILD)/sar_ctrl_syn.v: $(RTL_SRC) rtl/sar_ctrl_syn.tcl | $(RTL_BUILD)
	LIB=$(RTL_LIB) OUT=$(RTL_BUILD) yosys -q -l $(RTL_BUILD)/sar_ctrl_syn.log -c rtl/sar_ctrl_syn.tcl

# (c) its SPICE view on the kit's cells
$(RTL_BUILD)/sar_ctrl_gates.sp: $(RTL_BUILD)/sar_ctrl_syn.v rtl/gates2spice.py
	$(PYTHON) rtl/gates2spice.py $< $(RTL_SPICE) $@

# the logic bench (sign-off bench logic): the self-checking bench and the reset test on the RTL and
# on the gate netlist, a few seconds; logs in build/logic
logic: rtl
	$(PYTHON) rtl/logic_bench.py

# the logic bench's tests, the planted logic fault and gates2spice's tests
rtl-test: rtl
	$(PYTHON) -m pytest -q tests/test_rtl.py
