# Arasnap build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt_1p20V_27C
export TMPDIR ?= /tmp

BUILT = build/arasnap_ctrl.sp build/pattern_stimulus.sp build/power_stimulus.sp cells/arasnap.sp

.PHONY: all ctrl sim test rules check signoff pending clean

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

# the pattern run at one corner
sim: all
	$(SIGNOFF) sim signoff/arasnap.toml pattern --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

# our own measure of LU.b and the wide-metal spacing rules on the drawn slice
rules: build/layout/arasnap_slice.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/rules.py $< --top arasnap_slice

# both configurations run whole even when the first fails
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/arasnap.toml || status=1; \
	$(SIGNOFF) run signoff/arasnap_slice.toml || status=1; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all test pending rules signoff

clean:
	rm -rf build
