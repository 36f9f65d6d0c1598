MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON = python3

.PHONY: all layout schematics test signoff pictures clean sizing sizing-check study study-drift study-main study-cross

all: layout schematics

layout: build/mag/.stamp

build/mag/.stamp: potarc/*.tcl layout/*.tcl layout/gds_marks.py
	rm -rf build/mag build/gds
	mkdir -p build
	$(MAGIC) layout/primitives.tcl > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	$(PYTHON) layout/gds_marks.py build/mag build/gds/*.gds
	touch $@

# the oscillator's netlists, written by xschem with every size from the
# sizing script's parameter file
XSCHEM = xschem -n -s -q -x --rcfile xschem/ringosc/xschemrc
RINGOSC_CELLS = bias_res trim_mirror starved_ring out_stage ringosc

schematics: $(RINGOSC_CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/ringosc/%.sch xschem/ringosc/%.sym xschem/ringosc/xschemrc potarc/sizing/params.tcl
	mkdir -p build/xschem
	rm -f $@
	PDK=ihp-sg13g2 $(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (cat build/xschem/$*.log; echo "xschem wrote no subcircuit $*"; exit 1)
	@! grep -n '=?' $@ || (echo "xschem could not evaluate an attribute of $*"; exit 1)

# the top netlist carries every block below it
build/xschem/ringosc.spice: $(foreach c,bias_res trim_mirror starved_ring out_stage,xschem/ringosc/$(c).sch xschem/ringosc/$(c).sym)

# committed views for doc/primitives.rst, rendered from the built GDS
pictures: layout
	$(PYTHON) layout/pictures.py doc/pictures build/gds/*.gds

test: schematics
	tclsh tests/all.tcl

# the ring's sizes, from the specification, the device facts and the study tables
sizing:
	tclsh potarc/sizing.tcl

# CI: regenerate the parameter file and compare it with the committed one
sizing-check:
	rm -rf build/sizing
	mkdir -p build
	tclsh potarc/sizing.tcl build/sizing > build/sizing.log || (cat build/sizing.log; exit 1)
	diff -u potarc/sizing/params.spice build/sizing/params.spice
	diff -u potarc/sizing/params.tcl build/sizing/params.tcl

# The sizing study: the drift candidates, the sizes they choose, then every
# corner, temperature and supply at those sizes, one ngspice thread a run.
# study-cross runs the crossings of passives against transistors once.
JOBS ?= 4
REV := $(shell git rev-parse --short HEAD)
study: study-drift
	tclsh potarc/sizing.tcl -next > build/study/sizing-next.log
	$(MAKE) study-main
	tclsh potarc/sizing.tcl

study-drift study-main study-cross: study-%: build/xschem/out_stage.spice
	rm -rf build/study/$*
	mkdir -p build/study/$*
	tclsh benches/study_sizing.tcl decks $* potarc/sizing/params.tcl build/study/$* > build/study/$*.list
	PDK=ihp-sg13g2 OMP_NUM_THREADS=1 xargs -P $(JOBS) -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1' < build/study/$*.list
	tclsh benches/study_sizing.tcl table $* potarc/sizing/params.tcl build/study/$* $(REV) > build/study/$*.txt
	rm -f potarc/sizing/$(subst main,study,$*).*.txt
	mv build/study/$*.txt potarc/sizing/$(subst main,study,$*).$(REV).txt

signoff: layout
	signoff run signoff/primitives.toml

clean:
	rm -rf build
