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
#   make pex      its extraction with parallel fingers merged, build/pex/ring.spice,
#                 the ring's netlist in every bench of signoff/gatvo.toml
#   make trim-start  the trim's first guesses from a signoff run's tune bench
#   make layout-png  doc/ring_layout.png from that GDS (KLayout's Python)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables pytest layout pex pex-extract trim-start layout-png signoff pending test bands review review-bias crossings crossings-table lock clean

all: sim

# Set-up, once a clone: the project's Python packages (pyproject.toml), as
# .ci/run installs them.
SETUP := build/setup.stamp
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	mkdir -p build && touch $@

sim: pex
	signoff sim signoff/gatvo.toml osc --corner tt

tables: $(SETUP)
	$(PYTHON) gatvo/gmid.py --out build/tables --summary tables/vgs_at_density.csv

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# The ring's GDS is built, never committed; signoff/ring.toml checks it.
layout: $(SETUP)
	$(PYTHON) layout/ring.py --out build/gds/ring.gds

# The netlist that the macro's benches simulate for the drawn ring: Magic's
# extraction (signoff extract, build/extracted/ring.spice) with its parallel
# fingers merged (tools/merge_parallel.py), the ring's `extracted` in
# signoff/gatvo.toml.
pex: layout
	$(MAKE) pex-extract

# The extraction alone, with no set-up and no drawing: the band fault's build
# runs it in its copy after redrawing the ring.
pex-extract:
	signoff extract signoff/ring.toml ring
	$(PYTHON) tools/merge_parallel.py build/extracted/ring.spice build/pex/ring.spice

# The trim's first guesses (benches/lib/trim_start.ctl) from a signoff run's
# tune bench: make trim-start RUN=build/signoff/gatvo SOURCE="words".
RUN ?= build/signoff/gatvo
trim-start:
	$(PYTHON) tools/trim_start.py $(RUN) benches/lib/trim_start.ctl "$(or $(SOURCE),$(RUN))"

layout-png: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/ring_png.py build/gds/ring.gds doc/ring_layout.png

signoff: pex flow-build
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
bands: pex
	for c in tt ss_cold ff_hot; do signoff sim signoff/gatvo.toml bands --corner $$c --out $(REVIEW)/bands.$$c; done

review: review-bias pex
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

crossings: pex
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

# ---- The real-number model (model/gatvo_vco.sv) ----
# make model-params  the model bench at each corner, two at a time (each run's
#                    folder build/model/CORNER, its output CORNER.out), then
#                    keeps what it generated: the parameters in
#                    model/params/CORNER/ (committed; the logic's bench reads
#                    tt's) and its CSVs as build/datasheet/model_tune.CORNER.csv
#                    and model_points.CORNER.csv
# make model-sweep   the model's period jitter under supply ripple
#                    (gatvo/model_sweep.py) at tt's 400 MHz setting, band 2
#                    (tune's band at tt in the CI run that README names):
#                    build/datasheet/model_ripple.csv
MODEL := build/model
MODEL_CORNERS := tt ss_cold ff_hot
.PHONY: model-params model-sweep

model-params: pex
	mkdir -p $(MODEL) build/datasheet
	rm -f $(foreach c,$(MODEL_CORNERS),$(MODEL)/$(c).out)
	$(MAKE) -j2 $(foreach c,$(MODEL_CORNERS),$(MODEL)/$(c).out)
	set -e; for c in $(MODEL_CORNERS); do \
	  d=$(MODEL)/$$c/spec/model/$$c; \
	  mkdir -p model/params/$$c; \
	  { cat $$d/gatvo_vco_params.svh; \
	    echo "// Kept by make model-params on $$(date +%F) from: signoff sim signoff/gatvo.toml model --corner $$c"; \
	  } > model/params/$$c/gatvo_vco_params.svh; \
	  cp $$d/model_tune.csv build/datasheet/model_tune.$$c.csv; \
	  cp $$d/model_points.csv build/datasheet/model_points.$$c.csv; \
	done

$(MODEL)/%.out:
	signoff sim signoff/gatvo.toml model --corner $* --out $(MODEL)/$* > $@ 2>&1 || { tail -n 5 $@; exit 1; }

model-sweep: $(SETUP)
	mkdir -p build/datasheet
	$(PYTHON) -m gatvo.model_sweep --corner tt --band 2 --out build/datasheet/model_ripple.csv
	echo '$$ make model-params model-sweep (the model bench at each corner, then python3 -m gatvo.model_sweep --corner tt --band 2)' > build/datasheet/model_sweep.cmd
# ---- end of the model's block ----

# ---- Datasheet (doc/datasheet.md), outside CI ----
# make datasheet        the runs that its curves need, two at a time, then
#                       its plots: supply at each corner (the extracted ring),
#                       pn at tt (the density's sources, design review R10),
#                       wake and loop at tt on the schematic (the design's own
#                       Cbp and Cbn), and review copies at tt on the schematic:
#                       Cbp 1, 4, 10 pF (wake) and Cbn 0.5, 1, 4 pF (wake and
#                       loop), each with one patch of tests/cases/review/
# make datasheet-plots  the plots and the datasheet's figure blocks alone,
#                       from the runs already made (tools/datasheet.py)
# make datasheet-test   the plot code on made-up model CSVs (tests/cases/datasheet/)
# Each run's folder is build/datasheet/NAME, with its output NAME.out beside
# it whose first line is its command; the copies go through review-copy
# (above) into build/datasheet/review/, each command in NAME.cmd. The model's
# sweep writes its CSVs (model_tune.C.csv, model_points.C.csv,
# model_ripple.csv) into build/datasheet/ itself.
DS := build/datasheet
DS_SIM := signoff sim signoff/gatvo.toml
DS_RUNS := $(foreach c,tt ss_cold ff_hot,$(DS)/supply.$(c).out) $(DS)/pn.tt.out $(DS)/bias.tt.out
DS_COPIES := $(foreach n,cbp_1pf cbp_4pf cbp_10pf cbn_0p5pf cbn_1pf cbn_4pf,$(DS)/review/dr10_$(n).log)
DS_SETUP := build/setup-datasheet.stamp
# the benches of a copy: the Cbn copies set the loop's bandwidth, so loop too
ds-benches = $(if $(findstring _cbn_,$(1)),wake loop,wake)

.PHONY: datasheet datasheet-plots datasheet-test

datasheet: pex
	signoff validate signoff/gatvo.toml
	mkdir -p $(DS)/review
	$(call stamp-design,$(DS)/design.txt)
	rm -f $(DS_RUNS) $(DS_COPIES)
	$(MAKE) -j2 $(DS_RUNS) $(DS_COPIES)
	$(MAKE) datasheet-plots

$(DS_SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test,datasheet]'
	mkdir -p build && touch $@

datasheet-plots: $(DS_SETUP)
	$(PYTHON) tools/datasheet.py --runs $(DS) --out doc --doc doc/datasheet.md

datasheet-test: $(DS_SETUP)
	$(PYTHON) -m pytest -q tests/test_datasheet.py
	rm -rf build/datasheet-test
	$(PYTHON) tools/datasheet.py --runs tests/cases/datasheet --only tuning,jitter --out build/datasheet-test --doc none

$(DS)/supply.%.out:
	echo '$$ $(DS_SIM) supply --corner $* --out $(DS)/supply.$*' > $@
	-$(DS_SIM) supply --corner $* --out $(DS)/supply.$* >> $@ 2>&1

$(DS)/pn.tt.out:
	echo '$$ $(DS_SIM) pn --corner tt --out $(DS)/pn.tt' > $@
	-$(DS_SIM) pn --corner tt --out $(DS)/pn.tt >> $@ 2>&1

$(DS)/bias.tt.out:
	echo '$$ $(DS_SIM) wake loop --schematic --corner tt --out $(DS)/bias.tt' > $@
	-$(DS_SIM) wake loop --schematic --corner tt --out $(DS)/bias.tt >> $@ 2>&1

$(DS)/review/%.log: REVIEW := $(DS)/review
$(DS)/review/%.log:
	printf '%s\n%s\n' '$$ $(DS_SIM) $(call ds-benches,$*) --schematic --corner tt' 'on a copy with tests/cases/review/$*.patch' > $(DS)/review/$*.cmd
	-$(call review-copy,$*,$(call ds-benches,$*),tt)
# ---- end of the datasheet's block ----

# ---- The logic (rtl/gatvo_ctrl.sv) ----
# make logic   its self-checking bench around the real-number model
#              (Verilator) and its reset test (Icarus), by hand into
#              build/logic: the command that signoff runs as the bench
#              "logic" (tests/logic/run.sh)
.PHONY: logic
logic:
	tests/logic/run.sh build/logic
# ---- end of the logic's block ----

# ---- The logic's stock OpenROAD flow (flow/run.sh) ----
# make flow        the flow by hand into build/flow (about a minute of two
#                  cores): its three figures, and ip/gatvo_ctrl.sp, the routed
#                  netlist as SPICE, regenerated (commit it with its RTL)
# make flow-build  the same run, leaving ip/ alone: `make signoff` runs it
#                  first, so that signoff's [[rebuilt]] compares the committed
#                  ip/gatvo_ctrl.sp with build/flow/gatvo_ctrl.sp (the bench
#                  "flow" runs the flow again in its own folder)
FLOW_RUN := build/flow
.PHONY: flow flow-build
flow-build:
	flow/run.sh $(FLOW_RUN)

flow: flow-build
	cp $(FLOW_RUN)/gatvo_ctrl.sp ip/gatvo_ctrl.sp
# ---- end of the flow's block ----

clean:
	rm -rf build
