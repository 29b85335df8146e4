# ----------------------------------------------------------------------------
# Makefile.inc    Logic testbenches and d_cosim run
# ----------------------------------------------------------------------------
PYTHON      ?= python3
RTL_SOURCES := rtl/ocotap_common.sv rtl/ocotap_registers.sv rtl/ocotap_edge_counter.sv \
               rtl/ocotap_trim.sv rtl/ocotap_integral.sv rtl/ocotap_lock_detector.sv \
               rtl/ocotap_sequencer.sv rtl/ocotap_ctrl.sv

.PHONY: rtl-test rtl-cosim rtl-check

rtl-test: $(RTL_SOURCES)
	$(PYTHON) -m pytest -q tests/test_rtl.py

rtl-cosim: $(RTL_SOURCES)
	$(PYTHON) benches/cosim.py

# no latches, and every process synthesises
rtl-check: $(RTL_SOURCES)
	yosys -q -p "read_slang $(RTL_SOURCES) --top ocotap_ctrl; synth -top ocotap_ctrl; check -assert"
	iverilog -g2012 -Wall -o /dev/null $(RTL_SOURCES)
