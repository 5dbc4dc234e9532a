# twirlq: the main job is the whole channel at typical for 20 bit periods;
# `make check` is what CI runs.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/twirlq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0
VERILATOR ?= verilator
MODEL := build/model/Vtwirlq_model
VERILATOR_FLAGS := --binary -O3 -Wall --build-jobs 2 \
	-MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_SLOW=-O2 -MAKEFLAGS OPT_GLOBAL=-O2

.PHONY: all deps channel build test sim pending check clean layout layout-png crossings plots health FORCE

all: channel

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The sign-off run's channel bench (50 bit periods) takes about half an hour, so
# the main job runs the 20-period capture bench on the same extracted core.
channel: deps build
	$(SIGNOFF) sim $(CONFIG) capture --corner tt

build: layout $(MODEL) health
	$(PYTHON) -m compileall -q twirlq benches tests layout

test: deps build
	$(PYTHON) -m pytest -q tests

sim: build
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt] [SAMPLES=0]" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI; doc/crossings.rst keeps the results.
crossings: build
	$(SIGNOFF) sim crossings/twirlq_crossings.toml dead_time latch_eta capture \
		--corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --out build/crossings

# The timed model, built once with Verilator. Plain -O2 and no -march flags, so
# the bits it writes do not depend on the host.
$(MODEL): model/twirlq_model.sv
	rm -rf build/model && mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) --Mdir build/model/obj -o ../Vtwirlq_model $< >build/model/verilator.log 2>&1 \
		&& test -x $@ \
		|| { tail -20 build/model/verilator.log >&2; echo "model: Verilator failed on $< (build/model/verilator.log)" >&2; exit 1; }

# Layouts: Magic draws each cell from layout/CELL.tcl in a fresh folder under
# build/magic, then fix_resistors.py adds the resistor implants that Magic leaves
# out. The core reads the leaves' .mag files from their folders.
PYTHON_EXE ?= $(PYTHON)
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := twirlq_frontend twirlq_shifter twirlq_tff twirlq_latch

layout: build/gds/twirlq_core.gds

build/gds/twirlq_core.gds: $(LEAVES:%=build/gds/%.gds)
build/gds/twirlq_latch.gds: layout/twirlq_trim.tcl

build/gds/%.gds: layout/%.tcl layout/fix_resistors.py
	rm -rf build/magic/$* && mkdir -p build/magic/$* build/gds
	cd build/magic/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
		&& test -s $*.gds && ! grep -q "^Error parsing" magic.log \
		|| { tail -20 magic.log >&2; echo "layout: Magic failed on $* or wrote no $*.gds (build/magic/$*/magic.log)" >&2; exit 1; }
	$(PYTHON_EXE) layout/fix_resistors.py build/magic/$*/$*.gds -o $@

# Health tests: the Verilator bench and the Icarus reset test. The stamp changes only
# with the sources' contents, so a patched copy of the project rebuilds whatever the
# files' times say.
VERILATOR ?= verilator
IVERILOG ?= iverilog
HEALTH_RTL := rtl/health_tests.sv rtl/health_cutoffs.svh

health: build/health/health_tb build/health/health_reset.vvp

build/health/sources.sha256: FORCE
	@mkdir -p build/health
	@sha256sum $(HEALTH_RTL) tb/health_tb.sv tb/health_reset_tb.sv >$@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

build/health/health_tb: build/health/sources.sha256
	$(PYTHON) -m twirlq.health_cutoffs --check
	rm -rf build/health/verilator
	$(VERILATOR) --binary -j 2 --timescale 1ns/1ps --Mdir build/health/verilator -Irtl \
		--top-module health_tb -o health_tb tb/health_tb.sv rtl/health_tests.sv >build/health/verilator.log 2>&1 \
		|| { tail -20 build/health/verilator.log >&2; echo "health: Verilator failed (build/health/verilator.log)" >&2; exit 1; }
	cp build/health/verilator/health_tb $@

build/health/health_reset.vvp: build/health/sources.sha256
	$(IVERILOG) -g2012 -Irtl -s health_reset_tb -o $@ tb/health_reset_tb.sv rtl/health_tests.sv

layout-png: build/gds/twirlq_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< -o doc/twirlq_core_layout.png

# Datasheet plots from a sign-off run's folder; PLOTS_OPTIONS=--skip-missing makes
# the plots whose runs exist and names the others.
SIGNOFF_OUT ?= build/signoff
PLOTS_OPTIONS ?=

plots: deps
	$(PYTHON) doc/plots.py $(SIGNOFF_OUT) $(PLOTS_OPTIONS)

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
