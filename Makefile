# Ucoupe pad library

PYTHON ?= python3
CELLS := ucp_fill10 ucp_in_gg ucp_in_cc ucp_clamp_iovdd ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd ucp_fill1 ucp_fill2 ucp_fill5 ucp_corner \
	ucp_bidir_cc
ARRAY := ucp_fill10 ucp_in_gg ucp_fill1 ucp_in_cc ucp_fill2 ucp_clamp_iovdd ucp_fill5 ucp_ground_iovss ucp_ground_vss ucp_clamp_vdd ucp_bidir_cc
CORNER_ARRAY := ucp_fill1 ucp_fill2 ucp_fill5 ucp_fill10
LIB_TYP := ucp_io_typ_1p20V_3p30V_25C.lib
LIB_SLOW := ucp_io_slow_1p08V_3p00V_125C.lib
# Characterisation workers, each running one ngspice thread
JOBS ?= 8
export PDK := ihp-sg13g2
KIT_IO = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
# Keep a failure inside a pipe, where CI marks each line with its part
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all cells extracted liberty models views test unit original receive bidir-arcs edgeband kit-groups signoff pending \
	datasheets pages reports clean segment segment-signoff kit-drc test-parts test-views test-unit test-library test-segment \
	test-segment-signoff test-kit-drc

all: views

# Build every cell into build/ from source, then the abutment row of them and the corner array
cells:
	$(PYTHON) -m ucp.draw.build $(CELLS)
	$(PYTHON) -m ucp.draw.array $(ARRAY)
	$(PYTHON) -m ucp.draw.array --corner ucp_corner $(CORNER_ARRAY)

# The netlists that signoff extracts, which the benches and characterisation simulate
extracted:
	signoff extract signoff/ucp_io.toml $(CELLS)

# Liberty files of both corners from the extracted netlists (minutes)
liberty:
	$(PYTHON) -m ucp.views.characterise --jobs $(JOBS) --out build/lib

# Verilog models whose specify delays are entries of those Liberty files
models: liberty
	$(PYTHON) -m ucp.views.verilog --typ build/lib/$(LIB_TYP) --slow build/lib/$(LIB_SLOW) --out build/verilog $(CELLS)

# Copy the generated views that are committed
views: cells models
	for cell in $(CELLS); do \
	  cp build/magic/$$cell.tcl magic/ && cp build/lef/$$cell.lef lef/ && cp build/verilog/$$cell.v verilog/ || exit 1; \
	done
	for array in ucp_array_row ucp_array_corner; do \
	  cp build/cells/$$array.cdl cells/ && cp build/verilog/$$array.v verilog/ || exit 1; \
	done
	mkdir -p lib && cp build/lib/$(LIB_TYP) build/lib/$(LIB_SLOW) lib/

# The unit tests, one worker a core, each test in a run folder of its own
unit:
	$(PYTHON) -m pytest -v -n auto --durations=15 tests

original:
	$(PYTHON) -m ucp.checks.original $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# The bidirectional cell's receive path with its driver off, at typ and slow: p2c follows pad
receive:
	$(PYTHON) -m ucp.checks.receive build/extracted/ucp_bidir_cc.spice

# The bidirectional cell's arcs and pad capacitance that signoff does not simulate, against a second simulation
bidir-arcs: liberty
	$(PYTHON) -m ucp.checks.bidir_arcs build/extracted/ucp_bidir_cc.spice --typ build/lib/$(LIB_TYP) \
	  --slow build/lib/$(LIB_SLOW)

# Every cell draws the same band along its left and right edges
edgeband:
	$(PYTHON) -m ucp.checks.edgeband $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# Groups of the kit's I/O cells that draw the same edge bands, for the segment's junction check
kit-groups:
	$(PYTHON) -m ucp.checks.edgeband --groups --lef $(KIT_IO)/lef/sg13g2_io.lef --out segment/kit_groups.txt $(KIT_IO)/gds/sg13g2_io.gds

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is pending
# Record the commit that the run starts from beside its report, for the datasheets
signoff:
	commit=$$(git rev-parse HEAD); changed=$$(git status --porcelain --untracked-files=no | wc -l); \
	status=0; signoff run signoff/ucp_io.toml || status=$$?; \
	printf 'command = signoff run signoff/ucp_io.toml\ncommit = %s\nchanged files = %s\n' "$$commit" "$$changed" \
	  > build/signoff/ucp_io/run.txt; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

# The pad-frame segment through OpenROAD-flow-scripts into build/segment, afresh, one stage at a time,
# then the check that its ring abuts every kind of kit cell to Ucoupe cells, in the database and in the GDS
SEGMENT_STAGES := synth floorplan place cts route finish
SEGMENT_RESULTS := build/segment/results/ihp-sg13g2/ucp_segment/base
SEGMENT_LEFS = $(KIT_IO)/lef/sg13g2_io.lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/bondpad_70x70.lef \
	$(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef $(addprefix lef/,$(addsuffix .lef,$(CELLS)))
# Run the flow's make without this make's jobs and variables, because the flow's stage targets fail in parallel
SEGMENT_FLOW = MAKEFLAGS= $(MAKE) -s -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/segment/config.mk \
	WORK_HOME=$(CURDIR)/build/segment NUM_CORES=$(JOBS)
segment:
	rm -rf build/segment && mkdir -p build/segment
	@for stage in $(SEGMENT_STAGES); do \
	  echo "segment: $$stage"; start=$$(date +%s); \
	  $(SEGMENT_FLOW) $$stage > build/segment/$$stage.log 2>&1 || { \
	    tail -40 build/segment/$$stage.log; echo "segment: $$stage failed, see build/segment/$$stage.log"; exit 1; }; \
	  grep -h '^Pad budget' build/segment/$$stage.log || true; \
	  echo "segment: $$stage done in $$(( $$(date +%s) - start )) s"; \
	done
	for layout in 6_final.def 6_final.gds; do \
	  $(PYTHON) -m ucp.checks.junctions $(SEGMENT_RESULTS)/$$layout --groups segment/kit_groups.txt --lef $(SEGMENT_LEFS) || exit 1; \
	done

# The segment's whole sign-off; OPEN means every failure is pending
segment-signoff:
	status=0; signoff run signoff/segment.toml || status=$$?; \
	$(MAKE) -s pending; exit $$status

# The kit's main and extra DRC decks on each kit cell of the routed segment that abuts a Ucoupe cell, and on rows
# below the die that set each Ucoupe filler and the corner between kit cells of every edge-band group, with their
# neighbours, density off; a marker passes only where that kit master alone makes it too
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
SPACERS := ucp_fill1 ucp_fill2 ucp_fill5 ucp_fill10 ucp_corner
kit-drc:
	$(PYTHON) -m ucp.checks.kitrows --base $(SEGMENT_RESULTS)/6_final.gds --out build/kitdrc/rows.gds \
	  --kit-gds $(KIT_IO)/gds/sg13g2_io.gds --kit-lef $(KIT_IO)/lef/sg13g2_io.lef \
	  --lef $(PLATFORM)/lef/bondpad_70x70.lef $(addprefix lef/,$(addsuffix .lef,$(SPACERS))) \
	  --gds $(PLATFORM)/gds/bondpad_70x70.gds $(addprefix build/gds/,$(addsuffix .gds,$(SPACERS)))
	$(PYTHON) -m ucp.checks.kitdrc build/kitdrc/rows.gds --kit-lef $(KIT_IO)/lef/sg13g2_io.lef \
	  --lef $(PLATFORM)/lef/bondpad_70x70.lef $(addprefix lef/,$(addsuffix .lef,$(CELLS))) \
	  --jobs $(JOBS)

# Datasheets of the central cells from the last whole run (make signoff); the pad benches run again here
datasheets:
	$(PYTHON) -m ucp.docs.datasheet

# The committed datasheets against a fresh whole run: stale past 1 % or longer than one page
pages: signoff
	$(PYTHON) -m ucp.docs.datasheet --check

# What CI runs: the views, then the unit tests, the library's run and the segment's side by side, each line marked
# with its part
test: original edgeband receive
	$(MAKE) --no-print-directory -j5 test-parts

# The Liberty files and models are characterised beside the unit tests and the segment's flow, which read the
# committed views, and the library's run waits for them; the bidirectional cell's arcs are checked as soon as the
# Liberty files are written
test-parts: test-unit test-library test-segment-signoff test-kit-drc
test-library: test-views
test-segment-signoff test-kit-drc: test-segment

# Let the unit tests take the cores that the other parts leave, since the segment's flow and its kit DRC take longest
test-views test-unit test-library test-segment test-segment-signoff test-kit-drc:
	nice -n $(NICENESS) $(MAKE) --no-print-directory BUILT=1 $(PART) 2>&1 | sed -u 's/^/$(PART) | /'

NICENESS = 0
test-views: PART = models bidir-arcs
test-unit: PART = unit
test-unit: NICENESS = 10
test-library: PART = pages
test-segment: PART = segment
test-segment-signoff: PART = segment-signoff
test-kit-drc: PART = kit-drc

# What each step needs built first, unless the caller has built it
ifeq ($(BUILT),)
extracted: cells
liberty: extracted
unit receive: extracted
original edgeband segment: cells
signoff: cells models
segment-signoff kit-drc: segment
endif

# Regenerate the committed reports from fresh runs (minutes); the sizing report reads the couple bench's netlist,
# and the vdd clamp's study the extracted netlist of ucp_clamp_vdd
reports: extracted
	signoff sim signoff/ucp_io.toml couple
	$(PYTHON) -m ucp.study.sizing --out doc/sizing.rst
	$(PYTHON) -m ucp.study.vddsizing --out doc/clamp_vdd_sizing.rst
	$(PYTHON) -m ucp.study.bidir --out doc/bidir_sizing.rst
	$(PYTHON) -m ucp.docs.report monitor
	$(PYTHON) -m ucp.docs.report compare
	$(PYTHON) -m ucp.docs.report kit
	$(PYTHON) -m ucp.docs.report kit
	$(PYTHON) -m ucp.docs.report timing

clean:
	rm -rf build
