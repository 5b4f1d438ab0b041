# ============================================================================
# Makefile    NOACI simulation, tests and sign-off
# ============================================================================

HOST_PYTHON ?= python3
VENV        := $(CURDIR)/build/venv
PYTHON      := $(VENV)/bin/python3
SIGNOFF     ?= signoff
KLAYOUT     ?= klayout
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff starts command benches and post scripts as python3 from PATH
WITH_VENV := PATH="$(VENV)/bin:$$PATH"

export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup tools cells layout antenna demo test check signoff crossings datasheet sar-window wakeup-running pending clean

# tools, and the Python packages in build/venv
setup: tools $(VENV)/installed

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v $(KLAYOUT) >/dev/null || { echo "klayout is not installed"; exit 1; }
	@command -v $(HOST_PYTHON) >/dev/null || { echo "$(HOST_PYTHON) is not installed"; exit 1; }

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# regular cells
cells: setup
	$(PYTHON) cells/typeout.py

# drawn core, GDS in build/layout and its picture in doc
# KLayout runs the script on its own interpreter, so the layout needs no venv.
layout: tools
	@mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/noaci_core.py

# the kit's antenna deck, which sign-off does not run, on every GDS of build/layout
antenna: setup layout
	$(PYTHON) layout/antenna.py build/layout

# typical corner, 5 mV bridge
demo: setup layout
	@mkdir -p build && $(WITH_VENV) $(SIGNOFF) sim signoff/noaci.toml function --corner tt | tee build/demo.log | grep -E "^function tt|^row function_tt"

# unit tests, then every configuration
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do $(WITH_VENV) $(SIGNOFF) run $$config || exit 1; done

check: test layout antenna signoff

# block benches at the crossings of the ranges, outside CI
CROSSINGS := fast_hot_low,slow_bcs,fast_wcs

crossings: SHELL := /bin/bash
crossings: .SHELLFLAGS := -o pipefail -c
crossings: setup layout
	@mkdir -p build/crossings
	$(WITH_VENV) $(SIGNOFF) sim sweeps/crossings.toml startup chopper span dnl stability cm --corner $(CROSSINGS) --samples 0 \
		--out build/crossings/blocks | tee build/crossings/blocks.log
	$(WITH_VENV) $(SIGNOFF) sim sweeps/crossings.toml function --corner $(CROSSINGS) --at vcmin=0.55,0.65 \
		--out build/crossings/function | tee build/crossings/function.log

# error at the sample against the SAR's tracking window, outside CI
SAR_WINDOWS := 0.5u,0.75u,1u,1.25u,1.5u,1.75u,2u,2.5u,3u,3.5u,4u

sar-window: SHELL := /bin/bash
sar-window: .SHELLFLAGS := -o pipefail -ec
sar-window: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	@rm -rf build/sar_window && mkdir -p build/sar_window
	$(WITH_VENV) $(SIGNOFF) sim sweeps/datasheet.toml sar_window --corner tt,slow,fast --at window=$(SAR_WINDOWS) -j 8 \
		--out build/sar_window/runs | tee build/sar_window/runs.log
	$(PYTHON) -m noaci_datasheet window --runs build/sar_window/runs --windows $(SAR_WINDOWS) --out doc/datasheet

# wake-up at tt with the chopper clock running, beside the held-phase bench, outside CI
wakeup-running: SHELL := /bin/bash
wakeup-running: .SHELLFLAGS := -o pipefail -ec
wakeup-running: setup layout
	@rm -rf build/wakeup_running && mkdir -p build/wakeup_running
	$(WITH_VENV) $(SIGNOFF) sim sweeps/wakeup_running.toml wakeup_running wakeup --corner tt -j 2 \
		--out build/wakeup_running/runs | tee build/wakeup_running/runs.log

# tables and plots of doc/datasheet.rst from the last sign-off run
DATASHEET_SIGNOFF ?= build/signoff/noaci

datasheet: SHELL := /bin/bash
datasheet: .SHELLFLAGS := -o pipefail -ec
datasheet: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	@mkdir -p build/datasheet
	code=$$($(PYTHON) -m noaci_datasheet code --signoff $(DATASHEET_SIGNOFF)); \
	$(WITH_VENV) $(SIGNOFF) sim sweeps/datasheet.toml plot_powerup plot_wakeup plot_loop plot_noise --corner tt -j 2 \
		--out build/datasheet/runs | tee build/datasheet/runs.log; \
	$(WITH_VENV) $(SIGNOFF) sim sweeps/datasheet.toml plot_phase --corner tt --at trimmed=$$code -j 2 \
		--out build/datasheet/phase | tee build/datasheet/phase.log; \
	$(WITH_VENV) $(SIGNOFF) sim sweeps/datasheet.toml supply --corner tt --at rng0=1 --samples 0 \
		--out build/datasheet/modes | tee build/datasheet/modes.log
	$(PYTHON) -m noaci_datasheet build --signoff $(DATASHEET_SIGNOFF) --runs build/datasheet/runs \
		--phase build/datasheet/phase --modes build/datasheet/modes --out doc/datasheet

pending:
	@cat signoff/pending

clean:
	rm -rf build
