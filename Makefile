CELLS := qvco_core starter lo_buffer
CONFIG := signoff/fagilequad.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test sim signoff check starter-corners cpu clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	tclsh tests/all.tcl

sim: netlists
	signoff sim $(CONFIG) lo --corner tt

signoff: netlists
	signoff run $(CONFIG)

starter-corners: netlists
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) starter_alone --corner $$corner || exit 1; \
	done

cpu: netlists
	tclsh scripts/cpucost.tcl $(CONFIG)

check: test netlists
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

.PHONY: seed-margin

seed-margin: netlists
	tclsh scripts/seedmargin.tcl benches/crossings.toml doc/starter-margin.md

.PHONY: start-sequence

start-sequence: netlists
	tclsh scripts/startsequence.tcl doc/start-sequence.md
