# ---------------------------------------------------------------------------
# Makefile   Zamlo build, tests and sign-off
# ---------------------------------------------------------------------------

# the set-up's virtual environment comes first, for the post scripts too
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := closedloop loop step noise thd offset power startup wake psrr cmrr function model
JOBS    ?= $(shell nproc)

LEAVES  := bias stage1 stage2 follower divider clockgen
XSCHEM  := $(LEAVES:%=build/xschem/%.spice)
CELLS   := $(addprefix build/cells/,bias.spice core.spice follower.spice divider.spice)
MACRO_CELLS := build/cells/zamlo_loop.spice build/cells/zamlo.spice

CHOP_LEAVES := stage1_chop stage2_chop chop1 chop2
CHOP_CELLS  := $(addprefix build/cells/chop/,zamlo_chop_loop.spice zamlo_chop.spice zamlo_loop.spice)

.PHONY: all cells schematics layout layout-png model model-twin model-noise model-thd1k gmid \
        crossings mismatch offset-fingers plots noise-groups follower-whatif test signoff tt check pending \
        clean
.SECONDARY:

all: cells

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

build/xschem/%.spice: xschem/%.sch scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh $<

build/cells/core.spice: netlist/core.spice build/xschem/stage1.spice build/xschem/stage2.spice
	@mkdir -p $(@D)
	cat $^ > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

# the macro's flat schematics, typed out from its hierarchy
$(MACRO_CELLS) &: $(CELLS) netlist/macro.spice scripts/flat_netlist.py
	$(PYTHON) scripts/flat_netlist.py build/cells $(CELLS) netlist/macro.spice

# the chopped channel: flat, and under zamlo_loop with clk held at vss
build/cells/core_chop.spice: netlist/core_chop.spice $(CHOP_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

$(CHOP_CELLS) &: $(CELLS) build/cells/core_chop.spice build/cells/clockgen.spice netlist/chop.spice \
                 scripts/flat_netlist.py
	$(PYTHON) scripts/flat_netlist.py --top zamlo_chop_loop --held zamlo_loop:clk=vss build/cells/chop \
	    $(filter %.spice,$^)

build/cells/chop/clockgen.spice: build/xschem/clockgen.spice
	@mkdir -p $(@D)
	cp $< $@

cells: $(CELLS) $(MACRO_CELLS) $(CHOP_CELLS) build/cells/chop/clockgen.spice

# regular units are typed out; a test holds the committed sheets to their scripts
schematics:
	$(PYTHON) xschem/gen/stage1.py xschem
	$(PYTHON) xschem/gen/clockgen.py xschem
	$(PYTHON) xschem/gen/chop.py xschem

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# The core's sizes and bulks are read from the netlisted schematic, so a
# circuit fault reaches the GDS. The PNG is made outside CI, so that no
# build or fault rewrites a committed file.

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after loading, so two layout runs
# at once (sign-off's fault copies) delete each other's files. Each copy of
# the project gets a temporary folder of its own.
LAYOUT_TMP := $(CURDIR)/build/tmp/layout
LAYOUT_RUN  = mkdir -p $(LAYOUT_TMP) && TMPDIR=$(LAYOUT_TMP) $(LAYOUT_PYTHON)

DRAWN := core bias follower divider
GDS   := $(DRAWN:%=build/gds/%.gds)

MACRO_GDS := build/gds/zamlo_loop.gds build/gds/zamlo.gds
LEF       := build/lef/zamlo.lef

layout: $(GDS) $(MACRO_GDS)

# both top cells and the LEF from one description
$(MACRO_GDS) $(LEF) &: layout/zamlo.py layout/drawing.py $(GDS)
	$(LAYOUT_RUN) layout/zamlo.py --gds build/gds --lef $(LEF)

build/gds/core.gds: layout/core.py layout/drawing.py netlist/core.spice build/xschem/stage1.spice \
                   build/xschem/stage2.spice
	@mkdir -p $(@D)
	$(LAYOUT_RUN) layout/core.py --out $@

build/gds/%.gds: layout/%.py layout/drawing.py build/xschem/%.spice
	@mkdir -p $(@D)
	$(LAYOUT_RUN) layout/$*.py --out $@

layout-png: $(GDS) $(MACRO_GDS)
	@for cell in $(DRAWN) zamlo; do \
	    $(LAYOUT_RUN) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------------

OPENVAF ?= openvaf
MODEL   := build/model/zamlo_opamp.osdi

model: $(MODEL)

$(MODEL): model/zamlo_opamp.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the model bench at tt, judged on its fitted GBW and zero as the twin of
# the model-figure fault
model-twin: cells layout model
	ZAMLO_MODEL_TWIN=1 signoff sim signoff/zamlo.toml model --corner tt --out build/signoff/zamlo.twin

# model-only records outside CI, written to build/model and doc/model_records.rst
model-noise: cells layout model
	$(PYTHON) scripts/model_records.py noise

model-thd1k: cells layout model
	$(PYTHON) scripts/model_records.py thd1k

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------
# Both run outside CI. plots draws the extracted macro at the typical corner,
# and CORNER=slow (or fast, skew) draws another into files named after it.

CORNER ?= tt

plots: cells layout-png
	$(PYTHON) scripts/plots.py --corner $(CORNER) --model-noise build/model/noise.csv

# noise by device group at the worst grid point of noise_1k, extracted macro
NOISE_POINT ?= ss_bcs_3v6
NOISE_TEMP  ?= 85

noise-groups: cells layout
	$(PYTHON) scripts/noise_groups.py --corner $(NOISE_POINT) --temp $(NOISE_TEMP) --view extracted

# chopped mode at tt on the flat schematic: the transient cross-check of the
# noise estimate into doc/chop_noise.rst (tens of minutes on one ngspice
# thread), and the estimate against the unchopped noise in doc/chop_noise.png
.PHONY: chop-noise chop-plot

chop-noise: cells
	$(PYTHON) scripts/chop_noise_check.py

chop-plot: cells
	$(PYTHON) scripts/chop_plot.py

# schematic only: the kit has no isolated well for the follower's bulk
follower-whatif: cells
	$(PYTHON) scripts/follower_whatif.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# the loads that opamp.spice states against the macro, sign-off, then the
# corners, devices and raw files that kind models leaves open
signoff: cells layout model
	signoff extract signoff/zamlo.toml
	$(PYTHON) scripts/macro_loads.py --check netlist/opamp.spice netlist/blocks.spice
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	    $(PYTHON) scripts/check_runs.py $$config || exit 1; \
	done
	$(PYTHON) scripts/bench_times.py

# every bench at the typical corner, in one call on the machine's cores
tt: cells layout model
	signoff sim signoff/zamlo.toml $(BENCHES) --corner tt -j $(JOBS)

# crossing grid and mismatch, outside CI; VIEW=extracted runs on the macro's extraction
VIEW ?= schematic

crossings: cells $(if $(filter extracted,$(VIEW)),layout)
	$(PYTHON) scripts/crossings.py grid --view $(VIEW)

mismatch: cells $(if $(filter extracted,$(VIEW)),layout)
	$(PYTHON) scripts/crossings.py mismatch --view $(VIEW)

# offset sigma at skew on the schematic, on a copy with every pair and
# mirror finger an instance of its own, and on the extracted macro
offset-fingers: cells layout
	$(PYTHON) scripts/offset_fingers.py --jobs 2

pending:
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: no row or part is pending)"; fi

check: cells model gmid test signoff pending

# keeps the set-up's virtual environment
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
