# ============================================================================
# Makefile : layouts, views and tests of eupsamplecells
# ============================================================================

PDK_ROOT ?= /opt/pdk
KIT      ?= sky130
MAGIC    ?= magic
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc 2>/dev/null || echo 2)

export PDK_ROOT

CELLS    := $(basename $(notdir $(wildcard layout/cells/*.tcl)))
GDS      := $(CELLS:%=build/gds/%.gds)
LIB      := $(wildcard layout/lib/*.tcl) layout/build.tcl
RUNS     := primitives bootswitch sampler

# Cells whose guard rings make checks reads back
RING_CELLS := ring_test bootswitch vcmboost sampler

# Plate nets of each side of the sampler's hold capacitor array
SAMPLER_NETS := P TOPP OUTP N TOPN OUTN D VSS VSS

# Every sign-off run needs its configuration
UNKNOWN_RUNS := $(strip $(foreach run,$(RUNS),$(if $(wildcard signoff/$(run).toml),,$(run))))
ifneq ($(UNKNOWN_RUNS),)
$(error unknown sign-off run $(UNKNOWN_RUNS) in RUNS, no $(UNKNOWN_RUNS:%=signoff/%.toml))
endif

.PHONY: all gds hand test checks check-ring check-centroid signoff clean
.DELETE_ON_ERROR:

all: gds

gds: $(GDS)

# One Magic process per cell
build/gds/%.gds: layout/cells/%.tcl $(LIB)
	@mkdir -p build/gds build/log
	CELL=$* KIT=$(KIT) OUT=$(@D) $(MAGIC) -dnull -noconsole -rcfile /dev/null \
	    layout/build.tcl > build/log/$*.build.log 2>&1 || \
	    { cat build/log/$*.build.log; exit 1; }
	@grep '^build:' build/log/$*.build.log

# The sampler places the bootstrapped switch and the gate drive of the
# switches to VCM, each built from its own generator
build/gds/sampler.gds: layout/cells/bootswitch.tcl layout/cells/vcmboost.tcl

# Hand analysis, rewritten whole from its script
hand:
	@mkdir -p doc build/hand
	$(TCLSH) hand/analysis.tcl > build/hand/hand-analysis.md
	mv build/hand/hand-analysis.md doc/hand-analysis.md

# Own tests, then every sign-off run, then the open items
test: gds
	$(TCLSH) tests/run.tcl
	$(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory signoff
	@echo "== pending list"
	@cat signoff/pending

# Own layout checks on the clean cells
checks: $(RING_CELLS:%=check-ring-%) check-centroid

# Each run's specification table is printed whether the run passes or not
signoff: gds
	@for run in $(RUNS); do \
	    $(SIGNOFF) run signoff/$$run.toml -j $(JOBS); status=$$?; \
	    echo "== specification table of $$run"; \
	    cat build/signoff/$$run/spec/table.md || status=1; \
	    [ $$status -eq 0 ] || exit 1; \
	done

# Guard ring closure, read back from the built layout
RING_CELL ?= ring_test

# One closure check for each cell of RING_CELLS. Pattern targets stay off
# .PHONY, because make skips the pattern search for phony targets.
check-ring-%: build/gds/%.gds
	@$(MAKE) --no-print-directory check-ring RING_CELL=$*

check-ring: build/gds/$(RING_CELL).gds
	@mkdir -p build/log
	RING_CELL=$(RING_CELL) KIT=$(KIT) $(MAGIC) -dnull -noconsole -rcfile /dev/null \
	    checks/ring_closure.tcl > build/log/$(RING_CELL).ring_closure.log 2>&1; \
	    status=$$?; grep '^ring_closure:' build/log/$(RING_CELL).ring_closure.log; exit $$status

# Array placement check of the MiM test array and the sampler's array
check-centroid: build/gds/mim_test.gds build/gds/sampler.gds
	$(TCLSH) checks/centroid.tcl build/gds/mim_test.gds build/gds/mim_test.map
	$(TCLSH) checks/centroid.tcl -nets "$(SAMPLER_NETS)" build/gds/sampler.gds build/gds/sampler.map

clean:
	rm -rf build
