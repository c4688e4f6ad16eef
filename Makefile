IVERILOG ?= /usr/local/bin/iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: rtl seq test typical layout picture model flow sweeps datasheet signoff paths dcpeak thd-levels thd-hot clean

# SEQUENCER
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# The testbench and the reset test compile the RTL themselves in their run folder.
seq:
	signoff sim signoff/mikora.toml seq --corner typical --samples 0

# PYTHON FOR THE MEASUREMENT CODE AND THE PLOTS
$(VENV)/done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest matplotlib
	touch $@

test: $(VENV)/done rtl
	$(PYTHON) -m pytest -q tests

# WHOLE CIRCUIT AT TYPICAL
typical: $(VENV)/done rtl layout
	signoff sim signoff/mikora.toml func --corner typical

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

# MODEL
# The model bench compiles its own copy in each run folder, so no run reads a stale build.
model: build/model/mikora.osdi $(VENV)/done layout
	signoff sim signoff/mikora.toml model --corner typical,slow,fast --samples 0 -j 3

build/model/mikora.osdi: model/mikora.va
	mkdir -p $(@D)
	openvaf $< -o $@

# SEQUENCER THROUGH THE STOCK FLOW
flow: $(VENV)/done
	signoff sim signoff/mikora.toml flow

# SWEEPS
# The model's sweeps at each corner, the THD ones on 3.0 V as the thd row, with transistor
# points from the thd bench: 0.1, 1 and 20 mW at 1 kHz, and 10 mW at 1 and 5 kHz. The model's
# PSRR run also writes the psrr deck's whole curve and the loop gain into both loads.
# model/sweep_tables.py writes doc/sweeps/ from the runs and lists any that gave nothing.
SWEEP_DIR := build/sweeps
SWEEP_POINTS := 100u-1000 1m-1000 20m-1000 10m-1000 10m-5000
SWEEP_THD := $(foreach corner,typical slow fast,$(foreach point,$(SWEEP_POINTS),sweep-$(point)-$(corner)))
SWEEP_MODEL_THD := $(foreach corner,typical slow fast,sweep-model-thd-$(corner))
SWEEP_MODEL_PSRR := $(foreach corner,typical slow fast,sweep-model-psrr-$(corner))
SWEEP_MODEL := $(SWEEP_MODEL_THD) $(SWEEP_MODEL_PSRR)
SIM_JOBS_SWEEPS := 4

sweeps: THD_DIR := $(SWEEP_DIR)
sweeps: build/model/mikora.osdi $(VENV)/done layout
	rm -rf $(SWEEP_DIR)
	-$(MAKE) --no-print-directory -k -j $(SIM_JOBS_SWEEPS) $(SWEEP_MODEL) $(SWEEP_THD)
	$(call thd_report,$(SWEEP_THD))
	$(PYTHON) model/sweep_tables.py $(SWEEP_DIR) doc/sweeps

.PHONY: $(SWEEP_THD) $(SWEEP_MODEL)
$(SWEEP_THD): THD_DIR := $(SWEEP_DIR)
$(SWEEP_THD): sweep-%:
	$(call thd_timed,$@,--corner $(word 3,$(subst -, ,$*)) --at vdd=3.0 --at level=$(word 1,$(subst -, ,$*)) --at tone=$(word 2,$(subst -, ,$*)))

$(SWEEP_MODEL_THD): sweep-model-thd-%:
	@mkdir -p $(SWEEP_DIR)
	signoff sim signoff/mikora.toml model_thd_sweeps --corner $* --at vdd=3.0 --samples 0 --out $(SWEEP_DIR)/$@ > $(SWEEP_DIR)/$@.log 2>&1

$(SWEEP_MODEL_PSRR): sweep-model-psrr-%:
	@mkdir -p $(SWEEP_DIR)
	signoff sim signoff/mikora.toml model_psrr_sweep --corner $* --samples 0 --out $(SWEEP_DIR)/$@ > $(SWEEP_DIR)/$@.log 2>&1

# CROSSINGS AND RECORDS OUTSIDE CI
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

# DATASHEET
# The curves of doc/datasheet.md: doc/sweeps/ as make sweeps left it, and a wake and a
# loop run at typical on the extracted core.
DATASHEET_DIR := build/datasheet

datasheet: $(VENV)/done rtl layout
	rm -rf $(DATASHEET_DIR)
	signoff sim signoff/mikora.toml wake --corner typical --samples 0 --out $(DATASHEET_DIR)/wake
	$(PYTHON) doc/plots.py doc/sweeps $(DATASHEET_DIR) doc

# SIGN-OFF
signoff: $(VENV)/done rtl layout
	signoff run signoff/mikora.toml

clean:
	rm -rf build
