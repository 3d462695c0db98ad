# thimble build and checks

PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CELLS := input_match core interstage output_match bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists venv test signoff sim-tt clean

all: netlists venv

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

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

clean:
	rm -rf build/xschem build/signoff
