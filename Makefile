# circuitsettle flow. Every target is one command with its own run folder, so make -j spreads
# cells, corners and data edges over the cores.

CELLS ?= sg13g2_dfrbp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1
CORNERS ?= tt ss ff sf fs
EDGES := rise fall
SAMPLE_CELLS := sg13g2_dfrbp_1 sg13g2_dlhq_1
SAMPLE_CORNERS := tt
JOBS ?= $(shell nproc)

BIN := build/circuitsettle
CMAKE_DIR := build/cmake
# A build folder copied to another place still points at its old sources, and a failed configure
# leaves a cache but no Makefile, so either is configured afresh
CONFIGURE = if ! grep -qsx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt || \
	  ! test -f $(CMAKE_DIR)/Makefile; then \
	  rm -rf $(CMAKE_DIR) && cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release $(CMAKE_FLAGS); fi

.PHONY: all models balance library devices smallsig handoff mtbf-records tables liberty study plots packages test check sample signoff pending-check fixtures results mapping paths clean force

all: models

$(BIN): force
	@$(CONFIGURE)
	cmake --build $(CMAKE_DIR) --target circuitsettle -j$(JOBS)

build/netlists/%.sp: $(BIN) cells/%.toml
	$(BIN) prepare --cell $*

define sweep_rule
build/sweeps/$(1)/$(2).$(3).toml: $(BIN) build/netlists/$(2).sp decks/meta_sweep.sp corners.toml cells/$(2).toml
	$(BIN) sweep --cell $(2) --corner $(1) --edge $(3)
endef

define model_rule
models/$(1)/$(2).toml: build/sweeps/$(1)/$(2).rise.toml build/sweeps/$(1)/$(2).fall.toml
	$(BIN) fit --cell $(2) --corner $(1)
endef

ALL_CELLS := $(sort $(CELLS) $(SAMPLE_CELLS))
ALL_CORNERS := $(sort $(CORNERS) $(SAMPLE_CORNERS))
$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(foreach edge,$(EDGES),\
  $(eval $(call sweep_rule,$(corner),$(cell),$(edge))))))
$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(eval $(call model_rule,$(corner),$(cell)))))

models: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),models/$(corner)/$(cell).toml))

# Balance points of every storage loop: a flip-flop's master and slave, a latch's one loop. One
# command writes all of a cell's loops at a corner.
cell_loops = $(if $(shell grep -qx 'group = "latch"' cells/$(1).toml && echo latch),latch,master slave)
balance_files = $(foreach loop,$(call cell_loops,$(2)),build/balance/$(1)/$(2).$(loop).toml)

define balance_rule
$(call balance_files,$(1),$(2)) &: $(BIN) build/netlists/$(2).sp decks/balance_point.sp corners.toml cells/$(2).toml
	$(BIN) balance --cell $(2) --corner $(1)
endef

# The device fits read the balance points of every described cell, whatever CELLS holds
KIT_CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(sort $(ALL_CELLS) $(KIT_CELLS)),\
  $(eval $(call balance_rule,$(corner),$(cell)))))

balance: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(call balance_files,$(corner),$(cell))))

# Every stage at every corner, then each corner's Liberty, mapped and timed on its own paths. Setup
# and hold start from the balance offsets of the models the sweeps are fitting.
library: packages
	$(MAKE) -k -j$(JOBS) models balance devices smallsig tables CELLS="$(CELLS)" CORNERS="$(CORNERS)" \
	  CONSTRAINTS_AFTER_MODELS=1
	$(MAKE) -k -j$(JOBS) mtbf-records CELLS="$(CELLS)" CORNERS="$(CORNERS)"
	$(MAKE) liberty CELLS="$(CELLS)" CORNERS="$(CORNERS)"
	for corner in $(CORNERS); do \
	  $(MAKE) paths LIB=lib/circuitsettle_$$corner.lib CORNER=$$corner || exit 1; done

# Kit IV and CV sweeps of every transistor size of the cells, written to build/devices/CORNER/, and
# the strong and balance fits of each with their errors at every transistor's balance bias
define devices_rule
models/$(1)/devices.toml: $(BIN) decks/device_iv.sp decks/device_cv.sp corners.toml $(wildcard cells/*.toml) \
  $(foreach cell,$(KIT_CELLS),$(call balance_files,$(1),$(cell)))
	$(BIN) devices --corner $(1)
endef

$(foreach corner,$(ALL_CORNERS),$(eval $(call devices_rule,$(corner))))

devices: $(foreach corner,$(CORNERS),models/$(corner)/devices.toml)

# tau_ss of every loop of a cell by the kit's operating point and the four fits
define smallsig_rule
build/study/$(1)/$(2).toml: $(BIN) $(call balance_files,$(1),$(2)) models/$(1)/devices.toml
	$(BIN) smallsig --cell $(2) --corner $(1)
endef

$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(eval $(call smallsig_rule,$(corner),$(cell)))))

smallsig: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/study/$(corner)/$(cell).toml))

# Handoff sweeps of every flip-flop, two handoff times for each data edge, and the MTBF record of
# every cell: the slave's bands and the kit's tau_ss of each loop. The handoff times come from the
# committed model, which is read as it stands (its own rule would sweep the cell again); the record
# refuses sweeps made from another model.
HANDOFFS := early late
is_latch = $(shell grep -qx 'group = "latch"' cells/$(1).toml && echo latch)
handoff_files = $(if $(call is_latch,$(2)),,$(foreach edge,$(EDGES),$(foreach handoff,$(HANDOFFS),\
  build/handoff/$(1)/$(2).$(edge).$(handoff).toml)))

define handoff_rule
build/handoff/$(1)/$(2).$(3).$(4).toml: $(BIN) build/netlists/$(2).sp decks/meta_sweep.sp corners.toml cells/$(2).toml
	$(BIN) handoff --cell $(2) --corner $(1) --edge $(3) --handoff $(4)
endef

define mtbf_record_rule
models/$(1)/$(2).mtbf.toml: $(call handoff_files,$(1),$(2)) build/study/$(1)/$(2).toml
	$(BIN) handoff-fit --cell $(2) --corner $(1)
endef

$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(if $(call is_latch,$(cell)),,$(foreach edge,$(EDGES),\
  $(foreach handoff,$(HANDOFFS),$(eval $(call handoff_rule,$(corner),$(cell),$(edge),$(handoff))))))))
$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(eval $(call mtbf_record_rule,$(corner),$(cell)))))

# A cell whose handoff model misses its playback is left out by naming the others in MTBF_CELLS, and
# stands in signoff/pending with its error. sg13g2_sdfbbp_1 is left out so (falling data at sf).
MTBF_CELLS ?= $(filter-out sg13g2_sdfbbp_1,$(CELLS))
handoff: $(foreach corner,$(CORNERS),$(foreach cell,$(MTBF_CELLS),$(call handoff_files,$(corner),$(cell))))
mtbf-records: $(foreach corner,$(CORNERS),$(foreach cell,$(MTBF_CELLS),models/$(corner)/$(cell).mtbf.toml))

# Timing tables, one target for each cell, corner and kind. Latches add the D to Q arc. Setup and
# hold start from the balance offsets of the committed model, and their searches run TABLE_JOBS
# ngspice processes side by side (sg13g2_sdfbbp_1 alone has 16 of them). The model file is read
# as committed and is not a prerequisite, because its own rule would sweep the cell again. After a
# new fit, remove the constraint file to have it made again.
TABLE_JOBS ?= 1
table_kinds = clock_to_q pin_capacitance constraint $(if $(shell grep -qx 'group = "latch"' cells/$(1).toml && echo latch),d_to_q)
table_deck = $(if $(filter pin_capacitance,$(1)),decks/pin_cap.sp,$(if $(filter constraint,$(1)),decks/constraint.sp,decks/clock_to_q.sp))
table_options = $(if $(filter constraint,$(1)),--jobs $(TABLE_JOBS))
table_files = $(foreach kind,$(call table_kinds,$(2)),build/tables/$(1)/$(2).$(kind).toml)

define table_rule
build/tables/$(1)/$(2).$(3).toml: $(BIN) build/netlists/$(2).sp $(call table_deck,$(3)) corners.toml cells/$(2).toml
	$(BIN) tables --cell $(2) --corner $(1) --kind $(3) $(call table_options,$(3))
endef

$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),$(foreach kind,$(call table_kinds,$(cell)),\
  $(eval $(call table_rule,$(corner),$(cell),$(kind))))))

tables: $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(call table_files,$(corner),$(cell))))

# Liberty of a corner from the table files of LIB_CELLS. A cell that misses an accuracy gate is
# left out by naming the others in LIB_CELLS.
LIB_CELLS ?= $(CELLS)
liberty_tables = $(foreach cell,$(LIB_CELLS),$(foreach kind,$(call table_kinds,$(cell)),build/tables/$(1)/$(cell).$(kind).toml))

define liberty_rule
lib/circuitsettle_$(1).lib: $(BIN) corners.toml $(foreach cell,$(LIB_CELLS),cells/$(cell).toml) $(call liberty_tables,$(1))
	$(BIN) liberty --corner $(1) --cells "$(LIB_CELLS)"
endef

$(foreach corner,$(ALL_CORNERS),$(eval $(call liberty_rule,$(corner))))

# Study tables from the committed models and build/study, and the error histograms into
# build/plots/ (numpy and matplotlib). doc/study_errors.png is a committed copy of the histograms.
study: $(BIN)
	.ci/install-packages plots
	{ echo ".. Written by make study (build/circuitsettle study) from models/CORNER/CELL.toml and the"; \
	  echo "   small-signal estimates under build/study."; echo; $(BIN) study; } > doc/study_results.rst.new
	mv doc/study_results.rst.new doc/study_results.rst
	/usr/bin/python3 scripts/plot_study.py --csv build/study/study.csv --out build/plots/study_errors.png

# Fitted against kit currents of one corner, into build/plots/ (numpy and matplotlib)
plots:
	.ci/install-packages plots
	/usr/bin/python3 scripts/plot_devices.py --corner $(or $(CORNER),tt)

test:
	@$(CONFIGURE)
	cmake --build $(CMAKE_DIR) -j$(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -j$(JOBS)

# The CI sample, characterised from an empty cache, in one make run so that the cores stay busy.
# Its Liberty leaves setup and hold out: their refined grids cost the two cells about 1.4 hours of
# CPU at tt, so CI holds the committed library's constraints to direct searches at a few points
# instead (the constraint benches of signoff/sample.toml).
sample_models = $(foreach cell,$(SAMPLE_CELLS),models/tt/$(cell).toml)
sample_tables = $(filter-out %.constraint.toml,$(foreach cell,$(SAMPLE_CELLS),$(call table_files,tt,$(cell))))
sample_balance = $(foreach cell,$(KIT_CELLS),$(call balance_files,tt,$(cell)))

ifdef CONSTRAINTS_AFTER_MODELS
$(foreach corner,$(ALL_CORNERS),$(foreach cell,$(ALL_CELLS),\
  $(eval build/tables/$(corner)/$(cell).constraint.toml: | models/$(corner)/$(cell).toml)))
endif

sample:
	rm -rf build/cache build/sweeps build/runs build/devices build/sample build/tables/tt \
	  $(addprefix build/balance/,$(SAMPLE_CORNERS))
	$(MAKE) -j$(JOBS) $(sample_models) $(sample_tables) $(sample_balance)
	$(BIN) devices --corner tt --jobs $(JOBS) --out build/sample/devices/tt/devices.toml
	for cell in $(SAMPLE_CELLS); do $(BIN) smallsig --cell $$cell --corner tt || exit 1; done
	$(BIN) liberty --corner tt --cells "$(SAMPLE_CELLS)" --leave-out constraint \
	  --out build/sample/lib/circuitsettle_tt.lib

# The Liberty of every corner from the tables under build/tables/CORNER, and at tt the committed
# copy of the sample's two cells, without setup and hold, that signoff's rebuilt check compares
# with CI's
lib/sample/circuitsettle_tt.lib: $(BIN) corners.toml $(foreach cell,$(SAMPLE_CELLS),cells/$(cell).toml) $(sample_tables)
	$(BIN) liberty --corner tt --cells "$(SAMPLE_CELLS)" --leave-out constraint --out $@

liberty: $(foreach corner,$(CORNERS),lib/circuitsettle_$(corner).lib) \
  $(if $(filter tt,$(CORNERS)),lib/sample/circuitsettle_tt.lib)

signoff: $(BIN)
	signoff run signoff/sample.toml -v

pending-check: $(BIN)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(BIN) pending --check signoff/pending

# Debian packages of the build and the checks, installed only when one is missing
packages:
	.ci/install-packages build

# Steps run one after another: signoff must judge what sample has just built
check: packages
	$(MAKE) test
	$(BIN) psp-claims
	$(MAKE) sample
	$(MAKE) mapping LIB=build/sample/lib/circuitsettle_tt.lib CORNER=tt
	$(MAKE) paths LIB=lib/circuitsettle_tt.lib CORNER=tt
	$(MAKE) pending-check
	$(MAKE) signoff

# Recorded sweep outputs for the unit tests, cut down to the lines the reader uses
FIXTURE_CELL := sg13g2_dfrbp_1
fixtures: $(foreach edge,$(EDGES),build/sweeps/tt/$(FIXTURE_CELL).$(edge).toml)
	for edge in $(EDGES); do \
	  { echo "* Recorded by make fixtures from circuitsettle sweep --cell $(FIXTURE_CELL) --corner tt --edge $$edge;"; \
	    echo "* only the name = value lines and the lines that mark a failed point are kept"; \
	    tr '\r' '\n' < build/sweeps/tt/$(FIXTURE_CELL).$$edge.out | \
	    grep -aE '^[A-Za-z_][A-Za-z0-9_]* = |[Ee]rror|too small|aborted'; } \
	  > tests/fixtures/sweep_tt_$(FIXTURE_CELL)_$$edge.out; \
	done

# Result tables for doc/design.rst, from the committed models and the sweeps under build/sweeps
results: $(BIN)
	{ echo ".. Written by make results (build/circuitsettle results) from the committed models and the"; \
	  echo "   sweeps they were fitted to."; echo; $(BIN) results; } > doc/results.rst.new
	mv doc/results.rst.new doc/results.rst
	{ echo ".. Written by make results (build/circuitsettle device-results) from models/CORNER/devices.toml."; \
	  echo; $(BIN) device-results; } > doc/device_results.rst.new
	mv doc/device_results.rst.new doc/device_results.rst

# The synchroniser mapped by Yosys on one Liberty and checked, then timed by OpenSTA and held
# against the same kit cells in ngspice, one folder per design under build/paths/CORNER/:
#   make mapping LIB=build/sample/lib/circuitsettle_tt.lib CORNER=tt
#   make paths LIB=lib/circuitsettle_tt.lib CORNER=tt
# The timed path needs the library's setup and hold, which end it at the second D pin. Every step
# runs afresh, because LIB may name another file from one run to the next.
PATH_DESIGNS := sync2 sync2_fanout4
flip_flops_sync2 := 2
flip_flops_sync2_fanout4 := 5
PATHS_OUT = build/paths/$(CORNER)

define mapping_rule
mapping-$(1): $(BIN) force
	@test -n "$(LIB)" && test -n "$(CORNER)" || { echo "make mapping and make paths need LIB=FILE and CORNER=NAME" >&2; exit 1; }
	@test -f "$(LIB)" || { echo "no Liberty $(LIB)" >&2; exit 1; }
	rm -rf $(PATHS_OUT)/$(1)
	mkdir -p $(PATHS_OUT)/$(1)
	ln -s $(abspath $(LIB)) $(PATHS_OUT)/$(1)/library.lib
	ln -s $(abspath tests/cases/$(1).v) $(PATHS_OUT)/$(1)/design.v
	cd $(PATHS_OUT)/$(1) && TMPDIR=/tmp yosys -q -l map.log -s $(CURDIR)/tcl/map_sync.ys
	$(BIN) mapcheck --netlist $(PATHS_OUT)/$(1)/mapped.v --liberty $(LIB) --log $(PATHS_OUT)/$(1)/map.log \
	  --flip-flops $(flip_flops_$(1)) > $(PATHS_OUT)/$(1)/mapcheck.txt || { cat $(PATHS_OUT)/$(1)/mapcheck.txt; exit 1; }
	cat $(PATHS_OUT)/$(1)/mapcheck.txt
endef

define paths_rule
paths-$(1): mapping-$(1)
	PATHS_LIBERTY=$(abspath $(LIB)) PATHS_NETLIST=$(PATHS_OUT)/$(1)/mapped.v PATHS_TOP=$(1) \
	  PATHS_REPORT=$(PATHS_OUT)/$(1)/sta.rpt sta -no_init -no_splash -exit tcl/time_sync.tcl \
	  > $(PATHS_OUT)/$(1)/sta.log 2>&1 || { cat $(PATHS_OUT)/$(1)/sta.log; exit 1; }
	$(BIN) pathcheck --netlist $(PATHS_OUT)/$(1)/mapped.v --liberty $(LIB) --report $(PATHS_OUT)/$(1)/sta.rpt \
	  --log $(PATHS_OUT)/$(1)/sta.log --corner $(CORNER) > $(PATHS_OUT)/$(1)/pathcheck.txt || \
	  { cat $(PATHS_OUT)/$(1)/pathcheck.txt; exit 1; }
	cat $(PATHS_OUT)/$(1)/pathcheck.txt
endef

$(foreach design,$(PATH_DESIGNS),$(eval $(call mapping_rule,$(design))))
$(foreach design,$(PATH_DESIGNS),$(eval $(call paths_rule,$(design))))

mapping: $(addprefix mapping-,$(PATH_DESIGNS))
paths: $(addprefix paths-,$(PATH_DESIGNS))

clean:
	rm -rf build

force:
