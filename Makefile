# ----------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the vco24 macro
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/vco24.toml
SIGNOFF ?= signoff

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: all rtl probes venv system test unit signoff pending halfstep sweep crossings cmstart clean

# ---------------------------------------------------------------- build
all: rtl probes system

rtl: build/rtl/vco24_seq.vvp

build/rtl/vco24_seq.vvp: rtl/vco24_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The probe includes are committed, so a stale one fails here rather than
# leaving a device unmeasured.
probes: $(PYTHON)
	$(PYTHON) benches/probes.py --check
	$(PYTHON) benches/startup_noise.py --check

# ---------------------------------------------------------------- benches
system: rtl probes
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# ---------------------------------------------------------------- tests
test: rtl probes unit signoff pending

unit: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -t .

signoff: rtl probes
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- design runs, not in CI
# The tuning bench and one tt system run at half the pinned step, next to
# the same runs at the pinned step, to show the step correction of lo_ghz.
EXTRA := benches/extra.toml

build/halfstep/system.sp: benches/system.sp
	mkdir -p build/halfstep
	sed -e 's|\.\./spice/|../../spice/|' -e 's/0\.48p/0.24p/g' $< > $@

build/halfstep/tuning.sp: benches/tuning.sp
	mkdir -p build/halfstep
	sed -e 's|\.\./spice/|../../spice/|' -e 's/0\.24p/0.12p/g' $< > $@

halfstep: rtl probes build/halfstep/system.sp build/halfstep/tuning.sp
	cp benches/startup_noise.inc benches/probes.inc benches/oscillator.inc build/halfstep/
	$(SIGNOFF) sim $(EXTRA) system --corner tt
	$(SIGNOFF) sim $(EXTRA) system_half --corner tt
	$(SIGNOFF) sim $(EXTRA) tuning --corner tt
	$(SIGNOFF) sim $(EXTRA) tuning_half --corner tt

# Seven points of each band, three corners, both temperature ends.
sweep: probes
	$(SIGNOFF) sim $(EXTRA) sweep

# Each block's shortest bench at the corner crossings beyond the signed
# corners: slow and cold at 2.625 V, fast and hot at 2.375 V, and the
# passives against the transistors.
CROSSINGS := benches/crossings.toml

crossings: rtl probes
	for bench in bias branches tuning powerdown system; do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench || exit 1; \
	done

# Start-up from common-mode noise only.
cmstart: probes
	$(SIGNOFF) sim $(EXTRA) cmstart --corner tt

clean:
	rm -rf build/rtl build/signoff build/halfstep
