# ----------------------------------------------------------------------------
# Makefile  build and check the Exsumma cell library
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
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
RECORDS   := $(wildcard cells/*/cell.toml)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
REGISTRY  := exsumma/registry.py $(RECORDS)

# A cell whose record says liberty = false is drawn, extracted and signed off
# but not characterised yet, so it stays out of the Liberty and the block.
UNTIMED   := $(patsubst cells/%/cell.toml,%,$(shell grep -l '^liberty *= *false' $(RECORDS) /dev/null))
TIMED     := $(filter-out $(UNTIMED),$(CELLS))
SIGNOFF_CELLS := build/registry/cells.toml
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
MODELS    := $(CELLS:%=verilog/%.v)
VERILOG   := $(CELLS:%=build/verilog/%.v)
LIB_TT    := build/lib/exsumma_tt_1p20V_25C.lib
LIB_SS    := build/lib/exsumma_ss_1p08V_125C.lib
CHARACTERISER := exsumma/characterise.py exsumma/measure.py exsumma/liberty.py exsumma/logic.py
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
BENCH_STAMP := build/benches/written
BLOCK_RTL := build/block/exs_demo.v
BLOCK_CELLS := build/block/cells
BLOCK     := build/block/results/ihp-sg13g2/exs_demo/base/6_final.odb

.PHONY: all build views check test signoff reference results block-report probes convergence liberty-convergence \
        sweep clean FORCE
.SECONDEXPANSION:

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

all: build

build: $(GDS) $(LEF) $(EXTRACTED) $(KIT_EXTRACTED) $(LIB_TT) $(LIB_SS) $(VERILOG) $(BENCH_STAMP) $(SIGNOFF_CELLS) $(BLOCK)

# One generator process draws every cell, because each start pays the import
# of gdsfactory and ihp again. The pair's recipes read their records for the
# carry polarity.
$(GDS) &: $(RECIPES) $(REGISTRY) exsumma/layout.py exsumma/mirror.py exsumma/pair.py exsumma/template.py | $(SETUP)
	$(PYTHON) -m exsumma.layout --out build/gds $(CELLS:%=cells/%)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl lef/write_lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< CDL=cells/$*/$*.cdl LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) lef/write_lef.tcl < /dev/null

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/exsumma.toml $*

# Kit cells of the benches, for runs outside signoff
$(KIT_EXTRACTED) &:
	signoff extract signoff/exsumma.toml $(KIT_CELLS)

# Each corner runs every cell in one process, whose pool takes every core,
# so the two corners must not run side by side.
$(LIB_TT): $(EXTRACTED) $(LEF) $(MODELS) $(CHARACTERISER) | $(SETUP)
	$(PYTHON) -m exsumma.characterise --corner tt --out $@ --report build/lib/tt.runs $(TIMED)

$(LIB_SS): $(EXTRACTED) $(LEF) $(MODELS) $(CHARACTERISER) | $(SETUP) $(LIB_TT)
	$(PYTHON) -m exsumma.characterise --corner ss --out $@ --report build/lib/ss.runs $(TIMED)

# A cell with no Liberty keeps its functional model as written, without a
# specify block.
$(VERILOG) &: $(MODELS) $(LIB_TT) exsumma/verilog.py | $(SETUP)
	$(PYTHON) -m exsumma.verilog --lib $(LIB_TT) --out build/verilog $(TIMED:%=verilog/%.v)
	$(if $(UNTIMED),cp $(UNTIMED:%=verilog/%.v) build/verilog/)

$(BENCH_STAMP): exsumma/benches.py benches/bench.sp.in $(REGISTRY) $(SCHEMATICS) | $(SETUP)
	$(PYTHON) -m exsumma.benches --out build/benches
	touch $@

# Cell and bench entries of the sign-off configuration
$(SIGNOFF_CELLS): exsumma/benches.py $(REGISTRY) $(SCHEMATICS) | $(SETUP)
	$(PYTHON) -m exsumma.registry --signoff $@

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# The cell list is kept in a file that changes only with the list, so that
# adding or removing a cell writes the RTL again.
$(BLOCK_CELLS): FORCE
	@mkdir -p $(dir $@)
	@echo "$(TIMED)" | cmp -s - $@ || echo "$(TIMED)" > $@

$(BLOCK_RTL): exsumma/block.py $(REGISTRY) $(BLOCK_CELLS) | $(SETUP)
	$(PYTHON) -m exsumma.block --out $@

# The block reads the committed LEF and Liberty, which signoff holds equal to
# a fresh build, and the GDS just drawn. The flow's own folders are removed
# first, because its KLayout technology file lists the cell LEFs of the run
# that wrote it and is not rewritten when the cell list changes.
$(BLOCK): $(BLOCK_RTL) blocks/exs_demo/config.mk blocks/exs_demo/exs_demo.sdc $(GDS) \
          lef/ExsDoubleSite.lef $(TIMED:%=lef/%.lef) lib/exsumma_tt_1p20V_25C.lib lib/exsumma_ss_1p08V_125C.lib
	rm -rf build/block/objects build/block/results build/block/logs build/block/reports
	cd build/block && start=$$(date +%s) && \
	    $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath blocks/exs_demo/config.mk) \
	    CELLS="$(TIMED)" NUM_CORES=$(shell nproc) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }; \
	    echo $$(( $$(date +%s) - start )) $(shell nproc) > flow_seconds

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

# The committed views are refreshed only here and never by make or make
# check, so that signoff compares them with a fresh build.
views: $(LEF) $(LIB_TT) $(LIB_SS) $(VERILOG) $(BENCH_STAMP) $(SIGNOFF_CELLS)
	cp $(LEF) lef/
	cp $(LIB_TT) $(LIB_SS) lib/
	cp $(VERILOG) verilog/
	cp build/benches/*.sp benches/
	cp $(SIGNOFF_CELLS) signoff/cells.toml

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

check: build test signoff reference

# Several tests read the built views and the extracted netlists
test: build | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/exsumma.toml

# signoff refuses a binding row on a bench of kit cells only, so the rows of
# the kit reference are judged here on their figures in signoff's report.
reference: signoff | $(SETUP)
	$(PYTHON) -m exsumma.reference --report build/signoff/exsumma/report.json

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Bench result tables and plots of doc/, from the last signoff run
# ----------------------------------------------------------------------------

results: | $(SETUP)
	@test -n "$(RUN)" || { echo "make: name the signoff run, as RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) -m exsumma.results --run "$(RUN)"

block-report: | $(SETUP)
	@test -n "$(RUN)" || { echo "make: name the flow run, as RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) -m exsumma.block --report build/block --run "$(RUN)"

# ----------------------------------------------------------------------------
# Time-step convergence of the benches, outside CI
# ----------------------------------------------------------------------------

# CORNER=ss runs the slow corner, in a work folder of its own
CORNER ?= tt

convergence: $(EXTRACTED) $(KIT_EXTRACTED) $(BENCH_STAMP) | $(SETUP)
	$(PYTHON) -m exsumma.convergence --corner $(CORNER) --work build/convergence/$(CORNER)

# Both corners characterised again at half the time step, in a work folder of
# their own, and every delay and transition entry set against the library's
LIB_HALF := build/convergence/lib

liberty-convergence: $(LIB_TT) $(LIB_SS) | $(SETUP)
	@mkdir -p $(LIB_HALF)
	$(PYTHON) -m exsumma.characterise --corner tt --step-scale 0.5 --work build/convergence/characterise \
	    --out $(LIB_HALF)/tt.lib --report $(LIB_HALF)/tt.runs $(TIMED)
	$(PYTHON) -m exsumma.characterise --corner ss --step-scale 0.5 --work build/convergence/characterise \
	    --out $(LIB_HALF)/ss.lib --report $(LIB_HALF)/ss.runs $(TIMED)
	status=0; \
	$(PYTHON) -m exsumma.convergence --liberty $(LIB_TT) $(LIB_HALF)/tt.lib || status=1; \
	$(PYTHON) -m exsumma.convergence --liberty $(LIB_SS) $(LIB_HALF)/ss.lib || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Sizing sweeps of the mirror adders and the alternating pair, outside CI
# ----------------------------------------------------------------------------

# Each cell's sweep on the schematic is followed by the extracted runs of the
# points that its record lists, and a cell whose core is another cell's pick
# runs after that cell. The pair's sweep runs last.
sweep: $(KIT_EXTRACTED) | $(SETUP)
	$(PYTHON) -m exsumma.sweep --all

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
