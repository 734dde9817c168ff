# moolo build: netlists from xschem, the sequencer, tests and sign-off

XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/moolo_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/moolo_seq.sv

.PHONY: all netlists rtl saves test signoff typical clean

all: netlists rtl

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

# top saves every device net for its stress check; renew the list after a block gains a net
saves: netlists
	PYTHONPATH=. python3 benches/common/make_top_saves.py

test: all
	python3 -m pytest -q tests

typical: all
	signoff sim signoff/moolo.toml top --corner tt

signoff: all
	signoff run signoff/moolo.toml

clean:
	rm -rf build
