# ----------------------------------------------------------------------------
# Makefile.inc    Logic testbenches and d_cosim run
# ----------------------------------------------------------------------------
PYTHON      ?= python3
RTL_SOURCES := rtl/ocotap_ctrl.sv

.PHONY: rtl-test rtl-cosim

rtl-test: $(RTL_SOURCES)
	$(PYTHON) -m pytest -q tests/test_rtl.py

rtl-cosim: $(RTL_SOURCES)
	$(PYTHON) benches/cosim.py
