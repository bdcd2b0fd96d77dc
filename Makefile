SEVIT_VENV ?= /tmp/sevit-venv
PYTHON ?= $(SEVIT_VENV)/bin/python
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export OMP_NUM_THREADS := 1

CELLS := cell8t footer
ARRAYS := cell8t_2x2 cell8t_2x2_footer
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(ARRAYS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds)
SEVIT := $(PYTHON) -m sevit

# fs gives two tables, fs at 85 C and fs_cold at -40 C
FIT_CORNERS := tt ss ff sf fs fs_cold
FITS := $(FIT_CORNERS:%=build/fit/%.npz)
# make fit sweeps the sizes that the sizing spec and the tests read, and fit-menu every size
FIT_USED := --used-by spec/cell8t.toml --also tests/cases/fit_sizes.toml
EXTRACTED := build/extracted/cell8t.spice build/extracted/footer.spice

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout fit fit-menu extracted test signoff signoff-extracted clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	test -s $@

build/gds/%.gds: build/netlist/%.spice sevit/layout/%.py sevit/layout/primitives.py sevit/layout/rules.py
	$(SEVIT) layout $*

# the array repeats the drawn cell by mirroring, and its netlist is written from the instance grid
build/netlist/cell8t_2x2.spice: sevit/layout/cell8t_array.py
	$(SEVIT) netlist cell8t_2x2

build/gds/cell8t_2x2.gds: build/gds/cell8t.gds sevit/layout/cell8t_array.py
	$(SEVIT) layout cell8t_2x2

# the footer takes its height, tracks and implant bands from the drawn cell
build/gds/footer.gds: build/netlist/cell8t.spice sevit/layout/cell8t.py

build/netlist/cell8t_2x2_footer.spice: sevit/layout/cell8t_array.py
	$(SEVIT) netlist cell8t_2x2_footer

build/gds/cell8t_2x2_footer.gds: build/gds/cell8t.gds build/gds/footer.gds sevit/layout/cell8t_array.py
	$(SEVIT) layout cell8t_2x2_footer

# Not part of all, because signoff rebuilds every fault copy with make all
fit: $(FITS)

$(FITS) &: spec/sizes.toml spec/cell8t.toml tests/cases/fit_sizes.toml signoff/sram8t.limits.toml sevit/fit.py sevit/ngspice.py
	$(SEVIT) fit --corners tt,ss,ff,sf,fs --vdd 1.2 $(FIT_USED)

fit-menu:
	$(SEVIT) fit --corners tt,ss,ff,sf,fs --vdd 1.2

# The tests read this one extraction, and no test writes it
extracted: $(EXTRACTED)

$(EXTRACTED) &: build/gds/cell8t.gds build/gds/footer.gds build/netlist/cell8t.spice build/netlist/footer.spice signoff/sram8t.toml
	signoff extract signoff/sram8t.toml cell8t footer
	touch $(EXTRACTED)

# One worker a usable core, and each module of a heavy fixture in one worker
test: netlist layout fit extracted
	$(PYTHON) -m pytest -q -n auto --dist loadgroup tests

signoff: all
	$(SEVIT) signoff

signoff-extracted: all
	$(SEVIT) signoff --extracted

clean:
	rm -rf build
