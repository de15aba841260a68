# gusset: build the slices of the default template, then test and sign off
PYTHON ?= .venv/bin/python
GUSSET ?= .venv/bin/gusset
TEMPLATE ?= templates/sg13g2.toml
SLICES := gus_tap_row gus_tap_column gus_tap_corner gus_bit1r1w

.PHONY: all slices views check test signoff pending clean

all: slices

# a slice the solver refutes leaves build/solve/CELL.json saying so and no GDS;
# the sign-off run then reports that cell against its pending rows
slices:
	@mkdir -p build/solve
	@for cell in $(SLICES); do \
	  $(GUSSET) build $$cell --template $(TEMPLATE) || echo "$$cell: not built, see build/solve/$$cell.json"; \
	done

# committed copies of the built LEF views
views: slices
	@for lef in build/lef/*.lef; do cp $$lef lef/; done

test:
	$(PYTHON) -m pytest -q tests

signoff: slices
	signoff run signoff/slices.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: pending test signoff

clean:
	rm -rf build
