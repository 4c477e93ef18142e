# Ucoupe pad library

PYTHON ?= python3
CELLS := ucp_fill10 ucp_in_gg ucp_in_cc ucp_clamp_iovdd
export PDK := ihp-sg13g2

.PHONY: all cells views test unit original edgeband signoff pending reports clean

all: views

ARRAY := ucp_fill10 ucp_in_gg ucp_in_cc ucp_clamp_iovdd

# Build every cell into build/ from source, then the abutment row of them
cells:
	$(PYTHON) -m ucp.build $(CELLS)
	$(PYTHON) -m ucp.array $(ARRAY)

# Copy the generated views that are committed
views: cells
	for cell in $(CELLS); do \
	  cp build/magic/$$cell.tcl magic/ && cp build/lef/$$cell.lef lef/ || exit 1; \
	done
	cp build/cells/ucp_array_row.cdl cells/
	cp build/verilog/ucp_array_row.v verilog/

unit: cells
	$(PYTHON) -m pytest -v tests

original: cells
	$(PYTHON) -m ucp.original $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# Every cell draws the same band along its left and right edges
edgeband: cells
	$(PYTHON) -m ucp.edgeband $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# Only a last line of SIGNOFF PASS is signed off; OPEN means every failure is pending
signoff: cells
	status=0; signoff run signoff/ucp_io.toml || status=$$?; $(MAKE) -s pending; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

# What CI runs
test: unit original edgeband signoff

# Regenerate the committed reports from fresh runs (minutes)
reports: cells
	$(PYTHON) -m ucp.sweep --out doc/sizing.rst
	$(PYTHON) -m ucp.report monitor
	$(PYTHON) -m ucp.report compare
	$(PYTHON) -m ucp.report kit

clean:
	rm -rf build
