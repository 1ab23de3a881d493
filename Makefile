# cerise-shift build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))

# cells drawn as schematics only, until their layout exists
SCHEMATIC_ONLY :=
GDS := $(patsubst %,build/gds/%.gds,$(filter-out $(SCHEMATIC_ONLY),$(CELLS)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
DECKS := $(patsubst %,build/bench/%.spice,$(BENCHES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard cerise_shift/*.py cerise_shift/primitives/*.py)
SYMBOLS := $(wildcard xschem/*.sym xschem/*.sch)
INSTALLED := build/installed.stamp
EXTRACTED := build/extracted/iq_channel.rc.spice

# built cells that hold driver devices, which the guard-ring rule checks
RING_CELLS := level_shifter clock_path ls_code
RING_CELLS += nmos_hv_ring pmos_hv_ring nmos_hv_ring_min pmos_hv_ring_min
RING_CELLS += nmos_hv_pair pmos_hv_pair
RING_CELLS += select_s select_l hold_logic
RING_CELLS += slice_16 slice_8 slice_4 slice_2 slice_1
RING_CELLS += iq_channel

# xschem keeps its state under HOME, so give it a folder of its own in build/
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all install layout netlists benches extracted rings check test signoff clean

all: layout netlists benches extracted

install: $(INSTALLED)

layout: $(GDS)

netlists: $(NETLISTS)

benches: $(DECKS)

extracted: $(EXTRACTED)

# install what the project imports, once for each change of pyproject.toml
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p $(@D)
	touch $@

build/gds/%.gds: $(SOURCES) | $(INSTALLED)
	@mkdir -p $(@D)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m cerise_shift.build $(@D) $*

# a netlist holds its subsheets, so any sheet or symbol may change it
build/netlist/%.spice: xschem/%.sch $(SYMBOLS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* in the netlist"; rm -f $@; exit 1; }

# testbenches find the project's symbols from the project's root
build/bench/%.spice: benches/%.sch $(SYMBOLS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.control' $@ || { echo "$@: no .control section in the deck"; rm -f $@; exit 1; }

# Magic's RC netlist of the channel, with the reduced netlist taken out of the configuration
build/extracted/magic/iq_channel.spice: build/gds/iq_channel.gds build/netlist/iq_channel.spice signoff/iq_sampler.toml
	signoff extract signoff/iq_sampler.toml iq_channel -D channel_netlist= --to $(@D) --out build/signoff/extract_magic

# The former reduction, not proved against Magic's netlist: every supply merged, every net joined, nothing kept
REDUCE_OPTIONS := --merge VSS VDDH VDDL VCM --join '*' --reset --clock-prefix ''

build/extracted/%.rc.spice: build/extracted/magic/%.spice cerise_shift/reduce.py | $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m cerise_shift.reduce $< $@ $(REDUCE_OPTIONS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# guard-ring rule on every driver cell, stopping at the first failure
rings: $(patsubst %,build/gds/%.gds,$(RING_CELLS))
	@for cell in $(RING_CELLS); do echo "guard rings on $$cell"; PYTHONPATH=$(CURDIR) $(PYTHON) -m cerise_shift.guard_rings build/gds/$$cell.gds $$cell || exit 1; done

# The tests run beside the sign-off, each on its own cores, and read the GDS that make all has just written
# instead of building every cell again.
check: all rings
	@$(MAKE) --no-print-directory -j2 test signoff

test: all
	CERISE_SHIFT_GDS=$(CURDIR)/build/gds PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
