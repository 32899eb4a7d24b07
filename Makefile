# Jabot-redox: make targets. The sign-off itself is `signoff run signoff/jabot.toml`.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SPICEINIT := build/spiceinit/.spiceinit
PYTHON ?= python3

.PHONY: channel test pytest signoff signoff-core signoff-jabot spiceinit unit robust decim flow layout extract plots crossings clean
# The main job: the whole channel at typical, from power-up, converting 50 nA; prints its reading. (Like every
# run of the channel, it simulates the drawn blocks' extracted netlists: make extract first.)
channel: extract
	signoff sim signoff/jabot.toml channel --corner tt

# The tests: the measurement tests and the whole sign-off side by side (each line of their output whole):
# the drawn core alone (signoff/core.toml: DRC, LVS, extraction, a row a block) and the channel with the core
# extracted (signoff/jabot.toml, the specification's rows; its last line, the verdict, comes last). Fails if
# any of the three fails.
test:
	$(MAKE) -j3 -Oline pytest signoff-core signoff-jabot

pytest: $(SPICEINIT)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PYTHON) -m pytest -q tests

signoff: signoff-core signoff-jabot

# (the sign-off's own make runs, such as the logic's flow, must not inherit this make's jobs and output sync)
signoff-core: extract
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/core.toml

signoff-jabot: extract
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/jabot.toml

# The drawn core: layout/core.py draws jb_integ, jb_comp, jb_cdac and jb_inswitch from the kit's KLayout
# PCells into build/gds/CELL.gds (never committed); make layout CELLS=jb_cdac draws one.
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
CELLS ?= jb_integ,jb_comp,jb_cdac,jb_inswitch
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache klayout -zz -r layout/core.py -rd out=build/gds -rd cells=$(CELLS)

# The netlists the channel's benches simulate for the drawn blocks: Magic's extraction (signoff extract, into
# build/extracted) with each device's parallel fingers merged back into one multi-finger device
# (layout/merge_fingers.py, into build/extracted/merged; signoff/jabot.toml's extracted keys)
DRAWN := jb_integ jb_comp jb_cdac jb_inswitch
extract: layout
	signoff extract signoff/core.toml $(DRAWN)
	$(PYTHON) layout/merge_fingers.py build/extracted build/extracted/merged $(DRAWN)

# ngspice's start-up files, written at run time outside the sources: the kit's device models (OSDI), one
# thread and the project's root on the source path. build/spiceinit serves the measurement tests, whose
# stand-in waveforms need no tolerances; build/spiceinit-unit adds the simulator settings of [spice] in
# signoff/jabot.toml, for the blocks' own benches run by hand.
spiceinit: $(SPICEINIT)
$(SPICEINIT):
	mkdir -p $(dir $@)
	ls $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/*.osdi >/dev/null   # fails when the kit is missing
	{ ls $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/*.osdi | sed "s/^/osdi '/; s/$$/'/"; \
	  echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice '$(CURDIR)' )"; } > $@

UNITINIT := build/spiceinit-unit/.spiceinit
$(UNITINIT): $(SPICEINIT) signoff/jabot.toml
	mkdir -p $(dir $@)
	{ cat $(SPICEINIT); sed -n 's/^options = "\(.*\)"/option \1/p' signoff/jabot.toml; \
	  sed -n 's/^init = \["\(.*\)"\]/\1/p' signoff/jabot.toml; } > $@

# Each block's own short bench, run by hand at typical: make unit B=jb_pstat
unit: $(UNITINIT)
	mkdir -p build/unit && cd build/unit && SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit-unit PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) ngspice -b $(CURDIR)/benches/unit/$(B)_tb.sp | tee $(B).log

# The robustness run, outside CI (review of the third landing, G3 and G5): the whole channel over the grid of
# electrodes and inputs in tests/cases/robust_cases.csv (an overload among them), three runs at once, each in
# build/robust/CASE.CORNER; about 50 minutes with three runs at once. Writes its tables into docs/robustness.md and fails if a
# run stopped, a figure is missing or a settled reading is more than 1 %FS from its input.
robust: extract
	$(PYTHON) benches/robust.py

# A PNG of each drawn block's layout (docs/plots/layout_CELL.png), from the GDS that make layout writes
plots: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd gds=build/gds -rd png=docs/plots -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# The crossings, outside CI: the sign-off's shorter benches at four corners beyond the specification's three
# (benches/crossings.toml), JOBS runs at once (default 4); writes docs/crossings.md. About 40 minutes.
crossings: extract
	$(PYTHON) benches/crossings.py

# The logic's self-checking benches (the sign-off's decim bench, by hand): the decimator in Icarus and
# Verilator, the clock generator's state logic in Icarus; prints failures; logs in build/decim.
decim:
	$(PYTHON) benches/decim.py

# The decimator and the state logic through the kit's stock OpenROAD flow ($(FLOW_HOME), ihp-sg13g2) in
# build/flow/DESIGN, two cores, ~2.5 minutes: prints the slacks, route violations, area, cells and run time.
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
