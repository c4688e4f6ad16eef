IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: rtl test typical signoff paths clean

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

clean:
	rm -rf build
