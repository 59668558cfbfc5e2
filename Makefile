# KELSO
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS := typ slow fast
CORNER ?= typ
CHANNEL ?= 2.40
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
GDS := build/layout/bank.gds build/layout/vco.gds build/layout/varactor.gds build/layout/bank.spice \
  build/layout/vco.spice build/layout/varactor.spice
SEED_CORES ?= 4

.PHONY: all venv unit latchup test loop corners oscillator model logic layout pump-seeds powerup datasheet sweeps clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

unit: venv
	$(PYTHON) -m pytest -q tests

# LU.b in its full words on the drawn blocks, which the kit's deck that signoff runs judges only
# in part (layout/latchup.py)
latchup: $(filter %.gds,$(GDS))
	klayout -zz -rd gds="$^" -r layout/latchup.py

test: unit latchup $(GDS)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

loop: venv check-corner $(GDS)
	KELSO_CHANNEL=$(CHANNEL) signoff sim benches/whole_loop.toml whole --corner $(CORNER)

oscillator: venv check-corner $(GDS)
	signoff sim signoff/kelso.toml oscillator --corner $(CORNER)

corners: venv
	$(MAKE) loop CORNER=slow
	$(MAKE) loop CORNER=fast

logic: venv
	$(PYTHON) logic/bench.py all
	$(PYTHON) flow/run.py

# Each fit is copied before the next corner runs, because signoff sim empties its folder, and
# write_fit fails where a run wrote none. signoff sim exits 1 while a row of the model bench stays
# in signoff/pending, so its exit is not taken. The
# comparison fails until the slow record is there, copied from the run folder of make loop CORNER=slow.
model: venv $(GDS)
	-signoff sim signoff/kelso.toml model --corner typ
	$(PYTHON) model/write_fit.py build/signoff/kelso.sim.model/spec/model/typ/fit.json tests/cases/fit_typ.json
	-signoff sim signoff/kelso.toml model --corner slow
	$(PYTHON) model/write_fit.py build/signoff/kelso.sim.model/spec/model/slow/fit.json tests/cases/fit_slow.json
	-signoff sim signoff/kelso.toml model --corner fast
	$(PYTHON) model/compare.py tests/cases/fit_typ.json tests/cases/whole_loop_typ.csv \
	  tests/cases/fit_slow.json tests/cases/whole_loop_slow.csv --notes doc/design_notes.rst

# The layouts' PCells need the kit's KLayout set-up on KLAYOUT_PATH.
build/layout/bank.gds: layout/bank.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py

build/layout/vco.gds: layout/vco.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco.py

build/layout/varactor.gds: layout/varactor.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/varactor.py

# The closed loop's benches simulate the project's own extraction of each drawn block: Magic's,
# with parallel fingers merged, and the isolbox that Magic has no device for.
build/layout/%.spice: build/layout/%.gds layout/extract.py layout/fingers.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd cell=$* -r layout/extract.py

layout: venv $(GDS)
	signoff run signoff/bank.toml
	signoff run signoff/vco.toml
	signoff run signoff/varactor.toml
	$(PYTHON_EXE) layout/plot.py

# Fifty fixed mismatch seeds of the pump bench at typ and slow, outside CI
pump-seeds: venv $(GDS)
	$(PYTHON) benches/pump_seeds.py --corners typ,slow --samples 50 --cores $(SEED_CORES)

# The whole power-up on transistors at two crossings, outside CI, about 1.5 hours of CPU each. The
# deck pauses at each eighth of the first window to report, which the bench runner would take for a
# failed run, so ngspice runs here on the prepared folders and writes its log as it goes.
POWERUP_CORNERS := slow_cold fast_hot_low
powerup: venv
	for corner in $(POWERUP_CORNERS); do \
	  $(PYTHON) benches/deck.py powerup.sp --corner $$corner --folder build/powerup/$$corner --prepare || exit 1; \
	done
	for corner in $(POWERUP_CORNERS); do (cd build/powerup/$$corner && ngspice -b run.sp > run.log 2>&1) & done; wait
	grep -H "^point\|^window\| = " $(POWERUP_CORNERS:%=build/powerup/%/run.log)

build/signoff/kelso/report.json:
	@echo "make datasheet: no sign-off run in build/signoff/kelso (make test writes one)" >&2; exit 1

# The power split takes the extracted bank and the 2.40 GHz lock point of the run it follows.
build/power_split/power.json: $(VENV)/ready benches/power_split.sp benches/power_split.py build/signoff/kelso/report.json
	$(PYTHON) benches/power_split.py --run build/signoff/kelso

# The run is named before the plots are redrawn, since redrawn plots count as local changes.
datasheet: venv build/power_split/power.json
	name="$$($(PYTHON) -c 'import sys; sys.path.insert(0, "benches"); from kelso.common import revision; print(revision())')"; \
	$(PYTHON) doc/plots.py build/signoff/kelso "$$name" && \
	$(PYTHON) doc/noise_plot.py build/signoff/kelso/spec/noise/slow/noise.json && \
	$(PYTHON) doc/datasheet.py build/signoff/kelso "$$name"

# Long sweeps, outside CI: each writes its record in doc/sweeps/, failures too, and doc/sweeps.md is written from them
sweeps: venv $(GDS)
	$(PYTHON) benches/sweeps.py all --seed-cores $(SEED_CORES) --jobs $(SEED_CORES)

clean:
	rm -rf build
