# upmix: netlists from the xschem leaves, tests and the main runs

KIT = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
CELLS = lo_input angle_gen angle_lock driver mixer_core powerup_bypass
NETLISTS = $(CELLS:%=build/%.spice)
CONFIG = signoff/upmix.toml

# Python runs from a virtual environment in the checkout, because a system Python refuses pip
# installs (PEP 668). Its bin/ goes first on PATH, so the posts and command benches that signoff
# starts as plain python3 find the same interpreter.
VENV = .venv
PYTHON = $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists layout picture plots records core_sweep test check sideband signoff clean distclean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol too, so a netlist without its .ends is an error
build/%.spice: xschem/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	PDK=$(KIT) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.ends' $@ || { cat build/$*.xschem.log; rm -f $@; echo "xschem did not netlist $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; echo "$< uses a symbol that xschem did not find"; exit 1; }

# sub-schematics of a leaf
build/lo_input.spice: xschem/lo_input_core.sch xschem/lo_input_core.sym

# mixer_core layout: Magic runs the script in batch, and a Tcl error there still exits 0
MAGICRC = $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/mixer_core.gds

build/mixer_core.gds: layout/mixer_core.tcl
	@mkdir -p build
	@rm -f $@
	PDK=$(KIT) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/mixer_core.magic.log 2>&1
	@test -s $@ && ! grep -n '^Error' build/mixer_core.magic.log || { cat build/mixer_core.magic.log; rm -f $@; echo "Magic did not draw mixer_core"; exit 1; }

picture: doc/mixer_core_layout.png

doc/mixer_core_layout.png: build/mixer_core.gds layout/render.py
	$(PYTHON_KLAYOUT) layout/render.py $< $@

# datasheet plots and the model's records, from the run folder of the last `make check`
RUNS = build/signoff/upmix/spec
RUN_NAME ?= the last signoff run

plots:
	$(PYTHON) -m upmix.plots $(RUNS) doc

records:
	$(PYTHON) -m upmix.records $(RUNS) doc/records "$(RUN_NAME)"

# cg3 against conduction of mixer_core alone, 25 to 30 minutes of one core a corner (make -j3 core_sweep)
SWEEP_CORNERS = tt ss_hot ss_cold ff_cold
SWEEP_SOURCE ?= the core_sweep runs in build/sweep

core_sweep: $(SWEEP_CORNERS:%=core_sweep_%)
	$(PYTHON) -m upmix.sweep record doc/records/core_sweep.md "$(SWEEP_SOURCE)" $(foreach corner,$(SWEEP_CORNERS),$(corner)=build/sweep/$(corner)/spec/core_sweep/$(corner))

core_sweep_%: netlists layout
	signoff sim benches/core_sweep.toml core_sweep --corner $* --out build/sweep/$*

# tools the project needs: the machine's ngspice, xschem and signoff, and the Python packages
setup:
	@for tool in ngspice xschem magic netgen signoff python3; do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(KIT)" || { echo "the $(KIT) PDK is not under PDK_ROOT"; exit 1; }
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt

test: netlists
	$(PYTHON) -m pytest -q tests

# the project's test command: unit tests, then the whole sign-off with the open items printed first
check: test layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/mixer_core.toml
	signoff run $(CONFIG)

sideband: netlists layout
	signoff sim $(CONFIG) sideband --corner tt

signoff: netlists layout
	signoff run signoff/mixer_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
