SHELL  := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD  := build
CURVE_POINTS := 0.45,0.6,0.75,0.9,1.05,1.2,1.35,1.5,1.65,1.8

.PHONY: all requirements rtl layout extract curve-build curve crossings records datasheet check test signoff minutes system spread clean

all: rtl layout extract curve-build

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/trice_seq_cosim.vvp

$(BUILD)/rtl/trice_seq_cosim.vvp: rtl/trice_seq.sv rtl/trice_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# DRAWN CORE
layout:
	$(PYTHON_EXE) layout/trice_layout.py

# The sizing script and the models configuration read the switch's extracted netlist. Its 162
# finger devices are merged into the schematic's two, which halves the time of a pa run.
extract: layout
	signoff extract signoff/trice_sw.toml trice_sw
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/trice_sw.spice --out $(BUILD)/extracted/trice_sw_merged.spice

# TYPICAL DETECTOR CURVE
# curve-build remakes it under build/ for the rebuilt check, curve renews the committed copy.
curve-build:
	time $(PYTHON) tools/make_curve.py --points $(CURVE_POINTS) --out $(BUILD)/curve/detector_curve_tt.csv

curve:
	$(PYTHON) tools/make_curve.py --points $(CURVE_POINTS) --out data/detector_curve_tt.csv

# PYTHON PACKAGES
requirements: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB AND TESTS
# The pa bench at the nominal point prints output power, efficiency and DC power first, then the
# whole circuit runs its test sequences. spread adds the detector's mismatch samples at typical.
system: requirements rtl extract
	signoff sim signoff/trice.toml pa --corner tt --at vpa=0.9,1.0,1.2 --samples 0 --out $(BUILD)/system/pa
	signoff sim signoff/trice.toml system --corner tt --out $(BUILD)/system/system

spread: requirements rtl extract
	signoff sim signoff/trice.toml pa --corner tt --at vpa=0.9,1.2 --out $(BUILD)/spread

# CROSSINGS, OUTSIDE CI
CROSSINGS := ss_low_passives,ff_high_passives,ff_cold,ff_hot_low_vdd,ss_cold_high_vdd
EN_PHASES := 0,51.02p,102.04p,153.06p,204.08p,255.10p,306.12p,357.14p
CROSSING_RUNS := $(BUILD)/crossings

crossings: requirements all
	-signoff sim crossings/trice_crossings.toml pa --corner $(CROSSINGS) --at vpa=0.9,1.2 --samples 2 --out $(CROSSING_RUNS)/pa
	-signoff sim crossings/trice_crossings.toml pa --corner tt --at vpa=0.9 --at en_delay=$(EN_PHASES) --samples 2 --out $(CROSSING_RUNS)/phase
	-signoff sim crossings/trice_crossings.toml cmp --corner $(CROSSINGS) --samples 0 --out $(CROSSING_RUNS)/cmp
	-signoff sim crossings/trice_crossings.toml system --corner $(CROSSINGS) --out $(CROSSING_RUNS)/system
	$(PYTHON) tools/crossings_record.py --runs $(CROSSING_RUNS) --commit $$(git rev-parse --short HEAD) --out doc/crossings.rst

# Each step prints its wall, user and system seconds, and the runs' minutes by bench follow.
export TIMEFORMAT := %R s wall, %U s user, %S s system

# The sizing script's tests read the extracted switch.
test: requirements extract
	time $(PYTHON) -m pytest -q tests

CONFIGS := trice trice_drvout trice_sw trice_det

signoff: requirements all
	status=0; for config in $(CONFIGS); do time signoff run signoff/$$config.toml || status=1; done; exit $$status

minutes:
	$(PYTHON) tools/bench_minutes.py $(addprefix $(BUILD)/signoff/,$(CONFIGS))

check: test signoff minutes

clean:
	rm -rf $(BUILD)

# MODEL RECORDS, OUTSIDE CI
RECORD_RUNS := $(BUILD)/records

records: requirements all
	rm -rf $(RECORD_RUNS)
	signoff sim records/trice_records.toml model_records -j 3 --corner tt,ss_cold,ss_hot,ff_hot --out $(RECORD_RUNS)/corners
	signoff sim records/trice_records.toml model_records -j 3 --corner tt --at temp=-40,0,27,55,85 --out $(RECORD_RUNS)/temp
	signoff sim records/trice_records.toml model_records -j 3 --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --out $(RECORD_RUNS)/vdd
	signoff sim signoff/trice.toml pa --corner tt --at vpa=0.9 --samples 0 --out $(RECORD_RUNS)/waves
	$(PYTHON) tools/model_records.py --corners $(RECORD_RUNS)/corners --temp-vdd $(RECORD_RUNS)/temp $(RECORD_RUNS)/vdd \
		--run "make records of commit $$(git rev-parse --short HEAD)" --out data/model_records

# DATASHEET
# The labels name the runs behind the inputs, e.g. VALUES_RUN="signoff run of commit abc1234".
DATASHEET_VALUES := $(BUILD)/signoff/trice/spec/values.csv
DATASHEET_WAVEFORM := $(RECORD_RUNS)/waves/spec/pa/tt_vpa_0.9/pa.txt
CURVE_RUN ?= make curve, committed in $(shell git log -1 --format=%h -- data/detector_curve_tt.csv)

datasheet: requirements
	$(PYTHON) tools/datasheet_plots.py --values $(DATASHEET_VALUES) \
		--vpa-sweep data/model_records/pout_vs_vpa.csv --temp-vdd-sweep data/model_records/pout_vs_temp_vdd.csv \
		--waveform $(DATASHEET_WAVEFORM) --curve data/detector_curve_tt.csv \
		--run values="$(VALUES_RUN)" --run records="$(RECORDS_RUN)" --run waveform="$(WAVEFORM_RUN)" \
		--run curve="$(CURVE_RUN)" --out doc
