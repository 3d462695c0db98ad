# thimble build and checks

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CELLS := input_match core interstage output_match bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists venv test signoff sim-tt layout crossings datasheet touchstone clean

all: netlists layout venv

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# drawn core: the kit's npn13G2 PCells, then Magic's script
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core_release.gds: build/layout/core.gds

# Magic exits 0 after a script error, so a stale GDS is removed first
build/layout/core.gds: layout/core.tcl layout/pcells.py layout/extblock.py layout/nofill.py layout/wide_space.py
	rm -f $@ build/layout/core.nofill build/layout/core_release.gds
	$(KLAYOUT_PYTHON) layout/pcells.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py $@
	$(KLAYOUT_PYTHON) layout/nofill.py $@ build/layout/core_release.gds
	$(KLAYOUT_PYTHON) layout/wide_space.py $@ || { rm -f $@ build/layout/core_release.gds; exit 1; }

venv: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest tests -v

# whole sign-off of every configuration
signoff: all
	signoff run signoff/thimble.toml

# the whole circuit at the typical corner
sim-tt: all
	signoff sim signoff/thimble.toml large_26g --corner tt

# the crossings of process, passives, supply and temperature, run outside CI
CROSSINGS := fast_hot_lowv,ss_bcs,ff_wcs
CROSSING_BENCHES := sp_high sp_low idle kick_high kick_low vcas_loop range_open no_iref \
  large_22g large_26g large_30g soa_overdrive

crossings: all
	signoff sim signoff/crossings/thimble_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings

# plots and Touchstone files of a finished sign-off run, which these never start
RUN ?= build/signoff/thimble

datasheet: venv
	$(PYTHON) -m thimble.datasheet --run $(RUN) --out doc/plots --tables doc/datasheet_tables.rst

touchstone: venv
	$(PYTHON) -m thimble.touchstone --run $(RUN) --out build/touchstone

clean:
	rm -rf build/xschem build/signoff build/layout build/extracted build/crossings \
	  build/touchstone
