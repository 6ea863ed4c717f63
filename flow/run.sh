#!/usr/bin/env bash
# gatvo_ctrl through the stock OpenROAD flow, then its sign-off figures.
#
#   flow/run.sh RUN_DIR [RTL]     (from the project's root; RTL defaults to rtl/gatvo_ctrl.sv)
#
# Runs the flow at $FLOW_HOME (sky130hd, flow/config.mk) into RUN_DIR, which
# lies outside git (build/flow, or the bench's $SIGNOFF_DIR), times the routed
# design in OpenSTA one corner at a time (flow/sta.tcl: slow, then fast
# Liberty, the flow's parasitics, the SDC's 5% derate), counts what the
# routed layout leaves (flow/routed.tcl), and writes RUN_DIR/gatvo_ctrl.sp
# (tools/verilog_to_spice.py). Prints on stdout, as "name = number":
#   violations      routing DRC violations in the detailed router's last
#                   report, plus markers of the flow's KLayout DRC deck on its
#                   GDS, plus nets that check_antennas finds violating on the
#                   final database, plus signal nets left without wires
#   setup_slack_ns  worst setup, recovery and clock-gate setup slack of the
#                   two corners
#   hold_slack_ns   worst hold, removal and clock-gate hold slack of the two
#                   corners
# Exits non-zero when any step fails or any report is missing or unread.
set -euo pipefail

die() { echo "flow/run.sh: $*" >&2; exit 1; }

[ $# -ge 1 ] && [ $# -le 2 ] || die "usage: flow/run.sh RUN_DIR [RTL]"
ROOT=$(pwd)
[ -f "$ROOT/flow/config.mk" ] || die "run from the project's root"
mkdir -p "$1"
RUN=$(cd "$1" && pwd)
# the run folder is emptied of the flow's folders: never the project itself
case "$RUN/" in
    "$ROOT/build/"?*) ;;
    "$ROOT/"*) die "RUN_DIR lies in the project but outside build/: $RUN" ;;
esac
RTL=$(realpath "${2:-rtl/gatvo_ctrl.sv}")
[ -f "$RTL" ] || die "no RTL: $RTL"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME names no stock flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || die "PDK_ROOT names no sky130A"
for tool in make yosys openroad sta python3; do
    command -v "$tool" > /dev/null || die "$tool is missing"
done

# The flow's own tools from the PATH (the flow's Makefile looks elsewhere by default).
FLOW_ARGS=(DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$RUN" GATVO_RTL="$RTL"
           YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)"
           OPENSTA_EXE="$(command -v sta)")
OUT="$RUN/results/sky130hd/gatvo_ctrl/base"
REP="$RUN/reports/sky130hd/gatvo_ctrl/base"
rm -rf "$RUN/results" "$RUN/reports" "$RUN/logs" "$RUN/objects"

start=$SECONDS
echo "flow: the stock flow into $RUN (log: $RUN/flow.log)" >&2
make -C "$FLOW_HOME" "${FLOW_ARGS[@]}" finish > "$RUN/flow.log" 2>&1 \
    || { tail -n 30 "$RUN/flow.log" >&2; die "the stock flow failed"; }
echo "flow: the stock flow took $((SECONDS - start)) s" >&2

for f in "$OUT/6_final.v" "$OUT/6_final.odb" "$OUT/6_final.spef" "$OUT/6_final.gds" "$REP/5_route_drc.rpt"; do
    [ -f "$f" ] || die "the flow left no $f"
done

# The flow's own KLayout DRC of its GDS, from a run-time copy of the
# platform's deck set to one thread.
deck="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
grep -q '^threads(4)$' "$deck" || die "$deck: no line threads(4) to set to one"
sed 's/^threads(4)$/threads(1)/' "$deck" > "$RUN/sky130hd_1thread.lydrc"
make -C "$FLOW_HOME" "${FLOW_ARGS[@]}" KLAYOUT_DRC_FILE="$RUN/sky130hd_1thread.lydrc" drc \
    > "$RUN/drc.log" 2>&1 || { tail -n 20 "$RUN/drc.log" >&2; die "the flow's DRC failed"; }
[ -f "$REP/6_drc.lyrdb" ] && grep -q '</report-database>' "$REP/6_drc.lyrdb" \
    || die "no whole DRC report $REP/6_drc.lyrdb"
gds_drc=$(grep -c '<item>' "$REP/6_drc.lyrdb" || true)

# What the routed layout leaves.
GATVO_ODB="$OUT/6_final.odb" GATVO_DRC="$REP/5_route_drc.rpt" \
    openroad -no_init -exit "$ROOT/flow/routed.tcl" > "$RUN/routed.log" 2>&1 \
    || { tail -n 20 "$RUN/routed.log" >&2; die "the routed check failed"; }

# Timing, one corner loaded at a time, with the flow's own Liberty lists.
for corner in slow fast; do
    var=$(echo $corner | tr a-z A-Z)_LIB_FILES
    lib=$(make -s -C "$FLOW_HOME" "${FLOW_ARGS[@]}" "print-$var" | sed -n "s/^$var: //p")
    [ -n "$lib" ] && [ "$(echo $lib | wc -w)" = 1 ] && [ -f "$lib" ] || die "$var is not one Liberty file: '$lib'"
    echo "flow: $corner corner: $(basename "$lib")" >&2
    GATVO_LIB_FILE="$lib" GATVO_NETLIST="$OUT/6_final.v" GATVO_SPEF="$OUT/6_final.spef" \
    GATVO_SDC="$ROOT/flow/gatvo_ctrl.sdc" GATVO_REPORT="$RUN/sta_$corner.rpt" \
        sta -no_init -exit "$ROOT/flow/sta.tcl" > "$RUN/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$RUN/sta_$corner.log" >&2; die "timing at the $corner corner failed"; }
done

# The routed netlist as one SPICE subcircuit of kit cells.
tools="OpenROAD $(openroad -version 2>/dev/null | head -n 1 | tr -d ' '), $(yosys -V | awk '{print $1, $2}')"
python3 "$ROOT/tools/verilog_to_spice.py" "$OUT/6_final.v" \
    --rtl "$RTL" --out "$RUN/gatvo_ctrl.sp" \
    --source "the stock OpenROAD flow, sky130hd, $tools (make flow: flow/run.sh build/flow)" \
    || die "the SPICE conversion failed"
echo "flow: $(sed -n 's/^\* \(Cells [0-9]*: .*\)\.$/\1/p' "$RUN/gatvo_ctrl.sp")" >&2

# The figures: each log must hold its line exactly once.
figure() {  # figure LOG NAME
    local v
    v=$(sed -n "s/^gatvo: $2 = \(-\?[0-9][0-9.e+-]*\)$/\1/p" "$1")
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$1: no single line 'gatvo: $2 = number'"
    printf '%s\n' "$v"
}
drc=$(figure "$RUN/routed.log" drc)
# the router's own last count must agree with its report
log="$RUN/logs/sky130hd/gatvo_ctrl/base/5_2_route.log"
grep -q "Complete detail routing" "$log" || die "$log: detailed routing did not complete"
last=$(sed -n 's/.*Number of violations = \([0-9]*\)\./\1/p' "$log" | tail -n 1)
[ "$last" = "$drc" ] || die "the router's last count ($last) differs from its report ($drc)"
ant=$(figure "$RUN/routed.log" antenna)
unr=$(figure "$RUN/routed.log" unrouted)
echo "flow: $drc routing DRC, $gds_drc KLayout DRC, $ant antenna, $unr unrouted" >&2
echo "violations = $((drc + gds_drc + ant + unr))"
python3 - "$RUN/sta_slow.log" "$RUN/sta_fast.log" <<'EOF' || die "the slack lines are unread"
import re, sys
worst = {}
for log in sys.argv[1:]:
    text = open(log).read()
    for side in ("setup", "hold"):
        found = re.findall(rf"^gatvo: {side} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"{log}: no single line 'gatvo: {side} = number'")
        worst[side] = min(worst.get(side, float("inf")), float(found[0]))
print(f"setup_slack_ns = {worst['setup']:.4f}")
print(f"hold_slack_ns = {worst['hold']:.4f}")
EOF
echo "flow: done in $((SECONDS - start)) s" >&2
