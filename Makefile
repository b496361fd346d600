# wesmul make targets; every simulation goes through signoff sim with the kit's corner models

CONFIG := signoff/wesmul.toml
# every target runs in the project's own environment, made from the pinned requirements on first use;
# signoff's post scripts and command benches call python3 from the path, so the environment leads it
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
environment := $(VENV)/requirements.txt
CORNER ?= tt
TEMP ?=
VCC ?=

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
corner_name = $(or $(corner_$(CORNER)),$(CORNER))
at_options = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VCC),--at vdd=$(VCC))

crossing_corners := ff_hot_low,hbt_slow_rc_fast_cold,hbt_slow_rc_fast_hot,hbt_fast_rc_slow_cold,hbt_fast_rc_slow_hot,ss_cold

.PHONY: bench iq-sweep stability char crossings model detector-cal layout extract test pytest signoff datasheet

$(environment): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	cp requirements.txt $@

bench: layout
	signoff sim $(CONFIG) chain --corner $(corner_name) $(at_options) --samples 0 --out build/bench
	@for run in build/bench/spec/chain/*/; do \
	  echo "$$run"; cat "$$run/post.log"; \
	  grep -E '^(iq_.*_ma|pdc_mw) = ' "$$run/run.log"; done

# the bench sweeps temperature itself; one corner of each process, each at three supplies
iq_corners := tt,ss_cold,ff_cold
iq_supplies := 2.3,2.5,2.7

iq-sweep: layout
	signoff sim $(CONFIG) iq_sweep --corner $(iq_corners) --at vdd=$(iq_supplies) -j 2 --out build/iq_sweep
	$(PYTHON) tools/iq_table.py build/iq_sweep $(iq_corners) $(iq_supplies)

# doc/datasheet.md and its plots, from the last whole sign-off run, the sweep above and the model
SIGNOFF_RUNS ?= build/signoff

datasheet: $(environment)
	$(PYTHON) tools/datasheet.py $(SIGNOFF_RUNS) build/iq_sweep doc

stability: layout
	signoff sim $(CONFIG) stab --corner $(corner_name) $(at_options) --out build/stability

# sizing tables at tt and ss_hot, committed as doc/char_tt.csv and doc/char_ss_hot.csv
char: layout
	signoff sim $(CONFIG) char --corner tt --out build/char_tt
	signoff sim $(CONFIG) char --corner ss_hot --out build/char_ss_hot
	$(PYTHON) tools/char_table.py build/char_tt doc
	$(PYTHON) tools/char_table.py build/char_ss_hot doc

# each bench once at the crossings of the ranges, outside CI; the table is committed as doc/crossings.md
# a missed row still gets its table, and a run that ended without its figures is named in it
crossings: layout
	-signoff sim crossings/crossings.toml chain iq stab loop startup detector --corner $(crossing_corners) --samples 0 --out build/crossings
	$(PYTHON) tools/crossings_table.py build/crossings $(crossing_corners) > doc/crossings.md

# one stage's base bypass swept over capacitance, series resistance and its return's inductance, at tt
# and ff_cold, outside CI; doc/ctune.md keeps the other stages' tables from their last runs
ctune_stages := driver amp1 amp2
ctune_stage = $(if $(filter 1,$(words $(STAGE))),$(filter $(STAGE),$(ctune_stages)))

.PHONY: ctune
ctune: layout
	$(if $(ctune_stage),,$(error STAGE='$(STAGE)' is none of $(ctune_stages): make ctune STAGE=amp1, for example))
	signoff sim ctune/ctune.toml ctune --corner tt,ff_cold --at stage=$(STAGE) -j 2 --out build/ctune/$(STAGE)
	$(PYTHON) tools/ctune_table.py build/ctune/$(STAGE) $(STAGE) doc/ctune.md

# the model's tables, fitted at each corner and committed as wesmul/tables/CORNER.json
# each model run keeps two ngspice busy; fin is pinned because the band row's other fins make no
# table of their own, while the 80 C row's runs still come along; a missing or stale committed table
# fails the bench but leaves its fresh fit, and a run that gave no fit stops the table script
model_corners := tt,ss_cold,ss_hot,ff_cold,ff_hot

model_run = signoff sim -j 3 $(CONFIG) model --corner $(model_corners) --at fin=25e9 --samples 0 --out build/model

model: layout
	-$(model_run)
	$(PYTHON) tools/model_tables.py build/model wesmul/tables "$(model_run)"

# the detector's calibration curve, from one run at tt, 27 C and 2.5 V, committed as
# wesmul/tables/detector.json; the bench's own post script fails while the committed curve is
# missing or stale, so the generator judges the run itself
detector_cal_run = signoff sim $(CONFIG) detector --corner tt --samples 0 --out build/detector_cal

detector-cal: layout
	rm -rf build/detector_cal
	-$(detector_cal_run)
	$(PYTHON) tools/detector_cal.py build/detector_cal wesmul/tables/detector.json "$(detector_cal_run)"

# the drawn core, and its pictures for the README (doc/*.png are generated here)
drawn_cells := tripler_core bias_cell cascode_driver cascode_amp1 cascode_amp2

layout: $(environment)
	mkdir -p build/gds
	@set -e; for cell in $(drawn_cells); do \
	  case $$cell in cascode_*) script="layout/cascode.py $$cell";; *) script=layout/$$cell.py;; esac; \
	  echo "$(PYTHON) $$script build/gds/$$cell.gds"; $(PYTHON) $$script build/gds/$$cell.gds; \
	  $(PYTHON) tools/layout_png.py $$cell build/gds/$$cell.gds doc/$$cell.png; done

# capacitance-only netlists in build/extracted, then the kit's drc on each cell
extract: layout
	@set -e; for cell in $(drawn_cells); do \
	  signoff extract signoff/$$cell.toml; signoff run signoff/$$cell.toml --only drc; done

test: pytest signoff

pytest: $(environment)
	$(PYTHON) -m pytest -q

signoff: layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done
