# ============================================================================
# Makefile    kresram build, benches and tests
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
JOBS      ?= 8
CORNER    ?= tt_27C_1v80

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

export PDK_ROOT

.PHONY: all venv netlists layout extract views patterns png test pytest signoff pending run kept-code datasheet clean

all: venv netlists layout extract patterns

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# Every Python step, the sign-off post scripts included, runs in this venv.
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when several start together and HOME has no
# .xschem folder, so the folder is made first. Symbols of the project's own
# cells (in_latch.sym) are found in xschem/.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem/control.spice: xschem/in_latch.sch xschem/in_latch.sym

# ----------------------------------------------------------------------------
# Drawn blocks: layout, schematics for LVS, extraction
# ----------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
COLUMN    := bitcell bitline_load precharge write_driver sense_amp
REPLICA   := replica_cell bitline_load precharge write_driver sense_amp
DECODER   := predecoder wl_driver
DRAWN     := column replica_column row_decoder core
CORE      := $(sort $(COLUMN) $(REPLICA) $(DECODER))

layout: $(DRAWN:%=build/layout/%.mag)

# Each drawn block's script draws the leaf cells that it places in its own
# Magic session, so a leaf cell saved twice is saved from the same script.
$(DRAWN:%=build/layout/%.mag) &: $(wildcard layout/*.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  echo "magic layout/$$cell.tcl"; \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl \
	    </dev/null >$$cell.log 2>&1 ); \
	  test -s build/layout/$$cell.mag || { cat build/layout/$$cell.log; echo "magic wrote no $$cell"; exit 1; }; \
	done

# LVS compares the drawn slice with spice/column.spice and its leaf cells.
build/spice/column.spice: spice/column.spice $(COLUMN:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(COLUMN:%=build/xschem/%.spice) spice/column.spice >$@

build/spice/replica_column.spice: spice/replica_column.spice $(REPLICA:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(REPLICA:%=build/xschem/%.spice) spice/replica_column.spice >$@

# LVS compares the drawn row decoder with spice/row_decoder.spice and its
# leaf cells.
build/spice/row_decoder.spice: spice/row_decoder.spice $(DECODER:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(DECODER:%=build/xschem/%.spice) spice/row_decoder.spice >$@

# The core's LVS schematic holds every block that it places.
build/spice/core.spice: spice/core.spice spice/column.spice spice/replica_column.spice \
                        spice/row_decoder.spice $(CORE:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(CORE:%=build/xschem/%.spice) spice/column.spice spice/replica_column.spice \
	  spice/row_decoder.spice spice/core.spice >$@

extract: build/extracted/column.spice build/extracted/replica_column.spice \
         build/extracted/row_decoder.spice build/extracted/core.spice views

build/extracted/column.spice: build/layout/column.mag build/spice/column.spice
	signoff extract signoff/column.toml column

build/extracted/replica_column.spice: build/layout/replica_column.mag build/spice/replica_column.spice
	signoff extract signoff/replica_column.toml replica_column

build/extracted/row_decoder.spice: build/layout/row_decoder.mag build/spice/row_decoder.spice
	signoff extract signoff/row_decoder.toml row_decoder

build/extracted/core.spice: build/layout/core.mag build/spice/core.spice
	signoff extract signoff/core.toml core

# ----------------------------------------------------------------------------
# Views of control and replica timing with the kit cells extracted
# ----------------------------------------------------------------------------

# The kit's SPICE netlists give their standard cells no junction areas and no
# wiring. Every bench therefore simulates control and replica timing from a
# view that puts each kit cell's own layout, extracted, ahead of the
# schematic. The kit cells are the [[cell]] entries of signoff/kresram.toml,
# and tests/test_kit_views.py fails if one that the blocks use is missing.
KITCELLS  := $(shell sed -n 's/^name *= *"\(sky130_fd_sc_hd__[a-z0-9_]*\)"$$/\1/p' signoff/kresram.toml)
KIT       := $(KITCELLS:%=build/extracted/%.spice)
VIEWS     := build/views/control.spice build/views/replica_timing.spice

views: $(VIEWS)

$(KIT) &: signoff/kresram.toml
	signoff extract signoff/kresram.toml $(KITCELLS)

build/views/%.spice: build/xschem/%.spice $(KIT)
	@mkdir -p $(@D)
	cat $(KIT) $< >$@

# Pictures of the drawn blocks for the README (committed)
png: $(DRAWN:%=build/extracted/%.spice)
	@for cell in $(DRAWN); do \
	  klayout -b -r tools/layout_png.py -rd gds=build/extracted/$$cell.gds -rd png=doc/$${cell}_layout.png; \
	done

# ----------------------------------------------------------------------------
# Stimulus and supply meters of the macro testbenches
# ----------------------------------------------------------------------------

PATTERNS := build/benches/macro_stimulus.inc build/benches/macro_start.inc \
            build/benches/read_stimulus.inc build/benches/mismatch_stimulus.inc

# The macro testbench reads each block's supply current from its own copy of
# the top level, which has a 1 mohm meter on each block's VDD.
METERED  := build/benches/kresram_metered.spice

patterns: $(PATTERNS) $(METERED)

$(PATTERNS) &: python/kresram/pattern.py $(VENV)/ready
	$(PYTHON) python/kresram/pattern.py build/benches

$(METERED): spice/kresram.spice python/kresram/metered_top.py $(VENV)/ready
	$(PYTHON) python/kresram/metered_top.py spice/kresram.spice $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest signoff pending

# The probe tests read the extracted column and the written stimulus.
pytest: venv netlists extract patterns
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. A run of the whole macro holds about
# 2.9 GB, and nine at once ran the machine out of memory, so the macro
# configuration gets JOBS less three cores and the crossings two, side by
# side, while the leaf blocks' own configurations, whose runs are small,
# take the last core one after another. A run of the array core holds
# 2.3 GB, which beside seven macro runs would fill the machine, so the core
# follows the crossings, with its three runs at once beside the macro
# configuration's five (21.6 GB). The mismatch samples of the read
# testbench, all whole-macro runs, take every core but one once the others
# are done. Only SIGNOFF FAIL or ERROR stops the build, because an open item
# is already listed in signoff/pending. Every configuration's verdict, and
# each failed check, is printed again last, where a shortened copy of the
# output still shows it.
LARGE := kresram crossings core sense_mismatch
SMALL := $(filter-out $(LARGE),$(basename $(notdir $(CONFIGS))))

signoff: all
	@macro=$$(( $(JOBS) > 4 ? $(JOBS) - 3 : 1 )); \
	share=$$(( $(JOBS) > 4 ? 2 : 1 )); \
	core=$$(( $(JOBS) > 4 ? 3 : 1 )); \
	signoff run signoff/kresram.toml -j $$macro >build/kresram.signoff.log 2>&1 & \
	{ signoff run signoff/crossings.toml -j $$share >build/crossings.signoff.log 2>&1; \
	  signoff run signoff/core.toml -j $$core >build/core.signoff.log 2>&1; } & \
	for name in $(SMALL); do \
	  signoff run signoff/$$name.toml -j 1 >build/$$name.signoff.log 2>&1; \
	done; wait; \
	signoff run signoff/sense_mismatch.toml -j $$(( $(JOBS) > 1 ? $(JOBS) - 1 : 1 )) \
	  >build/sense_mismatch.signoff.log 2>&1
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  $(PYTHON) tools/run_times.py build/signoff/$$name || true; \
	  tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Verdicts, with each failed check:"; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  tail -n 1 build/$$name.signoff.log; \
	  grep -E -A 6 '^(FAIL|ERROR)' build/$$name.signoff.log || true; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Main job: the macro pattern at one corner
# ----------------------------------------------------------------------------

run: all
	$(PYTHON) tools/run_pattern.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Kept code and datasheet plots from the last sign-off run (committed results)
# ----------------------------------------------------------------------------

RUN ?= the last make signoff

kept-code: venv
	$(PYTHON) python/kresram/kept_code.py "$(RUN)" \
	  build/signoff/kresram/spec/model_split/*/model_split.csv \
	  build/signoff/kresram/spec/model_ends/*/model_split.csv \
	  build/signoff/crossings/spec/model_corners/*/model_split.csv

datasheet: venv
	$(PYTHON) tools/datasheet.py build/signoff/kresram

clean:
	rm -rf build
