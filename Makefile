CELLS := lna_core trim_dac gilbert_core lo_buffer bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt_027C_1v80

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test chain clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o . $(CURDIR)/$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

chain: netlists
	signoff sim signoff/plavro.toml chain --corner $(CORNER)

clean:
	rm -rf build
