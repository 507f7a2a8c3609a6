# ---------------------------------------------------------------------------
# Makefile : build and check the PIPSAH primitives and block
# ---------------------------------------------------------------------------
HOST_PYTHON ?= python3
VENV        := build/venv
PYTHON      ?= $(VENV)/bin/python
SIGNOFF     ?= signoff

MAPS        := $(sort $(wildcard maps/*.map))
MIM         := $(notdir $(basename $(wildcard maps/mim_*.map)))
THA         := tha_hold tha_out tha_boost
ONE_GROUP   := tha_boost
MOS         := nsw nsw_iso psw tgate nmirror pmirror npair ptap_ring nwell_ring
RES         := rstring
PAIRS       := npair
CELLS       := $(MIM) $(MOS) $(RES) $(THA)
SCHEMATICS  := tha_bootstrap tha_gates tha_clock tha_rail
TEMPLATES   := schematic/pipsah_tha.spice.j2 schematic/logic.spice.j2 \
               $(SCHEMATICS:%=schematic/%.spice.j2)
GDS         := $(CELLS:%=build/gds/%.gds)
SPICE       := $(CELLS:%=build/netlist/%.spice)
COMMON      := pipsah/__init__.py pipsah/draw.py pipsah/maps.py pipsah/netlist.py pipsah/tech.py \
               pipsah/tiler.py pipsah/prims/__init__.py
MIM_SOURCES := $(COMMON) pipsah/prims/mim.py
MOS_SOURCES := $(COMMON) pipsah/prims/mos.py pipsah/prims/ring.py
RES_SOURCES := $(COMMON) pipsah/prims/res.py pipsah/prims/ring.py
RENDER      := $(MOS_SOURCES) pipsah/schematic.py
BLOCK_DRAW  := $(MOS_SOURCES) pipsah/prims/res.py pipsah/block/__init__.py \
               pipsah/block/reader.py pipsah/block/generator.py
SIZING      := $(sort $(MIM_SOURCES) $(RENDER) $(BLOCK_DRAW)) pipsah/block/bootstrap.py pipsah/block/gates.py \
               pipsah/block/clock.py pipsah/block/rail.py pipsah/checks/__init__.py \
               pipsah/checks/block.py pipsah/sizing.py pipsah/sizing_report.py pipsah/spice.py
EXTRACTED   := $(MIM:%=build/signoff/pipsah/netlists/%.spice) \
               $(PAIRS:%=build/signoff/pipsah/netlists/%.spice)
SIZES       := build/sizes.json
LOADS       := build/netlist/pipsah_tha_loads.spice
PHASE_LOADS := build/netlist/pipsah_tha_phases.spice
BLOCK       := build/netlist/pipsah_tha.spice
BLOCK_PARTS := $(SCHEMATICS:%=build/netlist/%.spice) build/netlist/tha_hold.spice \
               build/netlist/tha_out.spice
NOISE       := build/noise.json
LAYOUTS     := build/gds/tha_bootstrap.gds build/gds/tha_gates.gds build/gds/tha_clock.gds \
               build/gds/tha_rail.gds
DESIGN      := build/design
DESIGN_BLOCK := $(DESIGN)/pipsah_tha.spice
DESIGN_RUNS := fft_ss_hot fft_ff_cold vgs_tt vgs_ss_hot vgs_ff_cold stress_ss_hot stress_ff_cold \
               startup_ff_cold
DESIGN_CELLS := tha_bootstrap tha_clock tha_gates tha_rail
DESIGN_VARIANTS ?= schematic extracted
DESIGN_JOBS ?= 2
BENCHES     := $(patsubst benches/%.sp.j2,build/benches/%.sp,$(wildcard benches/*.sp.j2)) \
               build/benches/fft64.sp

.PHONY: all cells fault-block fault-fft venv centroid rings block matching test signoff check \
	design-run lock clean

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
all: $(GDS) $(SPICE) $(SIZES) $(BLOCK) $(NOISE) $(BENCHES) $(LAYOUTS)

# the cells alone, for the faults of the primitives
cells: $(GDS) $(SPICE)

# pinned packages from pyproject.toml
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

build/gds/mim_%.gds build/netlist/mim_%.spice &: maps/mim_%.map $(MIM_SOURCES) $(VENV)/installed
	$(PYTHON) -m pipsah.prims.mim $< --gds build/gds/mim_$*.gds --spice build/netlist/mim_$*.spice

# track-and-hold arrays, Cb as a one-group array
build/gds/tha_%.gds build/netlist/tha_%.spice &: maps/tha_%.map $(MIM_SOURCES) $(VENV)/installed
	$(PYTHON) -m pipsah.prims.mim $< --groups $(if $(filter tha_$*,$(ONE_GROUP)),A,AB) \
		--gds build/gds/tha_$*.gds --spice build/netlist/tha_$*.spice

# a MOS cell reads one or two maps, named in pipsah/prims/mos.py
$(MOS:%=build/gds/%.gds): build/gds/%.gds: $(MAPS) $(MOS_SOURCES) $(VENV)/installed
	$(PYTHON) -m pipsah.prims.mos $* --gds $@ --spice build/netlist/$*.spice

$(MOS:%=build/netlist/%.spice): build/netlist/%.spice: build/gds/%.gds
	test -f $@

$(RES:%=build/gds/%.gds): build/gds/%.gds: $(MAPS) $(RES_SOURCES) $(VENV)/installed
	$(PYTHON) -m pipsah.prims.res $* --gds $@ --spice build/netlist/$*.spice

$(RES:%=build/netlist/%.spice): build/netlist/%.spice: build/gds/%.gds
	test -f $@

# hand sizing: the sizes file, the design-run loads and the generated report
$(SIZES) $(LOADS) $(PHASE_LOADS) doc/sizing.rst &: $(SIZING) maps/tha_hold.map maps/tha_out.map \
		maps/tha_boost.map $(TEMPLATES) signoff/pipsah.limits.toml $(VENV)/installed
	$(PYTHON) -m pipsah.sizing --sizes $(SIZES) --loads $(LOADS) --phase-loads $(PHASE_LOADS) \
		--report doc/sizing.rst --runs build/sizing

# schematic cells, each netlist with every subcircuit it uses; the block
# with its cells and arrays; the fft bench
RENDER_CELL  = $(PYTHON) -m pipsah.schematic schematic/$(1).spice.j2 \
		--sizes $(SIZES)$(if $(2), --arrays $(2)) --out build/netlist/$(1).spice
RENDER_BLOCK = $(PYTHON) -m pipsah.schematic schematic/pipsah_tha.spice.j2 --sizes $(SIZES) \
		--arrays $(BLOCK_PARTS) --out $(BLOCK)
RENDER_FFT   = $(PYTHON) -m pipsah.schematic benches/fft.sp.j2 --sizes $(SIZES) $(NOISE) \
		--out build/benches/fft.sp
RENDER_FFT64 = $(PYTHON) -m pipsah.schematic benches/fft.sp.j2 --sizes $(SIZES) $(NOISE) \
		--bench record=64 cycles=7 --out build/benches/fft64.sp

define RENDER_CELLS
$(call RENDER_CELL,tha_bootstrap,build/netlist/tha_boost.spice)
$(call RENDER_CELL,tha_gates)
$(call RENDER_CELL,tha_clock)
$(call RENDER_CELL,tha_rail)
endef

build/netlist/tha_bootstrap.spice: schematic/tha_bootstrap.spice.j2 schematic/logic.spice.j2 \
		$(SIZES) build/netlist/tha_boost.spice $(RENDER)
	$(call RENDER_CELL,tha_bootstrap,build/netlist/tha_boost.spice)

build/netlist/tha_clock.spice: schematic/tha_clock.spice.j2 schematic/logic.spice.j2 $(SIZES) $(RENDER)
	$(call RENDER_CELL,tha_clock)

build/netlist/tha_gates.spice build/netlist/tha_rail.spice: build/netlist/%.spice: \
		schematic/%.spice.j2 $(SIZES) $(RENDER)
	$(call RENDER_CELL,$*)

# the block cells drawn from their rendered netlists, the bootstrap cell
# with its Cb array
build/gds/tha_bootstrap.gds: build/gds/tha_boost.gds
$(LAYOUTS): build/gds/tha_%.gds: build/netlist/tha_%.spice $(BLOCK_DRAW) pipsah/block/%.py
	$(PYTHON) -m pipsah.block.$* --netlist $< --gds $@

$(BLOCK): schematic/pipsah_tha.spice.j2 $(SIZES) $(BLOCK_PARTS) $(RENDER)
	$(RENDER_BLOCK)

# trnoise amplitudes of the fft bench from .noise of the block
$(NOISE): $(BLOCK) pipsah/analysis/noise.py pipsah/sizing.py pipsah/spice.py
	$(PYTHON) -m pipsah.analysis.noise --netlist $(BLOCK) --sizes $(SIZES) --out $@ --runs build/noise

build/benches/fft.sp: benches/fft.sp.j2 $(SIZES) $(NOISE) $(RENDER)
	$(RENDER_FFT)

# the same deck with a 64-sample record, for the rows at further crossings
build/benches/fft64.sp: benches/fft.sp.j2 $(SIZES) $(NOISE) $(RENDER)
	$(RENDER_FFT64)

build/benches/%.sp: benches/%.sp.j2 $(SIZES) $(RENDER)
	$(PYTHON) -m pipsah.schematic $< --sizes $(SIZES) --out $@

# a wiring fault's copy: its cells and block from the built sizes, with no
# sizing run, since the sizes file depends on the patched template
fault-block: $(THA:%=build/netlist/%.spice) $(VENV)/installed
	$(RENDER_CELLS)
	$(RENDER_BLOCK)

# a sizing fault's copy: sizes from its patched design values and maps with
# no kit run, since the design runs only predict, then its cells, block and
# fft bench; the noise amplitudes stay those of the built design, since Cs,
# Co and the load are unchanged and a narrower switch's smaller junction on
# the bottom plate moves the hold noise by well under 1%
fault-fft: $(THA:%=build/netlist/%.spice) $(VENV)/installed
	$(PYTHON) -m pipsah.sizing --design-values --sizes $(SIZES)
	$(RENDER_CELLS)
	$(RENDER_BLOCK)
	$(RENDER_FFT)
	$(RENDER_FFT64)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
centroid: $(VENV)/installed
	$(PYTHON) -m pipsah.checks.centroid $(MAPS)

# reads the GDS and netlists as built and never rebuilds them, so that a
# damaged copy is what gets checked; an array without a dummy ring passes
# only as a one-group array whose map has none
rings: $(VENV)/installed
	$(PYTHON) -m pipsah.checks.rings --netlists build/netlist --maps maps $(GDS) $(LAYOUTS)

# well ties of the block schematic and the nets its benches probe
block: $(BLOCK)
	$(PYTHON) -m pipsah.checks.block --netlist $(BLOCK) --benches $(wildcard benches/*.sp.j2)

# reads the MiM and pair netlists of the last sign-off run
matching: $(VENV)/installed
	$(PYTHON) -m pipsah.checks.matching $(EXTRACTED)

# the signoff_netlist tests need a finished sign-off run
test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/pipsah.toml

# the tests run while the sign-off run is under way; the matching check
# and the tests of its netlists wait for it
check: all centroid rings block
	@mkdir -p build; status=0; start=$$(date +%s); \
	$(SIGNOFF) run signoff/pipsah.toml > build/signoff.out 2>&1 & pid=$$!; \
	$(PYTHON) -m pytest -q -m "not signoff_netlist and not design_run" tests || status=1; \
	echo "check: pytest ended $$(( $$(date +%s) - start )) s after the sign-off run started"; \
	wait $$pid || status=1; \
	echo "check: the sign-off run took $$(( $$(date +%s) - start )) s"; \
	cat build/signoff.out; \
	$(MAKE) --no-print-directory matching || status=1; \
	$(PYTHON) -m pytest -q -m signoff_netlist tests || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Design runs
# ---------------------------------------------------------------------------
# the fft, vgs, stress and start-up benches on the schematic with the
# estimated loads, and on the block with the extracted cells, whose halves
# take ph1 and ph1b through the estimated branches of the top-level wires;
# the sixteen runs go DESIGN_JOBS at a time whatever -j the caller gave,
# and DESIGN_VARIANTS=extracted runs that half again beside the other's
# last runs. A missed row is a design result, listed under the table, and
# does not stop the target.
design-run: $(BLOCK) $(LOADS) $(PHASE_LOADS) $(BENCHES) $(LAYOUTS)
	$(SIGNOFF) extract signoff/pipsah.toml $(DESIGN_CELLS)
	rm -rf $(DESIGN_VARIANTS:%=$(DESIGN)/%) $(DESIGN_BLOCK)
	$(PYTHON) -m pipsah.block.design $(DESIGN_CELLS) --block $(BLOCK) --extracted build/extracted \
		--out $(DESIGN_BLOCK) --branch ph1 ph1b --half XBOOTP=p XBOOTN=n
	$(MAKE) --no-print-directory -j$(DESIGN_JOBS) $(foreach variant,$(DESIGN_VARIANTS),\
		$(DESIGN_RUNS:%=$(DESIGN)/$(variant)/%.out))
	@echo; echo "design-run: $(BLOCK) with $(LOADS), against $(DESIGN_BLOCK) with $(PHASE_LOADS)"
	$(PYTHON) -m pipsah.analysis.design_run --schematic $(DESIGN)/schematic \
		--extracted $(DESIGN)/extracted
	$(PYTHON) -m pipsah.analysis.loads build/extracted/tha_bootstrap.spice --estimates doc/sizing.rst
	$(PYTHON) -m pytest -q -m design_run tests

# one bench at one corner; signoff sim exits 1 on a missed row as on a
# failed run, so its status is kept beside its output and the table tells
# the two apart
DESIGN_SIM = $(SIGNOFF) sim signoff/pipsah.toml $(firstword $(subst _, ,$*)) \
	--corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --schematic -j 1

$(DESIGN)/schematic/%.out:
	@mkdir -p $(@D)
	$(DESIGN_SIM) -D loads=$(LOADS) --out $(@D)/$* > $@; echo $$? > $(@D)/$*.status

$(DESIGN)/extracted/%.out:
	@mkdir -p $(@D)
	$(DESIGN_SIM) -D block=$(DESIGN_BLOCK) -D loads=$(PHASE_LOADS) --out $(@D)/$* > $@; \
		echo $$? > $(@D)/$*.status

# ---------------------------------------------------------------------------
# Locked specification
# ---------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
