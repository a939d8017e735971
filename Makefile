# upmix: netlists from the xschem leaves, tests and the main runs

KIT = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
CELLS = lo_input angle_gen driver mixer_core
NETLISTS = $(CELLS:%=build/%.spice)
CONFIG = signoff/upmix.toml
PYTHON ?= python3

.PHONY: all netlists test sideband signoff clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol too, so a netlist without its .ends is an error
build/%.spice: xschem/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	PDK=$(KIT) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.ends' $@ || { cat build/$*.xschem.log; rm -f $@; echo "xschem did not netlist $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; echo "$< uses a symbol that xschem did not find"; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

sideband: netlists
	signoff sim $(CONFIG) sideband --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
