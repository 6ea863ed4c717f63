# Gatvo: build, simulate and sign off the 400 MHz replica-biased ring VCO.
#   make          the main job: the whole macro at tt, its frequencies (osc bench);
#                 on a fresh machine it first installs the project's Python
#                 packages (numpy, gdstk, pytest) and draws the ring
#   make test     everything CI runs: sizing tables, pytest, signoff run on
#                 each configuration in signoff/, then the pending list
#   make tables   gm/ID and delay tables from the kit (build/tables/)
#   make review   the design-review runs that stand outside CI (doc/design_review.rst);
#                 make review-bias runs its bias benches alone (doc/crossings.md)
#   make crossings  each block's shortest bench at the four crossings, outside
#                 CI (benches/crossings.toml), and doc/crossings.md's table
#   make bands    both ends of all eight bands at each corner (DR1), outside CI
#   make layout   the drawn ring, build/gds/ring.gds (layout/ring.py, gdstk)
#   make layout-png  doc/ring_layout.png from that GDS (KLayout's Python)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables pytest layout layout-png signoff pending test bands review review-bias crossings crossings-table lock clean

all: sim

# Set-up, once a clone: the project's Python packages (pyproject.toml), as
# .ci/run installs them.
SETUP := build/setup.stamp
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	mkdir -p build && touch $@

sim: layout
	signoff sim signoff/gatvo.toml osc --corner tt

tables: $(SETUP)
	$(PYTHON) gatvo/gmid.py --out build/tables --summary tables/vgs_at_density.csv

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# The ring's GDS is built, never committed; signoff/ring.toml checks it.
layout: $(SETUP)
	$(PYTHON) layout/ring.py --out build/gds/ring.gds

layout-png: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/ring_png.py build/gds/ring.gds doc/ring_layout.png

signoff: layout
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
# test bugs, never part of the product); they run on the schematic, since a
# copy holds no built layout.
REVIEW := build/review
review-copy = rm -rf $(REVIEW)/$(1) && mkdir -p $(REVIEW)/$(1) && \
	git ls-files -z | xargs -0 cp --parents -t $(REVIEW)/$(1) && \
	cd $(REVIEW)/$(1) && patch -s -p1 < $(CURDIR)/tests/cases/review/$(1).patch && \
	signoff sim signoff/gatvo.toml $(2) --schematic --corner $(3) > ../$(1).log 2>&1; \
	tail -n 3 $(CURDIR)/$(REVIEW)/$(1).log

# Both ends of all eight bands at each corner (DR1), outside CI.
bands: layout
	for c in tt ss_cold ff_hot; do signoff sim signoff/gatvo.toml bands --corner $$c --out $(REVIEW)/bands.$$c; done

review: review-bias
	signoff sim signoff/gatvo.toml headroom --schematic --corner ss_cold --at vdd=1.52,1.62 --out $(REVIEW)/headroom.trough
	signoff sim signoff/gatvo.toml startnum --corner tt --out $(REVIEW)/startnum
	$(call review-copy,dr4_unit_x3,osc,ss_cold)
	$(call review-copy,dr4_unit_third,osc,ff_hot)
	$(call review-copy,dr6_no_startup,startup,ss_cold)
	$(call review-copy,dr10_cbp_1pf,wake,tt)
	$(call review-copy,dr10_cbp_4pf,wake,tt)
	$(call review-copy,dr10_cbp_10pf,wake,tt)

# The bias benches of the design review (R1 to R3) at every corner, with
# the schematic for device currents: tails (R1), ripple (R2), headroom
# (R3; also DR2, DR3). Two runs at a time; each run's folder is
# build/review/BENCH.CORNER, and its stdout BENCH.CORNER.out beside it.
# doc/crossings.md ("Bias runs") records what they gave.
BIAS_BENCHES := tails ripple headroom
BIAS_RUNS := $(foreach b,$(BIAS_BENCHES),$(foreach c,tt ss_cold ff_hot,$(REVIEW)/$(b).$(c).out))

review-bias:
	signoff validate signoff/gatvo.toml
	mkdir -p $(REVIEW)
	$(call stamp-design,$(REVIEW)/design.txt)
	rm -f $(BIAS_RUNS)
	$(MAKE) -j2 $(BIAS_RUNS)
	$(PYTHON) tools/crossings_table.py bias $(REVIEW) doc/crossings.md

$(REVIEW)/%.out:
	-signoff sim signoff/gatvo.toml $(firstword $(subst ., ,$*)) --schematic --corner $(lastword $(subst ., ,$*)) --out $(REVIEW)/$* > $@ 2>&1

# The crossings (the specification, section 3; the plan, section 4): each
# block's shortest bench once at each of the four corners that
# benches/crossings.toml adds to the project's configuration; outside CI,
# which runs only signoff/*.toml. The benches and why each was chosen:
# doc/crossings.md. A run that misses a row does not stop the others; the
# table says what each gave. Two runs at a time.
CROSS := build/crossings
CROSS_BENCHES := headroom loop osc cml_block pd
CROSS_CORNERS := ss_hot ff_low ss_cold_rcl ff_hot_rch
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS)/$(b).$(c).out))
# headroom reads device quantities (@m...[vds]), which need the schematic
cross-flags = $(if $(filter headroom,$(1)),--schematic)
# the design that a run was made on: the last commit of ip/, and any change
# to ip/ not yet committed
stamp-design = { date +%F; git log -1 --format='%h %cs' -- ip/; git status --porcelain -- ip/; } > $(1)

crossings: layout
	signoff validate signoff/gatvo.toml
	signoff validate benches/crossings.toml
	rm -rf $(CROSS)
	mkdir -p $(CROSS)
	$(call stamp-design,$(CROSS)/design.txt)
	$(MAKE) -j2 $(CROSS_RUNS)
	$(PYTHON) tools/crossings_table.py crossings $(CROSS) doc/crossings.md

# the table again from the runs already made
crossings-table:
	$(PYTHON) tools/crossings_table.py crossings $(CROSS) doc/crossings.md

$(CROSS)/%.out:
	-signoff sim benches/crossings.toml $(firstword $(subst ., ,$*)) $(call cross-flags,$(firstword $(subst ., ,$*))) --corner $(lastword $(subst ., ,$*)) --out $(CROSS)/$* > $@ 2>&1

clean:
	rm -rf build
