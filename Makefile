# Lietrim: the two commands of the README, and one bench at one corner while designing.
#   make run                      trim and sweep at typical: codes and figures (trim bench, tt)
#   make test                     pytest, then signoff run, whole, on each configuration
#   make sim BENCH=line CORNER=ss_cold
#   make layout                   build/layout/*.gds from layout/*.py (KLayout, the kit's PCells)
#   make png                      doc/layout_*.png from those GDS files
#   make records                  the model's long records: corners, mismatch (1000 dies), linearity,
#                                 supply, res crossings, into doc/records/ (outside CI)
#   make collect, make datasheet  a make test run's rows into doc/records/, then doc/datasheet.md
#   make crossings                every block's shortest bench and the trim at the crossings, and the
#                                 trim on the schematic at every corner and crossing (outside CI)
#   make noise                    .noise of the trimmed output and the resistor check at tt (outside CI)
#   make rc                       htc_source's wiring share of its mirror currents, RC-extracted (outside CI)
#   make tester                   the trim on a make test run's curves with reading noise (outside CI)
# signoff is the project's sign-off tool (signoff help); only SIGNOFF PASS is signed off.

PYTHON ?= python3
BENCH  ?= trim
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
# the configurations that signoff runs: every .toml in signoff/ but the included limits
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LAYOUTS := ltc_source htc_source clip_module weight_dac

.PHONY: setup run test pytest rules signoff sim cases layout png crossings records collect datasheet tester

# the Python packages that the benches and tests import (requirements.txt)
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# signoff prints a bench's output when it ends, so the trim bench's progress lines are shown
# from its log while it runs
run: setup layout
	@log=build/run/spec/trim/tt/command.log; rm -rf build/run; \
	signoff sim signoff/lietrim.toml trim --corner tt --samples 0 --out build/run & pid=$$!; \
	seen=""; while kill -0 $$pid 2>/dev/null; do \
	  sleep 5; now=$$(grep '^# sweep' $$log 2>/dev/null | tail -n 1); \
	  if [ -n "$$now" ] && [ "$$now" != "$$seen" ]; then echo "$$now"; seen="$$now"; fi; \
	done; wait $$pid

test: setup pytest rules signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# the specification's two kit rules (LU.b, wide-metal space) by the project's own script
rules: setup layout
	@for c in $(LAYOUTS); do \
	  echo "== layout/rules.py build/layout/$$c.gds"; \
	  $(PYTHON) layout/rules.py build/layout/$$c.gds > build/rules-$$c.txt || exit 1; \
	  cat build/rules-$$c.txt; \
	  grep -Eq '^lub_violations = 0$$' build/rules-$$c.txt && grep -Eq '^wide_space_violations = 0$$' build/rules-$$c.txt || exit 1; \
	done

# each configuration whole; the verdict is the last line; FAIL or ERROR stops make
signoff: setup layout
	@mkdir -p build; for c in $(RUN_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

sim: setup layout
	signoff sim signoff/lietrim.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim-$(BENCH)-$(CORNER)

# rewrites tests/cases/*.csv from tests/cases/synthetic.py
cases:
	$(PYTHON) tests/cases/synthetic.py

# drawn blocks: one KLayout script a block, the kit's PCells placed one at a time
layout: $(LAYOUTS:%=build/layout/%.gds)

# The kit's PCell library writes each preprocessed PCell module under one fixed name in the
# temporary folder, so klayout processes that run at once (the planted faults' builds) get a
# folder each; sharing /tmp, one deleted the file that another was loading.
build/layout/%.gds: layout/%.py
	@tmp=$$(mktemp -d) && echo "TMPDIR=$$tmp $(KLAYOUT) $<" && TMPDIR=$$tmp $(KLAYOUT) $<; rc=$$?; rm -rf $$tmp; exit $$rc

png: layout
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) layout/png.py -rd cells="$(LAYOUTS)"; rc=$$?; rm -rf $$tmp; exit $$rc

# long records by the model (outside CI), written to doc/records/*.csv by lietrim/records.py;
# TRANSISTORS is a signoff run folder of signoff/lietrim.toml with the trim's 20 samples
TRANSISTORS ?= build/signoff/lietrim
TRANSISTORS_LABEL ?= make test of $(shell date +%F)
RECORD_LABEL ?= make records of $(shell date +%F)
records: setup layout
	signoff sim signoff/lietrim.toml model --corner tt,ss_cold,ff_hot,sf,fs --samples 0 --out build/records/model_corners
	signoff sim records/model.toml model --corner ss_resbcs,ff_reswcs --samples 0 --out build/records/model_res
	signoff sim records/model.toml model_blocks --corner tt --samples 20 --out build/records/model_mismatch
	signoff sim records/model.toml model_supply --corner tt --samples 0 --out build/records/model_supply
	signoff sim records/model.toml model_linearity --corner tt,ss_cold,ff_hot,sf,fs --samples 0 --out build/records/model_linearity
	signoff sim signoff/lietrim.toml trim --corner tt,ss_cold,ff_hot,sf,fs --schematic --samples 0 --out build/records/trim_schematic
	$(PYTHON) -m lietrim.records model build/records --transistors $(TRANSISTORS) --transistors-label "$(TRANSISTORS_LABEL)" --label "$(RECORD_LABEL)"
	$(PYTHON) -m lietrim.records schematic build/records/trim_schematic --label "$(RECORD_LABEL)"

# the datasheet's inputs from a run of make test (rows, trimmed curves, areas) into doc/records/
CI_LABEL ?= make test of $(shell date +%F)
collect:
	$(PYTHON) -m lietrim.records collect build --label "$(CI_LABEL)"

# the trim on the five corners' block curves of a make test run (TRANSISTORS), each reading
# with noise added, into doc/records/tester_noise.csv: the reading repeatability that the trim needs
tester: setup
	$(PYTHON) -m lietrim.tester $(TRANSISTORS) --label "$(TRANSISTORS_LABEL)"

# doc/datasheet.md and its plots from doc/records/ (matplotlib is needed here only)
datasheet: setup
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/datasheet.py

# the crossings that the ranges allow (crossings/corners.toml); results in build/crossings/*/spec/table.md
CROSSINGS := ss_resbcs,ff_reswcs,ss_cold_hiv,ff_hot_lowv
# a missed row there is a finding to record, so every line runs (the leading -)
crossings: layout
	-signoff sim crossings/lietrim.toml rt ltc_zero htc_zero main_dac line compliance startup leak wake pd ilm_ratio trim \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/lietrim
	-signoff sim crossings/clip_module.toml clip_out --corner $(CROSSINGS) --out build/crossings/clip_module
	-signoff sim crossings/weight_dac.toml dac_half --corner $(CROSSINGS) --out build/crossings/weight_dac
	-signoff sim crossings/lietrim.toml trim --corner tt,ss_cold,ff_hot,sf,fs,$(CROSSINGS) --schematic \
	  --samples 0 --out build/crossings/schematic

# the trimmed output's noise and the kit's resistor noise at tt (records/noise.toml); the
# density goes to doc/records/noise_tt.csv with a line naming the run folder; the old run
# folders go first, so a failed run cannot leave an old density to copy
NOISE_RUN := build/records/noise
.PHONY: noise
noise: layout
	rm -rf $(NOISE_RUN) build/records/rnoise
	signoff sim records/noise.toml noise --corner tt --samples 0 --out $(NOISE_RUN)
	signoff sim records/noise.toml rnoise --corner tt --samples 0 --out build/records/rnoise
	@src=$(NOISE_RUN)/spec/noise/tt/noise.csv; test -f $$src || { echo "make noise: no $$src"; exit 1; }; \
	mkdir -p doc/records; \
	{ head -n 1 $$src; echo "# copied here by make noise from $(NOISE_RUN) on $$(date -u +%F)"; tail -n +2 $$src; } \
	  > doc/records/noise_tt.csv; echo "doc/records/noise_tt.csv from $$src"

# both sources extracted with wire resistance against capacitance only, at tt and three
# temperatures; the wiring's share of each output leg's current (aim 0.1 %)
RC_RUN := build/rc
.PHONY: rc
rc: layout
	rm -rf $(RC_RUN)
	mkdir -p $(RC_RUN)
	@for b in htc_rc ltc_rc; do \
	  signoff sim rc/c.toml $$b --corner tt --at temp=-40,27,85 --samples 0 -j 2 --out $(RC_RUN)/$$b-c > $(RC_RUN)/$$b-c.log && \
	  signoff sim rc/rc.toml $$b --corner tt --at temp=-40,27,85 --samples 0 -j 2 --out $(RC_RUN)/$$b-rc > $(RC_RUN)/$$b-rc.log || exit 1; \
	done
	$(PYTHON) -m lietrim.rcshare $(RC_RUN)/htc_rc-c.log $(RC_RUN)/htc_rc-rc.log
	$(PYTHON) -m lietrim.rcshare $(RC_RUN)/ltc_rc-c.log $(RC_RUN)/ltc_rc-rc.log
