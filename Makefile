IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: rtl test layout picture typical signoff paths dcpeak thd-levels clean

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# PYTHON FOR THE MEASUREMENT CODE
$(VENV)/done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest
	touch $@

test: $(VENV)/done rtl
	$(PYTHON) -m pytest -q tests

# DRAWN CORE
# KLayout's Python draws it with the kit's PCells.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py $@

# The picture in doc/ is committed; this target redraws it.
picture: build/layout/core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/picture.py $< doc/core_layout.png

# WHOLE CIRCUIT AT TYPICAL
typical: $(VENV)/done rtl layout
	signoff sim signoff/mikora.toml func --corner typical

signoff: $(VENV)/done rtl layout
	signoff run signoff/mikora.toml

# BENCHES NO ROW READS
# signoff run leaves out a bench that no row reads, so these targets run theirs at every corner.
CORNERS := typical,slow,fast

paths: $(VENV)/done layout
	signoff sim signoff/mikora.toml paths --corner $(CORNERS) -j 2

dcpeak: $(VENV)/done layout
	signoff sim signoff/mikora.toml dcpeak --corner $(CORNERS) --at vdd=3.0 -j 2

# THD AT LOW LEVELS
# One timed signoff sim for each level and corner, two at a time, each in its own folder.
THD_LEVELS := 1m 100u
THD_RUNS := $(foreach level,$(THD_LEVELS),$(foreach corner,typical slow fast,thd-$(level)-$(corner)))
THD_DIR := build/thd-levels

thd-levels: $(VENV)/done layout
	$(MAKE) -j 2 $(THD_RUNS)
	@for run in $(THD_RUNS); do \
	  echo "$$run: $$(grep -ho 'thd_db=[^,]*, thdn_db=[^ ,]*' $(THD_DIR)/$$run.log)" \
	    "rows=$$(grep -h 'No. of Data Rows' $(THD_DIR)/$$run/spec/thd/*/run.log | awk '{print $$NF}')" \
	    "seconds=$$(cat $(THD_DIR)/$$run.seconds)"; \
	done

.PHONY: $(THD_RUNS)
$(THD_RUNS): thd-%:
	@mkdir -p $(THD_DIR)
	/usr/bin/time -f %e -o $(THD_DIR)/$@.seconds signoff sim signoff/mikora.toml thd \
	  --corner $(word 2,$(subst -, ,$*)) --at vdd=3.0 --at level=$(word 1,$(subst -, ,$*)) \
	  --out $(THD_DIR)/$@ > $(THD_DIR)/$@.log 2>&1 || { cat $(THD_DIR)/$@.log; exit 1; }

clean:
	rm -rf build
