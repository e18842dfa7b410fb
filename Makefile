XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := robia_ref robia_input robia_output robia_cmfb robia_osdac
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CORE_LEAVES := robia_input robia_output robia_cmfb
SIM_CELLS := robia_ref robia_osdac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON ?= python3

.PHONY: all netlist sim model layout picture plots datasheet settle pytest signoff test crossings cc_sweep records clean

all: netlist layout settle

netlist: $(NETLISTS) build/netlist/robia_core.spice $(patsubst %,build/sim/%.spice,$(SIM_CELLS))

# the netlists that robia.toml simulates: parallel identical transistors merged (bench/merge_parallel.py),
# and the compiled Verilog-A model
sim: netlist build/sim/robia_core.spice model

model: build/model/robia.osdi

build/model/robia.osdi: model/robia.va
	@mkdir -p build/model
	openvaf $< -o $@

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

# Magic's extraction of the drawn core (capacitance only), as signoff extracts it
build/extracted/robia_core.spice: build/layout/robia_core.gds build/netlist/robia_core.spice
	signoff extract signoff/robia_core.toml robia_core --to build/extracted

build/sim/robia_core.spice: build/extracted/robia_core.spice bench/merge_parallel.py
	$(PYTHON) bench/merge_parallel.py $< $@

build/sim/%.spice: build/xschem/%.spice bench/merge_parallel.py
	$(PYTHON) bench/merge_parallel.py $< $@

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/robia_core.gds doc/robia_core_layout.png

# once, after make signoff: the datasheet's plots from the same netlists, with matplotlib
plots: sim picture
	$(PYTHON) doc/plots.py

# after make signoff on a committed tree: its values into doc/runs/, then the tables of the datasheet and README
datasheet:
	$(PYTHON) doc/datasheet.py --take robia --take robia_core

settle: sim
	signoff sim signoff/robia.toml settle --corner tt

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: sim
	signoff run signoff/robia_core.toml
	signoff run signoff/robia.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# once, outside CI: every bench at the crossings of the ranges, into doc/crossings.rst
crossings: sim
	$(PYTHON) bench/crossings.py

# once, outside CI: Miller capacitors 10% either side at ss_hot and ff_cold, into doc/cc_sweep.rst
cc_sweep: sim
	$(PYTHON) bench/cc_sweep.py

# once, outside CI: long records on the Verilog-A model with the parameters of a model bench run at tt,
# into doc/model_records.rst. The bench's exit status is left to the records script, which needs
# only the parameters that the run wrote, so that a missed row is recorded too.
records: sim
	-signoff sim signoff/robia.toml model --corner tt -j 1
	$(PYTHON) bench/model_records.py

clean:
	rm -rf build
