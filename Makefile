PYTHON311 ?= $(shell command -v python3.11 || ls /root/.pyenv/versions/3.11*/bin/python3.11 2>/dev/null | head -n 1)
PYTHON = .venv/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = col_disc_amp col_disc_cin col_disc_ctl col_disc_out col_disc col_disc_x3 col_disc_x3m hitbuf_8t hitbuf_8t_x3
LAYOUT_TCL = layout/common.tcl layout/channels.tcl layout/floorplan.tcl layout/columns.tcl
TOOLS = ngspice magic netgen klayout xschem iverilog vvp signoff

.PHONY: all tools venv lut size netlist layout extract signoff signoff-col_disc signoff-hitbuf test clean

all: signoff

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	@test -n "$(PYTHON311)" || { echo "missing python3.11"; exit 1; }

venv: .venv/.done .venv-hdl21/.done

.venv/.done: requirements.txt | tools
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

.venv-hdl21/.done: generators/requirements.txt | tools
	$(PYTHON311) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r generators/requirements.txt
	touch $@

lut: build/lut/.done

build/lut/.done: .venv/.done azocol/lut.py azocol/kit.py signoff/col_disc.limits.toml | build/lut/mismatch.json
	$(PYTHON) -m azocol lut
	touch $@

build/lut/mismatch.json: .venv/.done azocol/mismatch.py azocol/kit.py
	$(PYTHON) -m azocol lut --mismatch

size: build/sizing/col_disc.json build/sizing/hitbuf_8t.json

build/sizing/col_disc.json build/sizing/col_disc_sizes.tcl &: build/lut/.done build/lut/mismatch.json azocol/sizing.py $(wildcard azocol/col_disc/*.py)
	$(PYTHON) -m azocol size col_disc

build/sizing/hitbuf_8t.json build/sizing/hitbuf_8t_sizes.tcl &: build/lut/.done build/lut/mismatch.json azocol/sizing.py azocol/lut.py \
		$(wildcard azocol/hitbuf/*.py) signoff/hitbuf.limits.toml signoff/hitbuf.toml
	$(PYTHON) -m azocol size hitbuf_8t

netlist: build/netlist/.done

# One generator run writes every cell of a block
build/netlist/.done: build/sizing/col_disc.json build/sizing/hitbuf_8t.json .venv-hdl21/.done azocol.toml \
		azocol/netlist.py azocol/plain.py $(wildcard generators/*.py)
	$(PYTHON) -m azocol netlist col_disc
	$(PYTHON) -m azocol netlist hitbuf_8t
	touch $@

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LAYOUT_TCL) build/sizing/col_disc_sizes.tcl
	mkdir -p build/gds build/lef build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

# The cells take their lanes from the central cell, and one Magic run at a time
# writes the kit cells they share
build/gds/col_disc_cin.gds: build/gds/col_disc_amp.gds
build/gds/col_disc_ctl.gds: build/gds/col_disc_cin.gds
build/gds/col_disc_out.gds: build/gds/col_disc_ctl.gds
build/gds/col_disc.gds: build/gds/col_disc_out.gds
build/gds/col_disc_x3.gds: build/gds/col_disc.gds
build/gds/col_disc_x3m.gds: build/gds/col_disc_x3.gds

build/gds/hitbuf_8t.gds: layout/hitbuf_8t.tcl layout/bitcell.tcl build/sizing/hitbuf_8t_sizes.tcl
build/gds/hitbuf_8t_x3.gds: build/gds/hitbuf_8t.gds

signoff: signoff-col_disc signoff-hitbuf

signoff-col_disc: layout netlist
	signoff run signoff/col_disc.toml

signoff-hitbuf: layout netlist
	signoff run signoff/hitbuf.toml

# The flat netlists of the blocks as signoff extracts them, for the supply current split and the SNM in the tests
extract: layout netlist
	signoff extract signoff/col_disc.toml col_disc
	signoff extract signoff/hitbuf.toml hitbuf_8t

# Two pytest runs side by side, since most tests wait on one ngspice run at a time
TESTS_BENCHES = tests/test_noise.py tests/test_offset.py
TESTS_REST = $(filter-out $(TESTS_BENCHES),$(wildcard tests/test_*.py))

test: netlist extract
	@$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_BENCHES) > build/pytest_benches.log 2>&1 & benches=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_REST); rest=$$?; \
	wait $$benches; status=$$?; cat build/pytest_benches.log; \
	test $$rest -eq 0 && test $$status -eq 0

clean:
	rm -rf build
