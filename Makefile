XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := robia_ref robia_input robia_output robia_cmfb robia_osdac
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CORE_LEAVES := robia_input robia_output robia_cmfb
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON ?= python3

.PHONY: all netlist layout picture settle pytest signoff test crossings cc_sweep clean

all: netlist layout settle

netlist: $(NETLISTS) build/netlist/robia_core.spice

layout: build/layout/robia_core.gds

# xschem writes a top-level deck, so the subcircuit lines, wrapped ones too, are uncommented here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -i -e '/^\*\*\.subckt /,/^[^*]/ s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the drawn core's schematic for LVS: the level above and its three leaves
build/netlist/robia_core.spice: spice/robia_core.spice $(patsubst %,build/xschem/%.spice,$(CORE_LEAVES))
	@mkdir -p build/netlist
	cat $^ > $@

# magic reads no standard input here, so a script that stops on an error cannot leave it waiting
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "no layout in $@, see build/layout/$*.log"; exit 1; }

build/layout/robia_core.gds: $(patsubst %,build/layout/%.gds,$(CORE_LEAVES))

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/robia_core.gds doc/robia_core_layout.png

settle: netlist layout
	signoff sim signoff/robia.toml settle --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/robia_core.toml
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
