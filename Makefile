IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: rtl test typical signoff paths dcpeak thd-levels clean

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

# WHOLE CIRCUIT AT TYPICAL
typical: $(VENV)/done rtl
	signoff sim signoff/mikora.toml func --corner typical

signoff: $(VENV)/done rtl
	signoff run signoff/mikora.toml

# BENCHES NO ROW READS
# signoff run leaves out a bench that no row reads, so these targets run theirs at every corner.
CORNERS := typical,slow,fast

paths: $(VENV)/done
	signoff sim signoff/mikora.toml paths --corner $(CORNERS) -j 2

dcpeak: $(VENV)/done
	signoff sim signoff/mikora.toml dcpeak --corner $(CORNERS) --at vdd=3.0 -j 2

# THD AT LOW LEVELS
# One timed signoff sim for each level and corner, two at a time, each in its own folder.
THD_LEVELS := 1m 100u
THD_RUNS := $(foreach level,$(THD_LEVELS),$(foreach corner,typical slow fast,thd-$(level)-$(corner)))
THD_DIR := build/thd-levels

thd-levels: $(VENV)/done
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
