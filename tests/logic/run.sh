#!/usr/bin/env bash
# The logic's two tests in one command: signoff's command bench "logic", and
# `make logic` by hand.
#
#   tests/logic/run.sh [OUT]
#
# OUT is the only folder it writes in: the argument, else $SIGNOFF_DIR (set
# by signoff), else build/logic.
#   1. tests/logic/tb_gatvo_ctrl.sv in Verilator 5 (--binary --timing):
#      rtl/gatvo_ctrl.sv driving the real-number model model/gatvo_vco.sv,
#      its parameters from model/params/tt (log: OUT/logic_bench.log);
#   2. tests/logic/tb_reset.sv in Icarus Verilog, the RTL alone (log:
#      OUT/logic_reset.log).
# Both simulate the clock gates' behavioural model (GATVO_CTRL_ICG_MODEL).
# Prints each test's "name = number" lines on stdout: the bench's failures,
# checks, requests, ..., and the reset test's unknown_outputs, ... The bench's
# failed checks go to stderr as well. Exits non-zero when a tool or a file is
# missing, a build or a run fails, or a figure is missing from a log.
set -euo pipefail

die() { echo "tests/logic/run.sh: $*" >&2; exit 1; }

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=${1:-${SIGNOFF_DIR:-$ROOT/build/logic}}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)

for tool in verilator iverilog vvp; do
    command -v "$tool" > /dev/null || die "$tool is missing"
done
RTL=$ROOT/rtl/gatvo_ctrl.sv
MODEL=$ROOT/model/gatvo_vco.sv
PARAMS=$ROOT/model/params/tt
for f in "$RTL" "$MODEL" "$PARAMS/gatvo_vco_params.svh" \
         "$ROOT/tests/logic/tb_gatvo_ctrl.sv" "$ROOT/tests/logic/tb_reset.sv"; do
    [ -f "$f" ] || die "missing $f"
done

# figure NAME LOG: the one line "NAME = number" of LOG, or fail
figure() {
    local n
    n=$(grep -cE "^$1 = -?[0-9.eE+-]+$" "$2" || true)
    [ "$n" = 1 ] || die "$2 holds $n lines '$1 = number', not one"
}

# 1. the self-checking bench around the model
rm -rf "$OUT/obj_bench"
verilator --binary --timing -j 1 --timescale 1ns/1fs -Wno-fatal \
    -DGATVO_CTRL_ICG_MODEL -I"$PARAMS" --top-module tb_gatvo_ctrl \
    -Mdir "$OUT/obj_bench" -o tb_gatvo_ctrl \
    "$ROOT/tests/logic/tb_gatvo_ctrl.sv" "$MODEL" "$RTL" \
    > "$OUT/logic_bench.build.log" 2>&1 \
    || { tail -n 20 "$OUT/logic_bench.build.log" >&2; die "the bench did not build (Verilator)"; }
"$OUT/obj_bench/tb_gatvo_ctrl" > "$OUT/logic_bench.log" 2>&1 \
    || { tail -n 20 "$OUT/logic_bench.log" >&2; die "the bench's run failed"; }
for name in failures checks requests; do figure "$name" "$OUT/logic_bench.log"; done

# 2. the reset test in Icarus
iverilog -g2012 -DGATVO_CTRL_ICG_MODEL -o "$OUT/tb_reset.vvp" \
    "$ROOT/tests/logic/tb_reset.sv" "$RTL" > "$OUT/logic_reset.build.log" 2>&1 \
    || { cat "$OUT/logic_reset.build.log" >&2; die "the reset test did not build (Icarus)"; }
vvp -n "$OUT/tb_reset.vvp" > "$OUT/logic_reset.log" 2>&1 \
    || { tail -n 20 "$OUT/logic_reset.log" >&2; die "the reset test's run failed"; }
figure unknown_outputs "$OUT/logic_reset.log"

grep '^FAIL ' "$OUT/logic_bench.log" >&2 || true
grep -E '^[a-z_0-9]+ = -?[0-9.eE+-]+$' "$OUT/logic_bench.log"
grep -E '^[a-z_0-9]+ = -?[0-9.eE+-]+$' "$OUT/logic_reset.log"
