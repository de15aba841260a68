# gusset: build the slices of the default template, then test and sign off
PYTHON ?= .venv/bin/python
GUSSET ?= .venv/bin/gusset
TEMPLATE ?= templates/sg13g2.toml
SLICES := gus_tap_row gus_tap_column gus_tap_corner gus_bit1r1w
VENV := .venv/.installed
JOBS ?= 2
PIP := .venv/bin/pip --quiet --disable-pip-version-check

.PHONY: all slices place hardening char views verilog check test signoff pending clean

all: slices

# virtual environment
$(VENV): requirements.txt pyproject.toml
	python3 -m venv .venv
	$(PIP) install -r requirements.txt
	$(PIP) install --no-deps -e .
	touch $@

# Every slice is tried before the target fails, so one broken slice does not hide the state of the others.
slices: $(VENV)
	@start=$$(date +%s); failed=""; \
	for cell in $(SLICES); do \
	  $(GUSSET) build $$cell --template $(TEMPLATE) || failed="$$failed $$cell"; \
	done; \
	echo "slices: $$(( $$(date +%s) - start )) s"; \
	if [ -n "$$failed" ]; then echo "slices not built:$$failed"; exit 1; fi

# Storage nodes of each slice in DICE ring order, and the slices whose guard bars are checked
# again on a tile with mirrored rows. A slice without nodes has no storage to space.
NODES_gus_bit1r1w := X0,X1,X2,X3
TILE_gus_bit1r1w := 3x2
TILE_gus_tap_column := 3x1
TILE_gus_tap_row := 1x2

hardening-%:
	@$(PYTHON) -m gusset.check.hardening build/gds/$*.gds --template $(TEMPLATE) \
	  $(if $(NODES_$*),--nodes $(NODES_$*)) $(if $(TILE_$*),--tile $(TILE_$*))

# the hardening rules measured again on every drawn slice, with nothing from the solvers
hardening: $(VENV)
	@start=$$(date +%s); failed=""; \
	for cell in $(SLICES); do \
	  $(MAKE) --no-print-directory hardening-$$cell || failed="$$failed $$cell"; \
	done; \
	echo "hardening: $$(( $$(date +%s) - start )) s"; \
	if [ -n "$$failed" ]; then echo "hardening rules missed on:$$failed"; exit 1; fi

# the bit cell's placement and channels at the template's size, without drawing the views; unsat or unknown fails
place: $(VENV)
	$(GUSSET) place gus_bit1r1w --template $(TEMPLATE)

# the bit cell's Verilog with specify, from build/lib/{ff,tt,ss}; the characteriser writes those libraries
verilog: $(VENV)
	$(GUSSET) verilog gus_bit1r1w

# The bit cell is characterised on the netlist that the sign-off extracts, and its Verilog is
# written from the Liberty afterwards, so the specify values come from the tables.
char: $(VENV)
	@start=$$(date +%s); \
	signoff extract signoff/slices.toml gus_bit1r1w && \
	$(GUSSET) char gus_bit1r1w --jobs $(JOBS) && \
	$(GUSSET) verilog gus_bit1r1w; status=$$?; \
	echo "char: $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; exit $$status

# committed copies of the built views, which the sign-off's rebuilt check compares
views: slices char
	@mkdir -p lef liberty verilog
	@for lef in build/lef/*.lef; do cp $$lef lef/; done
	@for lib in build/lib/*/*.lib; do cp $$lib liberty/; done
	@for model in build/verilog/*.v; do cp $$model verilog/; done

test: $(VENV)
	@start=$$(date +%s); $(PYTHON) -m pytest -q -rP tests; status=$$?; \
	echo "test: $$(( $$(date +%s) - start )) s"; exit $$status

# The sign-off takes the slices as built, and reports a slice without a layout against its pending rows.
# The verdict prints only a count of faults, so each fault's line is printed from the report.
signoff: $(VENV)
	@start=$$(date +%s); signoff run signoff/slices.toml; status=$$?; \
	$(PYTHON) -c 'import json; [print("fault", item["name"], item["status"] + ":", item["text"]) for item in json.load(open("build/signoff/slices/report.json"))["checks"]["faults"]["items"]]' || status=1; \
	echo "signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The tests and the sign-off read the GDS that slices writes and the views that char writes, so
# the steps of check never run in parallel.
.NOTPARALLEL: check
check: pending slices hardening char test signoff

clean:
	rm -rf build
