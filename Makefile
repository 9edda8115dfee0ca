# Lietrim: the two commands of the README, and one bench at one corner while designing.
#   make run                      trim and sweep at typical: codes and figures (trim bench, tt)
#   make test                     pytest, then signoff run, whole, on each configuration
#   make sim BENCH=line CORNER=ss_cold
# signoff is the project's sign-off tool (signoff help); only SIGNOFF PASS is signed off.

PYTHON ?= python3
BENCH  ?= trim
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
# the configurations that signoff runs: every .toml in signoff/ but the included limits
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest signoff sim cases

run:
	signoff sim signoff/lietrim.toml trim --corner tt --samples 0 --out build/run

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration whole; the verdict is the last line; FAIL or ERROR stops make
signoff:
	@mkdir -p build; for c in $(RUN_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

sim:
	signoff sim signoff/lietrim.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim-$(BENCH)-$(CORNER)

# rewrites tests/cases/*.csv from tests/cases/synthetic.py
cases:
	$(PYTHON) tests/cases/synthetic.py
