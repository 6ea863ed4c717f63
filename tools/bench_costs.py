"""Core-minutes of each bench in one `signoff run`, from its run logs.

Usage: python3 tools/bench_costs.py [RUN_FOLDER]   (default build/signoff/gatvo)

Each run of a deck (one corner, or one mismatch sample) is one ngspice
process on one thread. Its time is taken from its files: the deck (run.sp)
is written as the run starts and the log (run.log) last written as it
ends; a post script's time is not counted. A command bench (the model,
logic and flow benches) is timed from its command line (command.log.cmd,
written as it starts) to its log (command.log); the flow bench's OpenROAD
runs two threads, so its figure is wall time, not core time. These are
wall-clock seconds,
so they read as core-minutes only when the run had its core to itself
(signoff runs no more simulations at once than the machine has cores).
Runs that a planted fault makes in its copy are not in this folder and
not counted.
"""
import sys
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gatvo")
    logs = sorted(root.glob("spec/*/*/run.log")) + sorted(root.glob("spec/*/*/command.log"))
    if not logs:
        sys.exit(f"no run logs under {root}/spec")
    costs = {}
    for log in logs:
        deck = log.with_name("run.sp" if log.name == "run.log" else "command.log.cmd")
        if not deck.exists():
            sys.exit(f"{deck}: missing, so the run's start is unknown")
        bench = log.parent.parent.name
        runs, seconds = costs.get(bench, (0, 0.0))
        costs[bench] = (runs + 1, seconds + log.stat().st_mtime - deck.stat().st_mtime)
    print("| bench | runs | core-minutes |")
    print("|---|---|---|")
    for bench, (runs, seconds) in sorted(costs.items()):
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in costs.values())
    print(f"| all | {sum(runs for runs, _ in costs.values())} | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
