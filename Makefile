IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: rtl test layout picture typical signoff clean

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

clean:
	rm -rf build
