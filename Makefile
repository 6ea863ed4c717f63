# Gatvo: build, simulate and sign off the 400 MHz replica-biased ring VCO.
#   make          the main job: the whole macro at tt, its frequencies (osc bench)
#   make test     everything CI runs: sizing tables, pytest, signoff run on
#                 each configuration in signoff/, then the pending list
#   make tables   gm/ID and delay tables from the kit (build/tables/)
#   make review   the design-review runs that stand outside CI (docs/review.md)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables pytest signoff pending test review lock clean

all: sim

sim:
	signoff sim signoff/gatvo.toml osc --corner tt

tables:
	$(PYTHON) gatvo/gmid.py --out build/tables --summary tables/vgs_at_density.csv

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: figures not met and parts not built yet"
	@cat signoff/pending

test: tables pytest signoff pending

lock:
	signoff lock

# Design-review runs outside CI (each prints its figures; docs/review.md
# records what they gave).
review:
	signoff sim signoff/gatvo.toml tune --corner ss_cold
	signoff sim signoff/gatvo.toml loop --corner ss_cold

clean:
	rm -rf build
