# Arasnap build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt_1p20V_27C
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

LAYOUTS = build/layout/arasnap_unit.gds build/layout/arasnap_unit_x8.gds build/layout/arasnap_slice.gds

BUILT = build/arasnap_ctrl.sp build/arasnap_ctrl_synth.v build/pattern_stimulus.sp build/power_stimulus.sp cells/arasnap.sp \
	$(LAYOUTS)

.PHONY: all ctrl layout sim power-split test rules logic flow wlen-tap check signoff pending crossings crossing plots records clean

all: $(BUILT)

ctrl: build/arasnap_ctrl.sp

build/arasnap_ctrl.sp build/arasnap_ctrl_synth.v &: rtl/arasnap_ctrl.sv synth/arasnap_ctrl.ys synth/ctrl_spice.py build/requirements.done
	mkdir -p build
	$(PYTHON) synth/ctrl_spice.py

build/pattern_stimulus.sp: arasnap/pattern.py
	mkdir -p build
	$(PYTHON) -m arasnap.pattern vectors pattern $@

build/power_stimulus.sp: arasnap/pattern.py
	mkdir -p build
	$(PYTHON) -m arasnap.pattern vectors power $@

cells/arasnap.sp: cells/arasnap_gen.py
	$(PYTHON) cells/arasnap_gen.py > $@

build/arasnap_split.sp: cells/arasnap_gen.py
	mkdir -p build
	$(PYTHON) cells/arasnap_gen.py --split > $@

# the drawn unit, its tile of eight and the slice, sizes and instances taken from their schematics
layout: $(LAYOUTS)

UNIT_SOURCES = layout/draw.py layout/arasnap_unit.py $(patsubst %,cells/arasnap_%.sp,precharge colmux wdrv senseamp unit)

# The kit's PCell library writes and deletes a file of a fixed name in the temporary directory
# as it loads, so two builds sharing one (the fault runs build side by side) break each other:
# each build gets its own.
define draw
	rm -rf build/layout/tmp_$(1) && mkdir -p build/layout/tmp_$(1)
	TMPDIR=$(abspath build/layout/tmp_$(1)) PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/$(1).py
	rm -rf build/layout/tmp_$(1)
endef

build/layout/arasnap_unit.gds: build/requirements.done $(UNIT_SOURCES)
	$(call draw,arasnap_unit)

build/layout/arasnap_unit_x8.gds: build/requirements.done $(UNIT_SOURCES) layout/arasnap_unit_x8.py cells/arasnap_unit_x8.sp
	$(call draw,arasnap_unit_x8)

build/layout/arasnap_slice.gds: build/requirements.done $(UNIT_SOURCES) layout/arasnap_slice.py \
		cells/arasnap_bitcell.sp cells/arasnap_slice.sp
	$(call draw,arasnap_slice)

# Python packages for the build, the tests and the bench scripts
build/requirements.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# one pattern run at one point, typical unless set: every pattern row's points at a corner would
# start six runs
SIM_VDD ?= 1.2
SIM_TEMP ?= 27

sim: all
	$(SIGNOFF) sim signoff/arasnap.toml pattern --corner $(CORNER) --at vdd=$(SIM_VDD) --at temp=$(SIM_TEMP)

# the power bench with each block on its own supply: charge a read a block, outside CI
power-split: all build/arasnap_split.sp
	$(SIGNOFF) sim signoff/arasnap.toml power_split --corner tt_1p20V_27C --out build/power_split

test: all build/requirements.done
	$(PYTHON) -m pytest -q tests

# our own measure of LU.b and the wide-metal spacing rules on the drawn unit and slice
rules: build/layout/arasnap_unit.gds build/layout/arasnap_slice.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/rules.py build/layout/arasnap_unit.gds --top arasnap_unit
	$(PYTHON_EXE) layout/rules.py build/layout/arasnap_slice.gds --top arasnap_slice

# both configurations run whole even when the first fails
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/arasnap.toml || status=1; \
	$(SIGNOFF) run signoff/arasnap_slice.toml || status=1; \
	$(SIGNOFF) run signoff/arasnap_unit.toml || status=1; \
	exit $$status

# Each block's shortest bench once at the crossings that the ranges allow, outside CI:
# slow and cold, fast and hot at low supply, fast at high supply and cold.
# The results are recorded in doc/crossings.rst.
CROSSING_BENCHES = rnm wm offset leakage read

crossings: all
	status=0; \
	$(MAKE) --no-print-directory crossing POINT=slow_cold AT_CORNER=ss_1p08V_m40C AT_VDD=1.08 AT_TEMP=-40 || status=1; \
	$(MAKE) --no-print-directory crossing POINT=fast_hot_low AT_CORNER=ff_1p32V_85C AT_VDD=1.08 AT_TEMP=85 || status=1; \
	$(MAKE) --no-print-directory crossing POINT=fast_cold_high AT_CORNER=ff_1p32V_85C AT_VDD=1.32 AT_TEMP=-40 || status=1; \
	exit $$status

# every bench runs even when one fails, so the record holds each figure; make fails at the end
crossing:
	mkdir -p build/crossings/$(POINT)
	failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/arasnap.toml $$bench --corner $(AT_CORNER) --samples 30 \
	    --at vdd=$(AT_VDD) --at temp=$(AT_TEMP) --out build/crossings/$(POINT)/$$bench \
	    > build/crossings/$(POINT)/$$bench.txt 2>&1 || failed=1; \
	  cat build/crossings/$(POINT)/$$bench.txt; \
	done; \
	exit $$failed

# the logic bench and reset test in Icarus, RTL and gate netlist
logic: build/arasnap_ctrl_synth.v
	$(PYTHON) -m arasnap.logic

# the control logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m arasnap.flow

# WLEN tap against the last predecoder output at every corner, outside CI (CTRL= a netlist)
CTRL ?= build/arasnap_ctrl.sp
wlen-tap: all
	$(PYTHON) -m arasnap.wlen_tap --ctrl $(CTRL) --out build/wlen_tap/$(basename $(notdir $(CTRL)))

# The datasheet's plots and typical figures, outside CI: the read bench at every corner, the cell
# margins at their worst corners, the offset's 30 samples, the short benches at tt, 1.2 V, 27 C,
# then doc/plots.py draws doc/*.png from the runs and prints the typical figures.
# The failure-rate plot reads the table that make records leaves in build/records.
PLOTS = build/plots
PLOT_JOBS ?= 2
FAILURE_RECORDS ?= build/records/failure_rate.csv

plots: all build/requirements.done
	$(SIGNOFF) sim signoff/arasnap.toml read -j $(PLOT_JOBS) --out $(PLOTS)/read
	$(SIGNOFF) sim signoff/arasnap.toml rnm -j $(PLOT_JOBS) --corner ff_1p32V_85C --at vdd=1.08 --at temp=85 \
	  --samples 30 --out $(PLOTS)/rnm
	$(SIGNOFF) sim signoff/arasnap.toml wm -j $(PLOT_JOBS) --corner sf_1p08V_m40C --at vdd=1.08 --at temp=-40 \
	  --out $(PLOTS)/wm
	$(SIGNOFF) sim signoff/arasnap.toml offset -j $(PLOT_JOBS) --samples 30 --out $(PLOTS)/offset
	$(SIGNOFF) sim signoff/arasnap.toml read rnm wm leakage -j $(PLOT_JOBS) --corner tt_1p20V_27C \
	  --at vdd=1.2 --at temp=27 --samples 30 --out $(PLOTS)/typical
	$(PYTHON) doc/plots.py $(PLOTS) --failure-records $(FAILURE_RECORDS)

# The model over supply and temperature at every corner, and a few mismatch samples of the
# transistor read beside the model's sigma, outside CI. Each point is one model run of about
# 150 CPU seconds; three run at a time. The records are written to doc/model_records.rst.
RECORD_VDD ?= 0.9 1.08 1.2 1.32
RECORD_TEMP ?= -40 27 85
RECORD_SAMPLES ?= 8
RECORD_SAMPLE_CORNER ?= tt_1p20V_27C

records: all
	$(PYTHON) -m arasnap.records --vdd $(RECORD_VDD) --temp $(RECORD_TEMP) \
	  --samples $(RECORD_SAMPLES) --sample-corner $(RECORD_SAMPLE_CORNER) --jobs 3 \
	  --out build/records --doc doc/model_records.rst

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all test pending rules signoff

clean:
	rm -rf build
