XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := robia_ref robia_input robia_output robia_cmfb robia_osdac
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlist settle pytest signoff test crossings cc_sweep clean

all: netlist settle

netlist: $(NETLISTS)

# xschem writes a top-level deck, so the subcircuit lines, wrapped ones too, are uncommented here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -i -e '/^\*\*\.subckt /,/^[^*]/ s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

settle: netlist
	signoff sim signoff/robia.toml settle --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/robia.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# once, outside CI: every bench at the crossings of the ranges, into doc/crossings.rst
crossings: netlist
	$(PYTHON) bench/crossings.py

# once, outside CI: Miller capacitors 10% either side at ss_hot and ff_cold, into doc/cc_sweep.rst
cc_sweep: netlist
	$(PYTHON) bench/cc_sweep.py

clean:
	rm -rf build
