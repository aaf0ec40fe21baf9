CELLS := qvco_core starter lo_buffer
CONFIG := signoff/fagilequad.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/qvco_core_schematic.spice
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists model test sim signoff check starter-corners buffer-corners crossings cpu fmcw plots clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the same schematic under another name, so that the mismatch bench keeps it
# once qvco_core is simulated from its layout
build/netlist/qvco_core_schematic.spice: build/netlist/qvco_core.spice
	sed 's/^\.subckt qvco_core /.subckt qvco_core_schematic /; s/^\.ends qvco_core$$/.ends qvco_core_schematic/' $< > $@
	@grep -q '^\.subckt qvco_core_schematic ' $@ || { echo "no .subckt qvco_core_schematic in $@"; rm -f $@; exit 1; }

# the behavioural model, compiled for ngspice
model: build/model/fagilequad.osdi

build/model/fagilequad.osdi: model/fagilequad.va
	@mkdir -p build/model
	openvaf $< -o $@

test:
	tclsh tests/all.tcl

sim: netlists layout extracted model
	signoff sim $(CONFIG) lo --corner tt

signoff: netlists layout extracted model
	signoff run $(CONFIG)

starter-corners: netlists
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) starter_alone --corner $$corner || exit 1; \
	done

buffer-corners: netlists
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) buffer_alone --corner $$corner || exit 1; \
	done

crossings: netlists layout extracted
	tclsh scripts/crossings.tcl

# outside CI: the core alone at its band ends on every view of the core,
# recorded in doc/views.md
.PHONY: views

views: netlists layout extracted
	tclsh scripts/views.tcl

cpu: netlists
	tclsh scripts/cpucost.tcl $(CONFIG)

# outside CI, after make signoff: a 10 us chirp on the model fitted at each
# corner, recorded in doc/fmcw.md, then the datasheet's plots from the same run
fmcw: model
	tclsh scripts/fmcw.tcl build/signoff/fagilequad/spec build/fmcw doc/fmcw.md

plots: layout-png
	tclsh scripts/plots.tcl -fmcwview model build/signoff/fagilequad/spec doc/plots build/fmcw

# both configurations run even when the first fails, and the worse status wins
check: test netlists layout extracted model
	signoff run $(CORE_CONFIG); core=$$?; \
	signoff run $(CONFIG); whole=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$(( core > whole ? core : whole ))

clean:
	rm -rf build

# drawn core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CORE_CONFIG ?= signoff/core.toml

.PHONY: layout extracted core-signoff layout-png

layout: build/layout/qvco_core.gds

extracted: build/extracted/qvco_core_merged.spice

build/layout/qvco_core.gds: layout/qvco_core.tcl layout/gds_marks.tcl
	@mkdir -p build/layout
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl < /dev/null
	tclsh layout/gds_marks.tcl build/layout/qvco_core_magic.gds $@

# parallel fingers merged, so that the whole-circuit benches can afford it;
# merged is emptied so that extract writes magic's own netlist, not this one
build/extracted/qvco_core_merged.spice: build/layout/qvco_core.gds build/netlist/qvco_core.spice scripts/merge_fingers.tcl
	signoff extract -D merged= --to build/extracted/magic $(CORE_CONFIG) qvco_core
	tclsh scripts/merge_fingers.tcl build/extracted/magic/qvco_core.spice $@

core-signoff: netlists layout extracted model
	signoff run $(CORE_CONFIG)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/qvco_core.gds doc/qvco_core_layout.png

# outside CI: the starter's margin against a wrong-order seed and the start
# sequence, each recorded in doc/ by its script
.PHONY: seed-margin

seed-margin: netlists layout extracted
	tclsh scripts/seedmargin.tcl benches/crossings.toml doc/starter-margin.md

.PHONY: start-sequence iref-window

# outside CI: the in-phase and start-up benches at iref 80, 100 and 120 uA
# at the four band ends, recorded in doc/ as two runs, the CI corners and
# the crossing corners, 24 runs a corner
iref-window: netlists layout extracted
	tclsh scripts/irefwindow.tcl doc/iref-window.md "tt ss_cold ff_hot"
	tclsh scripts/irefwindow.tcl doc/iref-window-crossings.md "ss_hot ff_low_hot ss_bcs ff_wcs ss_high_cold"

# at iref 100 uA at both band ends, then at the ends of the reference
# current window at the band point that make iref-window shows the worst
start-sequence: netlists layout extracted
	tclsh scripts/startsequence.tcl doc/start-sequence.md 100
	tclsh scripts/startsequence.tcl doc/start-sequence-iref-ends.md "80 120"
