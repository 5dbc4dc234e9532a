# twirlq: the main job is the whole channel at typical; `make check` is what CI runs.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/twirlq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all deps channel build test sim pending check clean layout

all: channel

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

channel: deps build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# Python helpers are the only sources that compile so far
build:
	$(PYTHON) -m compileall -q twirlq benches tests

test: deps build
	$(PYTHON) -m pytest -q tests

sim: build
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt] [SAMPLES=0]" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# Leaf layouts: Magic draws each from layout/CELL.tcl in a fresh folder, then the
# resistor implants that Magic leaves out are added to its GDS.
PYTHON_EXE ?= $(PYTHON)
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := twirlq_frontend twirlq_shifter

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/fix_resistors.py
	rm -rf build/magic/$* && mkdir -p build/magic/$* build/gds
	cd build/magic/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	@test -s build/magic/$*/$*.gds || { tail -20 build/magic/$*/magic.log >&2; echo "layout: Magic wrote no $*.gds" >&2; exit 1; }
	$(PYTHON_EXE) layout/fix_resistors.py build/magic/$*/$*.gds -o $@

pending:
	@echo "Open items, from signoff/pending:"
	@cat signoff/pending

check: test
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
