# ----------------------------------------------------------------------------
# Makefile  build and check the Exsumma cell library
# ----------------------------------------------------------------------------

PYTHON    ?= .venv/bin/python
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS     := exs_fa_mirror_1
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)

.PHONY: all build views check test signoff probes clean
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

all: build views

build: $(GDS) $(LEF)

build/gds/%.gds: cells/%/layout.py exsumma/layout.py exsumma/template.py
	$(PYTHON) -m exsumma.layout --out build/gds $<

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl lef/write_lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< CDL=cells/$*/$*.cdl LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) lef/write_lef.tcl < /dev/null

# Committed views are refreshed only here, so that signoff can compare them
views: $(LEF)
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/exsumma.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Probes of the second plan review
# ----------------------------------------------------------------------------

PROBES := side_states carry_load

probes: build/extracted/exs_fa_mirror_1.spice
	@mkdir -p build/probes
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/
	cd build/probes && for deck in $(PROBES); do \
	    PDK=ihp-sg13g2 ngspice -b ../../benches/probes/$$deck.sp > $$deck.log 2>&1 || exit 1; \
	    grep -E '^[a-z_0-9]+ += ' $$deck.log; \
	done

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/exsumma.toml $*
