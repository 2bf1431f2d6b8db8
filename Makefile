# alglayoutkit: layouts, netlists and sign-off

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(shell $(PYTHON_BASE) -m alglayoutkit --list)
SCHEMATICS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-schematics)
ARRAYS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-arrays)
SWITCHES := $(shell $(PYTHON_BASE) -m alglayoutkit --list-switches)
FETS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-fets)
ROWS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-rows)
RESISTORS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-resistors)
LADDERS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-ladders)
RINGS := $(shell $(PYTHON_BASE) -m alglayoutkit --list-rings)
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find alglayoutkit -name '*.py')

.PHONY: all install layouts models checks check-centroid check-dummies check-rings signoff signoff-opamp crossings trim-low-supply characterise test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: install layouts signoff

# project environment
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

# layout scripts and netlists
build/mag/%.tcl build/spice/%.spice: $(SOURCES) | install
	$(PY) -m alglayoutkit --build build $*

# netlist-only cells
$(SCHEMATICS:%=build/spice/%.spice): build/spice/%.spice: $(SOURCES) | install
	$(PY) -m alglayoutkit --build build $*

build/gds/%.gds: build/mag/%.tcl
	@mkdir -p build/gds
	rm -f $@
	cd build/mag && $(MAGIC) $*.tcl </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	test -s $@

layouts: $(GDS) $(CELLS:%=build/spice/%.spice) $(SCHEMATICS:%=build/spice/%.spice)

# Verilog for ngspice's d_cosim, compiled by Verilator; each in a folder of its own
RTL := phasegen trimsearch

build/rtl/%.so: rtl/%.v
	@mkdir -p build/rtl/$*
	cp $< build/rtl/$*/
	cd build/rtl/$* && ngspice vlnggen $*.v >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/rtl/$*/$*.so $@

# the second plan review's case 3: both searches and the phases in one model, since two
# Verilator models in one ngspice process crash it
build/rtl/trim_msb.so: benches/channel/trim_msb.v $(RTL:%=rtl/%.v)
	@mkdir -p build/rtl/trim_msb
	cp $^ build/rtl/trim_msb/
	cd build/rtl/trim_msb && ngspice vlnggen $(notdir $^) >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/rtl/trim_msb/trim_msb.so $@

# the channel benches' phases: phasegen's outputs through d_cosim, as a d_source vector
build/rtl/phases.txt: build/rtl/phasegen.so benches/channel/phases.sp benches/channel/phases.py
	@mkdir -p build/rtl/phases
	cp benches/channel/phases.sp build/rtl/phases/
	cd build/rtl/phases && ngspice -b phases.sp >ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
	$(PYTHON_BASE) benches/channel/phases.py vector build/rtl/phases/phases.vcd $@

models: $(RTL:%=build/rtl/%.so) build/rtl/trim_msb.so build/rtl/phases.txt

# own checks on the built arrays, switches, transistor rows and resistor rows, from Magic's flat extraction (unit.txt is its last file)
build/checks/%/unit.txt: build/gds/%.gds | install
	$(PY) -m alglayoutkit.checks.units $< build/checks/$*

checks: check-centroid check-dummies check-rings

check-centroid: $(ARRAYS:%=build/checks/%/unit.txt) $(FETS:%=build/checks/%/unit.txt) $(LADDERS:%=build/checks/%/unit.txt)
	status=0; $(PY) -m alglayoutkit.checks.centroid --build build $(ARRAYS) || status=1; \
	$(PY) -m alglayoutkit.checks.centroid --build build --kind fets $(FETS) || status=1; \
	$(PY) -m alglayoutkit.checks.centroid --build build --kind resistors $(LADDERS) || status=1; \
	exit $$status

check-dummies: $(ARRAYS:%=build/checks/%/unit.txt) $(SWITCHES:%=build/checks/%/unit.txt) $(ROWS:%=build/checks/%/unit.txt) \
		$(RESISTORS:%=build/checks/%/unit.txt)
	status=0; $(PY) -m alglayoutkit.checks.dummies --build build --dummy-net vss $(ARRAYS) || status=1; \
	$(PY) -m alglayoutkit.checks.dummies --build build --kind switch $(SWITCHES) || status=1; \
	$(PY) -m alglayoutkit.checks.dummies --build build --kind fets $(ROWS) || status=1; \
	$(PY) -m alglayoutkit.checks.dummies --build build --kind resistors $(RESISTORS) || status=1; \
	exit $$status

# each guard ring closed, from the GDS
check-rings: $(foreach spec,$(RINGS),build/gds/$(firstword $(subst :, ,$(spec))).gds) | install
	$(PY) -m alglayoutkit.checks.rings --build build $(RINGS)

signoff: layouts
	signoff run signoff/primitives.toml

signoff-opamp: layouts
	signoff run signoff/opamp.toml

# slow and cold, fast and hot at 1.62 V, passives against transistors; outside CI
crossings: layouts
	status=0; signoff run signoff/primitives_crossings.toml || status=1; \
	signoff run signoff/opamp_crossings.toml || status=1; exit $$status

# second plan review, case 5: 40 mismatch samples at 1.62 V with baselines of +30 and -30 mV, on
# the schematic until the channel is laid out; outside CI
trim-low-supply: layouts models
	signoff sim signoff/channel.toml trim --schematic --corner tt_27 --samples 40 --at vdd=1.62 --at baseline=0.03,-0.03

# the noise record of 300 cycles and the numerical floor at every corner, on the schematic until
# the channel is laid out; outside CI
characterise: layouts models
	status=0; signoff sim signoff/channel.toml noise_long --schematic --samples 0 || status=1; \
	signoff sim signoff/channel.toml noise_floor --schematic --samples 0 || status=1; exit $$status

test: install layouts models
	$(PY) -m pytest -q tests

clean:
	rm -rf build spec
