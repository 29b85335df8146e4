# ----------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of ocotap
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/ocotap.toml
CONFIGS := signoff/cap_bank.toml $(CONFIG)
CORNER  ?= typical

.PHONY: all setup model rtl layout test pytest signoff loop dco model-bench logic planner blocks crossings plots clean

all: model rtl

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

model: build/model/dco.osdi build/model/pfd_pump.osdi

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

rtl: build/rtl/ocotap_ctrl.vvp

# the drawn bank; klayout's Python is $(PYTHON_EXE)
layout: build/gds/cap_bank.gds

build/gds/cap_bank.gds: layout/cap_bank.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/cap_bank.py $@

build/rtl/ocotap_ctrl.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup all layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run, and either one failing fails the target
signoff: layout
	status=0; \
	for config in $(CONFIGS); do echo "---- $$config ----"; signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Single benches at one corner (CORNER=typical, slow or fast)
# ----------------------------------------------------------------------------

# signoff sim prints only at the end, so the bench's stage lines are
# followed in its log while it runs
SIM_DIR = build/signoff/ocotap.sim.$(1)/spec/$(1)/$(CORNER)

define followed
	rm -rf build/signoff/ocotap.sim.$(1)
	signoff sim $(CONFIG) $(1) --corner $(CORNER) & sim=$$!; \
	log=$(call SIM_DIR,$(1))/command.log; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 -f --pid=$$sim $$log | grep --line-buffered '^$(1): ' & fi; \
	wait $$sim
endef

loop: setup all
	$(call followed,loop)
	$(PYTHON) doc/plots/plot_lock.py $(call SIM_DIR,loop) doc/plots/lock_transient.png

dco: all
	signoff sim $(CONFIG) dco --corner $(CORNER)

# the model bench; `model` builds the Verilog-A models
model-bench: setup all
	$(call followed,model)

logic: rtl
	signoff sim $(CONFIG) logic

planner:
	signoff sim $(CONFIG) planner --corner typical

# block benches outside signoff, one at a time
BLOCKS := bias pump pfd detector_start divider sampler zeros outbuf

blocks:
	for block in $(BLOCKS); do \
	    echo "---- $$block ($(CORNER))"; \
	    OCOTAP_CORNER=$(CORNER) $(PYTHON) benches/$$block.py || exit 1; \
	done

# every block bench at the four crossings, outside sign-off
CROSSINGS := slow_cold fast_hot slow_passives_bcs fast_passives_wcs
CROSSING_BENCHES := bias pump pfd detector_start divider sampler zeros outbuf dco_start

crossings: all
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	        --out build/crossings/$$bench.$$corner || status=1; \
	done; done; exit $$status

# from the run folders of the last whole sign-off run
RUNS := build/signoff/ocotap/spec

plots: setup
	$(PYTHON) doc/plots/plot_tuning.py $(RUNS)/dco/typical $(RUNS)/dco/slow $(RUNS)/dco/fast doc/plots/tuning_curve.png
	$(PYTHON) doc/plots/plot_lock.py $(RUNS)/loop/$(CORNER) doc/plots/lock_transient.png

clean:
	rm -rf build
