# ------------------------------------------------------------------
# Makefile   build and sign off the phase sampler
# ------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS    := sampler_core buffer nor_sr_latch phase_sampler strongarm_sampler
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists devices layout primitives plots guard-ring signoff test clean

all: layout netlists plots

# ------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------

SETUP        := build/setup.stamp
REQUIREMENTS := build/requirements.txt

setup: $(SETUP)

$(REQUIREMENTS): pyproject.toml
	mkdir -p build
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' > $@

# Only the dependencies are installed, never the project itself, so that every
# checkout on a machine imports its own tree from the folder it runs in.
$(SETUP): $(REQUIREMENTS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	touch $@

# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	test -s $@

# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------

devices: build/devices/stamp

build/devices/stamp: magic/devices.tcl $(wildcard kauprim/layout/*.py) $(SETUP)
	rm -rf build/devices
	mkdir -p build/devices
	$(PYTHON) -m kauprim.layout.sampler --kit $(PDK) --device-list build/devices/list.txt
	cd build/devices && magic -dnull -noconsole -rcfile $(MAGICRC) ../../magic/devices.tcl < /dev/null
	touch $@

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout: build/gds/phase_sampler.gds primitives

build/gds/phase_sampler.gds: build/devices/stamp $(wildcard kauprim/layout/*.py)
	mkdir -p build/gds
	$(PYTHON) -m kauprim.layout.sampler --kit $(PDK) --devices build/devices --output $@

# ------------------------------------------------------------------
# Primitive demo cells, each with its netlist
# ------------------------------------------------------------------

primitives: build/primitives.stamp

build/primitives.stamp: $(wildcard kauprim/layout/*.py) $(SETUP)
	mkdir -p build/gds build/netlist
	$(PYTHON) -m kauprim.layout.primitives --kit $(PDK) --gds build/gds --netlists build/netlist
	touch $@

# ------------------------------------------------------------------
# Guard rings of the extracted sampler
# ------------------------------------------------------------------

guard-ring: layout netlists
	signoff extract signoff/phase_sampler.toml phase_sampler
	$(PYTHON) -m kauprim.checks.guard_ring --cell phase_sampler --rings signoff/guard_rings.toml \
	    --gds build/gds/phase_sampler.gds --netlist build/extracted/phase_sampler.spice

# ------------------------------------------------------------------
# Width study plot, drawn from the committed table
# ------------------------------------------------------------------

plots: doc/width_study.png

doc/width_study.png: doc/width_tables.rst kauprim/width_study.py $(SETUP)
	$(PYTHON) -m kauprim.width_study --plot $@

# ------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------

signoff: layout netlists
	signoff run signoff/phase_sampler.toml

test: layout netlists guard-ring
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
