# ----------------------------------------------------------------------------
# Makefile  build and check the Exsumma cell library
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT

# Python 3.12 is looked up on PATH. pyenv keeps it off PATH unless selected,
# so PYENV_VERSION selects it there and is ignored everywhere else.
UV        ?= uv
PYTHON312 ?= $(shell PYENV_VERSION=3.12 python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null)
VENV      := .venv

# uv must never fetch an interpreter of its own
export UV_PYTHON_DOWNLOADS := never

# A PYTHON given on the command line is used as it is, without the venv
ifneq ($(origin PYTHON),command line)
PYTHON    := $(VENV)/bin/python
SETUP     := $(VENV)/installed
endif

CELLS     := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))
RECIPES   := $(wildcard cells/*/layout.py)
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
MODELS    := $(CELLS:%=verilog/%.v)
VERILOG   := $(CELLS:%=build/verilog/%.v)
LIB_TT    := build/lib/exsumma_tt_1p20V_25C.lib
LIB_SS    := build/lib/exsumma_ss_1p08V_125C.lib
CHARACTERISER := exsumma/characterise.py exsumma/measure.py exsumma/liberty.py exsumma/logic.py

.PHONY: all build views check test signoff probes clean
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

all: build

build: $(GDS) $(LEF) $(EXTRACTED) $(LIB_TT) $(LIB_SS) $(VERILOG)

# One generator process draws every cell, because each start pays the import
# of gdsfactory and ihp again.
$(GDS) &: $(RECIPES) exsumma/layout.py exsumma/template.py | $(SETUP)
	$(PYTHON) -m exsumma.layout --out build/gds $(CELLS:%=cells/%)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl lef/write_lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< CDL=cells/$*/$*.cdl LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) lef/write_lef.tcl < /dev/null

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/exsumma.toml $*

# Each corner runs every cell in one process, whose pool takes every core,
# so the two corners must not run side by side.
$(LIB_TT): $(EXTRACTED) $(LEF) $(MODELS) $(CHARACTERISER) | $(SETUP)
	$(PYTHON) -m exsumma.characterise --corner tt --out $@ --report build/lib/tt.runs $(CELLS)

$(LIB_SS): $(EXTRACTED) $(LEF) $(MODELS) $(CHARACTERISER) | $(SETUP) $(LIB_TT)
	$(PYTHON) -m exsumma.characterise --corner ss --out $@ --report build/lib/ss.runs $(CELLS)

$(VERILOG) &: $(MODELS) $(LIB_TT) exsumma/verilog.py | $(SETUP)
	$(PYTHON) -m exsumma.verilog --lib $(LIB_TT) --out build/verilog $(MODELS)

# The committed views are refreshed only here and never by make or make
# check, so that signoff compares them with a fresh build.
views: $(LEF) $(LIB_TT) $(LIB_SS) $(VERILOG)
	cp $(LEF) lef/
	cp $(LIB_TT) $(LIB_SS) lib/
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------------
# Python venv
# ----------------------------------------------------------------------------

$(VENV)/installed: requirements.txt requirements-nodeps.txt
	@command -v $(firstword $(UV)) > /dev/null || \
	    { echo "make: uv is not on PATH; install it with 'python3 -m pip install uv'" >&2; exit 1; }
	@test -n "$(PYTHON312)" || \
	    { echo "make: no Python 3.12 found; give its path as PYTHON312=/path/to/python3.12" >&2; exit 1; }
	$(UV) venv -q --clear -p $(PYTHON312) $(VENV)
	$(UV) pip install -q --compile-bytecode --python $(PYTHON) -r requirements.txt
	$(UV) pip install -q --compile-bytecode --python $(PYTHON) --no-deps -r requirements-nodeps.txt
	$(PYTHON) -c "import ihp"
	touch $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: build test signoff

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/exsumma.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Probes of the design review
# ----------------------------------------------------------------------------

PROBES := side_states carry_load

probes: build/extracted/exs_fa_mirror_1.spice build/probes/probe_con_n.cir
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/
	cd build/probes && for deck in $(PROBES); do \
	    PDK=ihp-sg13g2 ngspice -b ../../benches/probes/$$deck.sp > $$deck.log 2>&1 || exit 1; \
	    grep -E '^[a-z_0-9]+ += ' $$deck.log; \
	done

build/probes/probe_con_n.cir: cells/exs_fa_mirror_1/exs_fa_mirror_1.cdl benches/probes/con_n_core.awk
	@mkdir -p build/probes
	awk -f benches/probes/con_n_core.awk $< > $@
