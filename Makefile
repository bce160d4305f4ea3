# DALO: build what the benches need, run the main bench, and the checks that CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build leaves layout layout-plots extracted macro main check test signoff isf-sweep crossings montecarlo window window-path supply-steps datasheet-runs tuning-grid datasheet clean

all: main

include rtl/cosim.mk
include tb/logic.mk

build: cosim layout extracted macro

# every drawn block, one klayout.db script each, with KLayout's Python; the leaves alone are
# what the whole-VCO benches and their faults need
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/dalo_*.py))
LEAVES := $(filter-out build/layout/dalo_macro.gds,$(LAYOUTS))

leaves: $(LEAVES)

layout: $(LAYOUTS) build/layout/dalo_macro.lef

build/layout/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) layout/$*.py $@

# The macro places the drawn leaves and prints the tank path's resistance, which it checks
# against the figure in cells/dalo_feed.spice.
MACRO_LEAVES := $(addprefix build/layout/,dalo_core.gds dalo_bias.gds dalo_buffer.gds dalo_peak.gds dalo_prescaler.gds)

build/layout/dalo_macro.gds: $(MACRO_LEAVES) cells/dalo_feed.spice

# the macro's LEF abstract, written by Magic from the drawn macro
build/layout/dalo_macro.lef: build/layout/dalo_macro.gds layout/dalo_macro_lef.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dalo_macro_lef.tcl > build/layout/dalo_macro_lef.log
	test -s $@

# the macro's plot, the core's, and one of the other drawn blocks side by side
layout-plots: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dalo_macro.gds doc/macro.png 560 1400
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dalo_core.gds doc/layout.png
	$(PYTHON_EXE) layout/plot_blocks.py doc/blocks.png

# Magic's extraction of the core, as signoff writes it, with each group of parallel fingers
# as one instance multiplied by m. Finger by finger, the main bench simulates 10 times slower.
extracted: build/layout/dalo_core.spice build/layout/dalo_bias.spice

# the macro's LEF and its own extraction, fingers merged, for its configuration
macro: build/layout/dalo_macro.lef build/layout/dalo_macro.spice

build/layout/dalo_core.spice: build/layout/dalo_core.gds cells/dalo_core.spice signoff/dalo_core.toml layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dalo_core.toml dalo_core -D extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/dalo_core.spice $@

# the bias filter's, the same way, since Magic takes about 100 s over it
build/layout/dalo_bias.spice: build/layout/dalo_bias.gds cells/dalo_bias.spice signoff/dalo.toml layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dalo.toml dalo_bias -D bias_extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/dalo_bias.spice $@

build/layout/dalo_macro.spice: build/layout/dalo_macro.gds $(wildcard cells/*.spice) signoff/dalo_macro.toml layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dalo_macro.toml dalo_macro -D extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/dalo_macro.spice $@

main: build
	$(SIGNOFF) sim signoff/dalo.toml main --corner tt

test:
	$(PYTHON) -m pytest -q tests

# The whole VCO's configuration keeps its cores busy for most of the run, and its faults at
# the end leave most of them idle, so the drawn blocks' configurations run beside it, one at a
# time on the one core that it leaves free. More runs than cores cost more than they gain: 11
# main benches side by side on 8 cores took 1.7 times the CPU time of one alone, 8 took 1.25
# times. Each configuration writes its own log, printed in order once all have ended.
WHOLE_JOBS ?= $(shell expr $$(nproc) - 1)

signoff: build
	@mkdir -p build/signoff-logs
	@$(SIGNOFF) run signoff/dalo.toml -j $(WHOLE_JOBS) > build/signoff-logs/dalo.log 2>&1 & whole=$$!; \
	status=0; \
	for config in $(filter-out signoff/dalo.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config -j 1 > build/signoff-logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$whole || status=1; \
	for config in $(CONFIGS); do \
	    echo "== $$config"; \
	    cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: build test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ISF ratio against the reference current at tt, outside CI (about 10 CPU-minutes a point)
ISF_CURRENTS ?= 48u,54u,60u,66u,72u

isf-sweep: build
	$(SIGNOFF) sim signoff/dalo.toml isf --corner tt --at iref_bias=$(ISF_CURRENTS) -j 5 --out build/isf-sweep

# each block's shortest bench at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_hot,ff_low_hot,ff_cold,ff_cap_high,ss_cap_low
CROSSING_BENCHES := main startup buffer prescaler coverage count

# The document is written whatever the verdict, and the target then fails as signoff sim did.
crossings: build
	$(SIGNOFF) sim crossings/dalo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings; \
	status=$$?; \
	$(PYTHON) doc/crossings_table.py build/crossings/spec doc/crossings.md && exit $$status

# Start-up yield over 300 fixed-seed mismatch samples at 1.6 V, slow, -20 and 85 C, outside CI
# (about 95 CPU-minutes); CI runs the first 30 seeds of the same draw. The record is written
# whatever the verdict, as for the crossings.
MONTECARLO_SAMPLES ?= 300
MONTECARLO_JOBS ?= 8
MONTECARLO_RUN = signoff sim signoff/dalo.toml startup --corner ss_cold --at temp=-20,85 --samples $(MONTECARLO_SAMPLES)

montecarlo: build
	$(MONTECARLO_RUN) -j $(MONTECARLO_JOBS) --out build/montecarlo > build/montecarlo.log; \
	status=$$?; \
	tail -n 4 build/montecarlo.log; \
	$(PYTHON) doc/montecarlo_table.py build/montecarlo/spec $(MONTECARLO_SAMPLES) doc/montecarlo.md $(MONTECARLO_RUN) && exit $$status

# The tuning window outside CI (about 300 CPU-minutes): the model from 0.6 to 1.6 V of vtune at
# every corner, whose points at 1.1 and 1.4 V are the window rows' ends (1.25 V runs in CI), and
# the isf bench with its own checks at 1.1, 1.25 and 1.4 V (and at iref 10 % either side without
# them, as its rows ask). The record is written whatever the verdict, as for the crossings.
WINDOW_TUNES ?= 0.6,0.9,1.1,1.25,1.4,1.6
WINDOW_CHECKS ?= 1.1,1.25,1.4
WINDOW_JOBS ?= 8

window: build
	mkdir -p build/window
	$(SIGNOFF) sim signoff/dalo.toml model --corner $(DATASHEET_CORNERS) --at vtune=$(WINDOW_TUNES) --samples 0 -j $(WINDOW_JOBS) --out build/window/model > build/window/model.log; \
	model=$$?; \
	$(SIGNOFF) sim signoff/dalo.toml isf --corner $(DATASHEET_CORNERS) --at vtune=$(WINDOW_CHECKS) --samples 0 -j $(WINDOW_JOBS) --out build/window/isf > build/window/isf.log; \
	checks=$$?; \
	tail -n 2 build/window/model.log build/window/isf.log; \
	$(PYTHON) doc/window_table.py build/window doc/window.md && \
	$(PYTHON) datasheet/plot_datasheet.py --window build/window doc && exit $$(( model || checks ))

# The path of the ISF's DC term in the window, at tt and codes 1 and 3 (about 60 CPU-minutes)
PATH_TUNES ?= 0.9,1.0,1.1,1.2,1.3,1.4,1.5

window-path: build
	$(SIGNOFF) sim datasheet/dalo_datasheet.toml path --corner tt --at code=1,3 --at vtune=$(PATH_TUNES) --samples 0 -j $(WINDOW_JOBS) --out build/window/path > build/window/path.log; \
	status=$$?; \
	tail -n 2 build/window/path.log; \
	$(PYTHON) datasheet/plot_datasheet.py --path build/window/path/spec doc && exit $$status

# The tail filter option outside CI (about 110 CPU-minutes): coverage, count and ISF at tt at
# today's reference current and 10 % either side, the same at the current of the best phase
# noise with the filter, and the filter mode's CI rows at that current at every corner.
# FILTER_BEST is the best of model_filter at tt over 48 to 84 uA of iref (doc/datasheet.md,
# section "Tail filter option"). The document is written whatever the verdict, as for the crossings.
FILTER_CURRENTS ?= 54u,60u,66u
FILTER_BEST ?= 63
FILTER_BEST_CURRENTS ?= 57u,63u,69u
FILTER_JOBS ?= 6

filter-mode: build
	$(SIGNOFF) sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt --at iref_bias=$(FILTER_CURRENTS) --samples 0 -j $(FILTER_JOBS) --out build/filter-mode; \
	today=$$?; \
	$(SIGNOFF) sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt --at iref_bias=$(FILTER_BEST_CURRENTS) --samples 0 -j $(FILTER_JOBS) --out build/filter-mode-best; \
	best=$$?; \
	$(SIGNOFF) sim signoff/dalo.toml main_filter startup_filter power_filter model_filter --corner tt,ss_cold,ff_hot --at iref_bias=$(FILTER_BEST)u --samples 0 -j $(FILTER_JOBS) --out build/filter-mode-rows; \
	rows=$$?; \
	$(PYTHON) doc/crossings_table.py --filter-mode doc/filter_mode.md build/filter-mode/spec build/filter-mode-best/spec build/filter-mode-rows/spec $(FILTER_BEST) && \
	exit $$(( today || best || rows ))

# the counter's OpenROAD flow, as its bench runs it, into build/orfs
.PHONY: flow
flow:
	flow/run.sh

# Supply steps outside CI (about 2.5 CPU-minutes a point): fast and static pushing at every
# corner and at the tuning window's ends and centre, with their paths, into doc/supply_step.md.
# CI runs the centre at tt. The record is written whatever the verdict, as for the crossings.
SUPPLY_STEP_JOBS ?= 8

supply-steps: build
	$(SIGNOFF) sim signoff/dalo.toml supply_step --corner $(DATASHEET_CORNERS) --at vtune=$(WINDOW_CHECKS) --samples 0 -j $(SUPPLY_STEP_JOBS) --out build/supply-steps > build/supply-steps.log; \
	status=$$?; \
	tail -n 2 build/supply-steps.log; \
	$(PYTHON) doc/supply_step_table.py build/supply-steps doc/supply_step.md && exit $$status

# Datasheet curves outside CI: the tuning grid (about 70 CPU-minutes), supply pushing at
# fixed vtune (about 2 CPU-minutes a corner), the peak detector (about 12) and the tail's
# current after supply ramps (under a minute a corner). The phase-noise curve is read from
# the model's runs of make check.
DATASHEET_CORNERS := tt,ss_cold,ff_hot

datasheet-runs: build
	rm -rf build/datasheet
	$(MAKE) tuning-grid
	$(SIGNOFF) sim datasheet/dalo_datasheet.toml peak_curve --corner $(DATASHEET_CORNERS) -j 3 --out build/datasheet/peak
	$(SIGNOFF) sim datasheet/dalo_datasheet.toml pushing --corner $(DATASHEET_CORNERS) -j 3 --out build/datasheet/pushing
	$(SIGNOFF) sim datasheet/dalo_datasheet.toml bias_ramp --corner $(DATASHEET_CORNERS) -j 3 --out build/datasheet/bias_ramp
	$(MAKE) supply-steps

# every code on a 0.1 V grid of vtune at the three corners, one run a code and corner
# (about 3 CPU-minutes each), then the window where the gain stays within 2:1
TUNING_JOBS ?= 6

tuning-grid: build
	rm -rf build/datasheet/tuning
	for code in 0 1 2 3 4 5 6 7; do echo $$code; done | xargs -P $(TUNING_JOBS) -I CODE \
	    $(SIGNOFF) sim datasheet/dalo_datasheet.toml tuning --corner $(DATASHEET_CORNERS) --at code=CODE -j 1 \
	    --out build/datasheet/tuning/codeCODE > /dev/null; \
	status=$$?; \
	$(PYTHON) datasheet/tuning_window.py build/datasheet/tuning | tee build/datasheet/tuning_window.txt && exit $$status

datasheet:
	$(PYTHON) datasheet/plot_datasheet.py build/signoff/dalo/spec build/datasheet doc

clean:
	rm -rf build
