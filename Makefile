# gusset: build the slices of the default template, then test and sign off
PYTHON ?= .venv/bin/python
GUSSET ?= .venv/bin/gusset
TEMPLATE ?= templates/sg13g2.toml
SLICES := gus_tap_row gus_tap_column gus_tap_corner gus_bit1r1w

.PHONY: all slices place views check test signoff pending clean

all: slices

# a slice without a layout is reported by the sign-off run against its pending rows
slices:
	@for cell in $(SLICES); do \
	  $(GUSSET) build $$cell --template $(TEMPLATE) || echo "$$cell: not built"; \
	done

# the bit cell's rows at the template's size, with its floorplan; unsat or unknown fails
place:
	$(GUSSET) place gus_bit1r1w --template $(TEMPLATE)

# committed copies of the built LEF views
views: slices
	@for lef in build/lef/*.lef; do cp $$lef lef/; done

test:
	$(PYTHON) -m pytest -q -rP tests

signoff: slices
	signoff run signoff/slices.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: pending test place signoff

clean:
	rm -rf build
