# crispcells build

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := .venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
CELLS := $(shell awk -F'\t' '!/^\#/ && NF == 3 {print $$1}' cells/table.tsv)
PACKAGE := $(wildcard crispcells/*.tcl)

.PHONY: all layouts schematics signoff test venv clean

all: layouts schematics signoff

# Draw each cell in its own Magic run
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/table.tsv cells/build.tcl $(PACKAGE)
	@mkdir -p build/log
	@echo "layout: $*"
	@$(MAGIC) cells/build.tcl $* < /dev/null > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $* wrote no GDS"; exit 1; }

# Write the schematic netlists from the same table
schematics: build/schematic/.done build/benches/paircap.sp build/benches/caparray.sp build/benches/switchinj.sp \
	build/benches/mirror.sp build/benches/pnparray.sp build/benches/resarray.sp \
	build/frontend/fe_preamp.sch build/frontend/fe_preamp.spice build/benches/preamp.done

build/schematic/.done: cells/table.tsv cells/table.py cells/pattern.py cells/schematic.py
	python3 cells/schematic.py build/schematic
	@touch $@

# Write the pair capacitance deck, which signoff runs, from the same table
build/benches/paircap.sp: cells/table.tsv cells/table.py benches/paircap_deck.py benches/common.py
	python3 benches/paircap_deck.py $@

# Write the capacitor array deck, which signoff runs, from the same table
build/benches/caparray.sp: cells/table.tsv cells/table.py benches/caparray_deck.py benches/common.py
	python3 benches/caparray_deck.py $@

# Write the switch charge injection deck, which signoff runs, from the same table
build/benches/switchinj.sp: cells/table.tsv cells/table.py benches/switchinj_deck.py benches/common.py
	python3 benches/switchinj_deck.py $@

# Write the current mirror deck, which signoff runs, from the same table
build/benches/mirror.sp: cells/table.tsv cells/table.py benches/mirror_deck.py benches/common.py
	python3 benches/mirror_deck.py $@

# Write the pnp array deck, which signoff runs, from the same table
build/benches/pnparray.sp: cells/table.tsv cells/table.py benches/pnparray_deck.py benches/common.py
	python3 benches/pnparray_deck.py $@

# Write the resistor array deck, which signoff runs, from the same table
build/benches/resarray.sp: cells/table.tsv cells/table.py cells/pattern.py cells/schematic.py benches/resarray_deck.py benches/common.py
	python3 benches/resarray_deck.py $@

# Install the Python packages that the checks and tests import
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Sign off the library and the front end, and fail if either fails
signoff: layouts schematics venv
	@status=0; \
	$(WITH_VENV) signoff run signoff/crispcells.toml || status=1; \
	$(WITH_VENV) signoff run signoff/frontend.toml || status=1; \
	exit $$status

test: layouts schematics venv
	$(WITH_VENV) PYTHON=$(PYTHON) tests/run

clean:
	rm -rf build

# Sweep the kit's transistors into the gm/ID tables, which frontend/tables must equal
.PHONY: tables
tables: build/tables/.done
schematics: build/tables/.done

build/tables/.done: frontend/sizing/sweep.py frontend/sizing/kit.py $(VENV)/.done
	$(PYTHON) -m frontend.sizing.sweep build/tables
	@touch $@

# Draw the bias block's schematic afresh and write its decks.
# The drawing must equal the committed one, which signoff/frontend.toml holds,
# and the list of its groups is what tests/tcl/bias_groups.tcl draws.
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BIAS_SOURCES := frontend/sizing/bias.py frontend/schematic/devices.py frontend/schematic/draw.py \
	frontend/schematic/xschem.py cells/pattern.py
.PHONY: frontend
frontend: build/frontend/fe_bias.sch build/frontend/bias.sp build/frontend/bias_startup.sp
schematics: frontend

build/frontend/fe_bias.sch: $(BIAS_SOURCES)
	python3 -m frontend.schematic.draw $@ --groups build/frontend/groups.txt

build/frontend/bias.sp: build/frontend/fe_bias.spice build/frontend/fe_preamp.spice benches/bias_deck.py benches/common.py
	python3 benches/bias_deck.py $@ --netlist $<

build/frontend/bias_startup.sp: build/frontend/fe_bias.spice build/frontend/fe_preamp.spice benches/bias_deck.py benches/common.py \
		benches/bias_startup_deck.py
	python3 benches/bias_startup_deck.py $@ --netlist $<

# Draw the preamplifier's schematic afresh, which must equal the committed one
build/frontend/fe_preamp.sch: frontend/sizing/preamp.py frontend/schematic/fe_preamp.py frontend/schematic/xschem.py \
		cells/schematic.py cells/pattern.py frontend/tables/*.csv $(VENV)/.done
	@mkdir -p build/frontend
	$(PYTHON) -m frontend.schematic.fe_preamp $@

# Netlist each block's committed drawing with xschem in batch
build/frontend/%.spice: frontend/schematic/%.sch
	@mkdir -p build/frontend
	xschem --rcfile $(XSCHEM_RC) --tcl "set top_is_subckt 1" -n -s -q --no_x -o build/frontend \
		-N $*.spice $< > build/frontend/$*_netlist.log 2>&1 || { cat build/frontend/$*_netlist.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ holds no subcircuit $*"; exit 1; }

# Write the preamplifier's decks, which signoff runs on the netlist
build/benches/preamp.done: benches/preamp_deck.py frontend/sizing/preamp.py frontend/schematic/fe_preamp.py \
		frontend/schematic/xschem.py frontend/tables/*.csv cells/schematic.py cells/pattern.py $(VENV)/.done
	$(PYTHON) benches/preamp_deck.py build/benches
	@touch $@
