# ----------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the vco24 macro
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/vco24.toml
SIGNOFF ?= signoff

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: all rtl probes venv system test unit signoff pending halfstep sweep clean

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

clean:
	rm -rf build/rtl build/signoff
