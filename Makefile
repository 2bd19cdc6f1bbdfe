# Arasnap build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt_1p20V_27C
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

BUILT = build/arasnap_ctrl.sp build/pattern_stimulus.sp build/power_stimulus.sp cells/arasnap.sp \
	build/layout/arasnap_slice.gds

.PHONY: all ctrl layout sim test check signoff pending clean

all: $(BUILT)

ctrl: build/arasnap_ctrl.sp

build/arasnap_ctrl.sp: rtl/arasnap_ctrl.sv synth/arasnap_ctrl.ys synth/ctrl_spice.py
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

# the drawn slice, sizes and instances taken from its schematic
layout: build/layout/arasnap_slice.gds

build/layout/arasnap_slice.gds: layout/arasnap_slice.py $(patsubst %,cells/arasnap_%.sp,bitcell precharge colmux wdrv senseamp slice)
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/arasnap_slice.py

# the pattern run at one corner
sim: all
	$(SIGNOFF) sim signoff/arasnap.toml pattern --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

# both configurations run whole even when the first fails
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/arasnap.toml || status=1; \
	$(SIGNOFF) run signoff/arasnap_slice.toml || status=1; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all test pending signoff

clean:
	rm -rf build
