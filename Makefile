MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON = python3

.PHONY: all layout test signoff pictures clean

all: layout

layout: build/mag/.stamp

build/mag/.stamp: potarc/*.tcl layout/*.tcl layout/gds_marks.py
	rm -rf build/mag build/gds
	mkdir -p build
	$(MAGIC) layout/primitives.tcl > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	$(PYTHON) layout/gds_marks.py build/mag build/gds/*.gds
	touch $@

# committed views for doc/primitives.rst, rendered from the built GDS
pictures: layout
	$(PYTHON) layout/pictures.py doc/pictures build/gds/*.gds

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/primitives.toml

clean:
	rm -rf build
