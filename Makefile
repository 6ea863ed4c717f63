# Gatvo: build, simulate and sign off the 400 MHz replica-biased ring VCO.
#   make          the main job: the whole macro at tt, its frequencies (osc bench)
#   make test     everything CI runs: sizing tables, pytest, signoff run on
#                 each configuration in signoff/, then the pending list
#   make tables   gm/ID and delay tables from the kit (build/tables/)
#   make review   the design-review runs that stand outside CI (doc/design_review.rst)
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

# Design-review runs outside CI (the design review's DR2 to DR10); each
# writes its log to build/review/ and doc/design_review.rst records what they
# gave. The copies get one patch each from tests/cases/review/ (deliberate
# test bugs, never part of the product).
REVIEW := build/review
review-copy = rm -rf $(REVIEW)/$(1) && mkdir -p $(REVIEW)/$(1) && \
	git ls-files -z | xargs -0 cp --parents -t $(REVIEW)/$(1) && \
	cd $(REVIEW)/$(1) && patch -s -p1 < $(CURDIR)/tests/cases/review/$(1).patch && \
	signoff sim signoff/gatvo.toml $(2) --corner $(3) > ../$(1).log 2>&1; \
	tail -n 3 $(CURDIR)/$(REVIEW)/$(1).log

review:
	mkdir -p $(REVIEW)
	for c in tt ss_cold ff_hot; do signoff sim signoff/gatvo.toml headroom --schematic --corner $$c --out $(REVIEW)/headroom.$$c; done
	signoff sim signoff/gatvo.toml headroom --schematic --corner ss_cold --at vdd=1.52,1.62 --out $(REVIEW)/headroom.trough
	signoff sim signoff/gatvo.toml startnum --corner tt --out $(REVIEW)/startnum
	signoff sim signoff/gatvo.toml ripple --corner tt --out $(REVIEW)/ripple
	$(call review-copy,dr4_unit_x3,osc,ss_cold)
	$(call review-copy,dr4_unit_third,osc,ff_hot)
	$(call review-copy,dr6_no_startup,startup,ss_cold)
	$(call review-copy,dr10_cbp_2pf,wake,tt)
	$(call review-copy,dr10_cbp_4pf,wake,tt)
	$(call review-copy,dr10_cbp_10pf,wake,tt)

clean:
	rm -rf build
