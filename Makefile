PYTHON ?= .venv/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = col_disc_amp col_disc_cin

.PHONY: all lut size netlist layout signoff test clean

all: layout netlist

lut: build/lut/.done

build/lut/.done:
	$(PYTHON) -m azocol lut
	touch $@

size: build/sizing/col_disc.json

build/sizing/col_disc.json build/sizing/col_disc_sizes.tcl: build/lut/.done azocol/sizing.py
	$(PYTHON) -m azocol size col_disc

netlist: $(LAYOUT_CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: build/sizing/col_disc.json generators/%.py generators/device.py generators/netlist.py
	$(PYTHON) -m azocol netlist $*

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl build/sizing/col_disc_sizes.tcl
	mkdir -p build/gds build/lef build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

signoff: layout netlist
	signoff run signoff/col_disc.toml

clean:
	rm -rf build
