IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: rtl seq test layout picture typical flow signoff paths dcpeak thd-levels thd-hot clean

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# The testbench and the reset test compile the RTL themselves in their run folder.
seq:
	signoff sim signoff/mikora.toml seq --corner typical --samples 0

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

# The kit's PCell library writes and deletes a fixed file name in the temporary
# folder, so builds that run side by side (the faults check) each get their own.
build/layout/core.gds: layout/core.py
	mkdir -p $(@D)/tmp
	TMPDIR=$(CURDIR)/$(@D)/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py $@

# The picture in doc/ is committed; this target redraws it.
picture: build/layout/core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/picture.py $< doc/core_layout.png

# WHOLE CIRCUIT AT TYPICAL
typical: $(VENV)/done rtl layout
	signoff sim signoff/mikora.toml func --corner typical

# SEQUENCER THROUGH THE STOCK FLOW
flow: $(VENV)/done
	signoff sim signoff/mikora.toml flow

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

# $(1) run, $(2) signoff sim arguments: one timed thd run in a folder of its own
define thd_timed
	@mkdir -p $(THD_DIR)
	/usr/bin/time -f %e -o $(THD_DIR)/$(1).seconds signoff sim signoff/mikora.toml thd $(2) \
	  --out $(THD_DIR)/$(1) > $(THD_DIR)/$(1).log 2>&1 || { cat $(THD_DIR)/$(1).log; exit 1; }
endef

# $(1) runs: THD, THD+N, accepted time points and wall time of each
define thd_report
	@for run in $(1); do \
	  echo "$$run: $$(grep -ho 'thd_db=[^,]*, thdn_db=[^ ,]*' $(THD_DIR)/$$run.log)" \
	    "rows=$$(grep -h 'No. of Data Rows' $(THD_DIR)/$$run/spec/thd/*/run.log | awk '{print $$NF}')" \
	    "seconds=$$(cat $(THD_DIR)/$$run.seconds)"; \
	done
endef

thd-levels: $(VENV)/done layout
	$(MAKE) -j 2 $(THD_RUNS)
	$(call thd_report,$(THD_RUNS))

.PHONY: $(THD_RUNS)
$(THD_RUNS): thd-%:
	$(call thd_timed,$@,--corner $(word 2,$(subst -, ,$*)) --at vdd=3.0 --at level=$(word 1,$(subst -, ,$*)))

# THD AT 10 MW AT SS, 85 C, 3.0 V
# The crossing where the output PMOS has the least drive; CI runs thd at the three corners.
thd-hot: $(VENV)/done layout
	$(call thd_timed,thd-hot,--corner slow --at temp=85 --at vdd=3.0)
	$(call thd_report,thd-hot)

clean:
	rm -rf build

# RECORDS OUTSIDE CI
# No row reads these benches and the passive corners live only in a scratch copy,
# so signoff run leaves all of them out. Each run leaves build/records/RECORD/RUN.log,
# which begins with its command, and benches/record_tables.py writes the tables of
# doc/crossings.md from those logs. Two simulations run at a time.
RECORDS := build/records
SCRATCH := $(RECORDS)/crossings/project
SIM_JOBS := 2
RECORD_CORNERS := typical slow fast

.PHONY: records crossings supply-order wake-asleep rail-ramps pd-long

# $(1) record, $(2) run, $(3) project folder, $(4) bench, corner and crossing
define record_run
$(RECORDS)/$(1)/$(2).log: | $(filter-out .,$(3))
	@mkdir -p $$(@D)
	@echo "$(1) $(2)"
	@cd $(3) && command="signoff sim signoff/mikora.toml $(4) --samples 0"; \
	  { echo "folder: $(3)"; echo "command: $$$$command"; \
	    $$$$command -j 1 --out $(CURDIR)/$(RECORDS)/$(1)/$(2); echo "exit status: $$$$?"; } > $(CURDIR)/$$@ 2>&1
RECORD_LOGS_$(1) += $(RECORDS)/$(1)/$(2).log
endef

# $(1) target, $(2) record
define record_target
$(1): $(VENV)/done rtl layout
	rm -rf $(RECORDS)/$(2)
	$$(MAKE) --no-print-directory -j$(SIM_JOBS) $$(RECORD_LOGS_$(2))
	$(PYTHON) benches/record_tables.py doc/crossings.md $(2)
endef

# CROSSINGS
# Each block's shortest bench; dcpeak joins once the configuration has it.
CROSSING_BENCHES := startup cmbuf shift psrr loop $(if $(shell grep -s '^name = "dcpeak"' signoff/mikora.toml),dcpeak)
crossing_ss_cold_3v6 := --corner slow --at vdd=3.6
crossing_ff_hot_3v0 := --corner fast --at vdd=3.0
crossing_ss_hot_3v0 := --corner slow --at temp=85
crossing_ff_cold_3v6 := --corner fast --at temp=-40
$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,ss_cold_3v6 ff_hot_3v0 ss_hot_3v0 ff_cold_3v6,\
  $(eval $(call record_run,crossings,$(bench).$(crossing),.,$(bench) $(crossing_$(crossing))))))
$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,ss_low_rc ff_high_rc,\
  $(eval $(call record_run,crossings,$(bench).$(corner),$(SCRATCH),$(bench) --corner $(corner)))))

# The passive corners exist only in this copy, whose limits file gains them.
$(SCRATCH): build/layout/core.gds
	mkdir -p $@/build
	rsync -a --exclude /build --exclude /.git --exclude .pytest_cache ./ $@/
	cp -r build/rtl build/layout $@/build/
	cat benches/passive_corners.toml >> $@/signoff/mikora.limits.toml

# SUPPLY ORDER, WAKE-UP AFTER THE DAC SLEPT, POWER-DOWN OVER 240 US
# supply_order.inc, pd_long.sp and rail.sp read device currents by name, which only the
# schematic keeps, so those benches run with --schematic.
$(foreach bench,supply_vdd_first supply_vddd_first,$(foreach corner,$(RECORD_CORNERS),\
  $(eval $(call record_run,supply_order,$(bench).$(corner),.,$(bench) --corner $(corner) --schematic))))
$(eval $(call record_run,supply_order,supply_vdd_first.slow_4ms,.,supply_vdd_first --corner slow --at t_stop=4e-3 --schematic))
$(foreach bench,wake_asleep wake offdrain,$(foreach corner,$(RECORD_CORNERS),\
  $(eval $(call record_run,wake_dac_asleep,$(bench).$(corner),.,$(bench) --corner $(corner)))))
$(foreach corner,$(RECORD_CORNERS),$(eval $(call record_run,pd_long,pd_long.$(corner),.,pd_long --corner $(corner) --schematic)))

# SUPPLY RAMPS
# The from-rest ramp (5 us) and slower ones, at typical and at ff, 85 C and 3.0 V.
RAMPS := --at t_ramp=5e-6,1e-4,1e-3
CHARGES := --at v_couple=0,1.5
$(eval $(call record_run,rail,rail.typical,.,rail --corner typical $(RAMPS) $(CHARGES) --schematic))
$(eval $(call record_run,rail,rail.ff_hot_3v0,.,rail --corner fast --at vdd=3.0 $(RAMPS) $(CHARGES) --schematic))
$(eval $(call record_run,rail,rail_cycle.typical,.,rail_cycle --corner typical $(RAMPS)))
$(eval $(call record_run,rail,rail_cycle.ff_hot_3v0,.,rail_cycle --corner fast --at vdd=3.0 $(RAMPS)))

$(eval $(call record_target,crossings,crossings))
$(eval $(call record_target,supply-order,supply_order))
$(eval $(call record_target,wake-asleep,wake_dac_asleep))
$(eval $(call record_target,rail-ramps,rail))
$(eval $(call record_target,pd-long,pd_long))

records: $(VENV)/done rtl layout
	rm -rf $(RECORDS)
	$(MAKE) --no-print-directory -j$(SIM_JOBS) $(foreach record,crossings supply_order wake_dac_asleep rail pd_long,$(RECORD_LOGS_$(record)))
	$(PYTHON) benches/record_tables.py doc/crossings.md crossings supply_order wake_dac_asleep rail pd_long
