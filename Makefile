# moolo build: netlists from xschem, the sequencer, tests and sign-off

XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/moolo_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/moolo_seq.sv

.PHONY: all netlists rtl layout saves test signoff typical crossings flow plots clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and a memory undo for runs side by side.
# Its top cell comes out commented, so the .subckt lines are restored for plain ngspice decks.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: build/rtl/moolo_seq.vvp build/rtl/moolo_seq_cosim.vvp

build/rtl/moolo_seq.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

build/rtl/moolo_seq_cosim.vvp: $(RTL) benches/common/moolo_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the drawn core: Magic writes build/layout/moolo_core.mag, its device cells and the GDS
layout: build/layout/moolo_core.gds build/layout/moolo_core_sim.spice build/layout/moolo_lobuf.gds

build/layout/moolo_core.gds: layout/moolo_core.tcl layout/procs.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/moolo_core.tcl

# the LO buffers, drawn in their own folder build/layout/moolo_lobuf beside the core's cells
build/layout/moolo_lobuf.gds: layout/moolo_lobuf.tcl layout/procs.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/moolo_lobuf.tcl

# The macro's benches simulate signoff's extraction with its parallel fingers and bank units merged,
# which halves the core's simulation time; the core's own row keeps signoff's netlist as it is.
build/layout/moolo_core_sim.spice: build/layout/moolo_core.gds build/xschem/moolo_core.spice layout/merge_parallel.py
	signoff extract signoff/moolo_core.toml moolo_core
	python3 layout/merge_parallel.py build/extracted/moolo_core.spice build/xschem/moolo_core.spice $@

# top saves every device net for its stress check; renew the list after a block gains a net
saves: netlists
	PYTHONPATH=. python3 benches/common/make_top_saves.py

test: all
	python3 -m pytest -q tests

typical: all
	signoff sim signoff/moolo.toml top --corner tt

signoff: all
	signoff run signoff/moolo.toml

# each block's shortest bench at the crossings outside CI, two runs at a time
crossings: all
	python3 crossings/run.py

# the sequencer through ORFS outside sign-off, into build/flow
flow:
	python3 flow/run.py

# the datasheet's plots, each from its own signoff sim run in build/plots
plots: all
	signoff sim signoff/moolo.toml tune --corner ss_hot -j 1 --out build/plots/tune_ss_hot
	signoff sim signoff/moolo.toml tune --corner ff_cold -j 1 --out build/plots/tune_ff_cold
	signoff sim signoff/moolo.toml pn --corner tt -j 1 --out build/plots/pn_tt
	signoff sim signoff/moolo.toml top --corner tt -j 1 --out build/plots/top_tt
	python3 doc/plots/tuning.py build/plots/tune_ss_hot build/plots/tune_ff_cold
	python3 doc/plots/phase_noise.py build/plots/pn_tt
	python3 doc/plots/wakeup.py build/plots/top_tt
	$(PYTHON_EXE) layout/plot_layout.py

clean:
	rm -rf build
