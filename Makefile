# ----------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the vco24 macro
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/vco24.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: all rtl layout pictures probes venv system test unit signoff pending halfstep sweep crossings cmstart clean

# ---------------------------------------------------------------- build
all: rtl layout probes system

rtl: build/rtl/vco24_seq.vvp

build/rtl/vco24_seq.vvp: rtl/vco24_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- layout
# The drawn blocks' GDS, their wiring includes and pictures come from the
# scripts in layout/. Magic reads its script from a file, and stdin is
# closed so that an error ends it rather than leaving it at its prompt.
# wide_spacing.py checks the space beside wide metal lines, where the kit's
# deck in the sign-off falls short (signoff/pending, drc_wide_lines); a find
# fails the build and deletes the GDS.
layout: build/layout/vco24_core.gds

build/layout/vco24_core.gds: layout/vco24_core.tcl layout/magic_helpers.tcl layout/npn13g2_nx8.py layout/extblock.py layout/wiring.py layout/wide_spacing.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && KLAYOUT_PATH=$(KIT)/klayout klayout -zz -r ../../layout/npn13g2_nx8.py
	cd build/layout && magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc \
	  ../../layout/vco24_core.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@
	$(PYTHON_EXE) layout/wide_spacing.py $@ vco24_core || { rm -f $@; exit 1; }
	python3 layout/wiring.py build/layout/wiring.tsv spice/vco24_core_wiring.inc
	git diff --exit-code spice/vco24_core_wiring.inc

# The committed pictures of the drawn blocks.
pictures: layout
	$(PYTHON_EXE) layout/snapshot.py build/layout/vco24_core.gds doc/layout_core.png 900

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
test: rtl layout probes unit signoff pending

unit: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -t .

# Every configuration runs, and a failure of one fails the target after the
# others have run.
signoff: rtl layout probes
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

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

# The block design runs behind the design notes: every bench of
# benches/design/BLOCK.toml at every corner it names, for BLOCK in bias,
# buffer and tune (make design-bias, ...).
design-%: rtl probes
	for bench in $$(awk '/^\[\[bench\]\]/ {getline; gsub(/[" ]/, ""); sub(/^name=/, ""); print}' \
	                benches/design/$*.toml); do \
	  $(SIGNOFF) sim benches/design/$*.toml $$bench || exit 1; \
	done

# Start-up from common-mode noise only.
cmstart: probes
	$(SIGNOFF) sim $(EXTRA) cmstart --corner tt

clean:
	rm -rf build/rtl build/layout build/signoff build/halfstep
