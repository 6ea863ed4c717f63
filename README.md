# Gatvo

Gatvo is a 400 MHz replica-biased differential ring VCO, a hard macro in
SKY130 (1.8 V devices) for the clock multiplier of a duty-cycled wearable
SoC. It runs from 1.62 to 1.98 V over -20 to 85 C, must settle within
100 ns of enable, and must ride out the ripple of an on-chip buck. It is
hand-written ngspice SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po
and cap_mim_m3_1, with sky130_fd_sc_hd cells for the divider and logic.
Its technique is Maneatis replica biasing: the swing is held to the
load's own bias, so frequency follows current.

This is a first cut: every block exists as transistors, the whole macro
runs at 400 MHz at the typical corner, and every row of the specification
has a bench. Several rows are not met yet; they stand in `signoff/pending`
with their figures.

## Block diagram

```
 V_CTRL --10k-->+-----------------+  vbp (Cbp to VDD)  +------------------+
 (0.4..1.2 V)   | v2i             |------------------->| replica_bias     |
                | degenerated     |         |          | 1/4 half cell    |
                | nfet, 1:4 mirror|         |          | + 5T pmos OTA    |
                | + beta-mult.    |         |          | -> vbn (Cbn)     |
                | offset current  |         |          +---------+--------+
                | into a diode    |         v  vbp         vbn   |
                | load replica    |  +--------------------------v-------+
                +-----------------+  | ring: 4 symmetric-load cells,   |
   b0 b1 b2 (static) --------------->| crossed link 4 -> 1,            |
                                     | 3-bit MIM band bank on 8 nodes  |
                                     +----------------+----------------+
                                          outp/outn   | (stage 4)
                                                      v
                                     +---------------------------------+
                                     | cml2cmos: two 5T amplifiers,    |
                                     | inverters -> clk;               |
                                     | dfrbp_1 /2 -> clk_div2          |
                                     +---------------------------------+
   en ----> enable: enb, collapses the tails (vbn to VSS), holds the
            loads off (vbp to VDD); every bias current is cut by en/enb
```

One block a file in `ip/`: `v2i.sp`, `replica_bias.sp`, `ring.sp`
(with `delay_cell.sp`), `cml2cmos.sp`, `enable.sp`, and the top `gatvo.sp`
(ports `VDD VSS vctrl en b0 b1 b2 outp outn clk clk_div2`). Band code 0 is
the fastest, 7 the slowest.

## Results

From the CI run of 2026-12-25: `.ci/run` (that is, `make test`) on a
fresh clone of commit 083df7b, signoff 1.6c, 33.0 minutes on this 8-core
machine. This is signoff's `build/signoff/gatvo/spec/table.md` of that run,
unedited. Every row is judged on the schematic (that commit had no drawn
ring); the verdict was SIGNOFF OPEN: each row not met, and each part not
built, stands in `signoff/pending` with its figure and reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T1: frequency at V_CTRL = 0.7 V in the chosen band | at most 380 | 323.1 | MHz | tt | 281.06 | 323.1 | met on the schematic |
| T1: frequency at V_CTRL = 1.2 V in the chosen band | at least 420 | 494.07 | MHz | ss_cold | 494.07 | 556.43 | met on the schematic |
| T1: least K_VCO between successive V_CTRL points from 0.7 to 1.2 V, chosen band (positive: at least the bench's 1 MHz/V resolution) | at least 1 | 399.7 | MHz/V | ss_cold | 399.7 | 428.95 | met on the schematic |
| T1: least frequency rise between successive V_CTRL points from 0.4 to 1.2 V, chosen band | at least 0 | -0.28597 | MHz | ss_cold | -0.28597 | 2.6137 | missed on the schematic |
| T2: (fmax - fmin)/fc over VDD 1.62 to 1.98 V at the 400 MHz setting | at most 3 | 37.15 | % | ss_cold | 9.0353 | 37.15 | missed on the schematic |
| T3: period-jitter sigma, 100 mV peak of 25 MHz supply ripple through a real source impedance, ten ripple periods | at most 25 | 303.6 | ps | ss_cold | 92.981 | 303.6 | missed on the schematic |
| T3: adjacent-period jitter sigma, printed with no limit | no limit | 49.394 | ps | tt | 36.037 | 124.15 | measured on the schematic (stretch) |
| T4: from enable to a period within 1% of its settled value | at most 100 | 119.44 | ns | ss_cold | 40.238 | 119.44 | missed on the schematic |
| T5: duty cycle at the 400 MHz CMOS output, untrimmed, every mismatch sample at every corner | at least 45, at most 55 |  | % |  |  |  | not measured |
| T6: supply current at the 400 MHz setting | at most 3.5 | 0.93724 | mA | tt | 0.93724 | 0.93724 | met on the schematic |
| T7: supply current with en low | at most 2 | 0.15734 | uA | ff_hot | 0.15734 | 0.15734 | met on the schematic |
| S1: phase noise at 1 MHz offset, an estimate from .noise densities and a charge-injection impulse sensitivity function | at most -100 | -85.403 | dBc/Hz | ss_cold | -87.567 | -85.403 | missed on the schematic (stretch) |
| S2: magnitude of the temperature coefficient over -20 to 85 C at fixed band and V_CTRL | at most 600 | 1840.6 | ppm/C | ss_cold | 542.54 | 1840.6 | missed on the schematic (stretch) |
| The whole macro at the 400 MHz setting: the divided clock | at least 198, at most 202 | 200.14 | MHz | tt | 200.14 | 200.14 | met on the schematic |
| The whole macro at the 400 MHz setting, every corner: the divided clock | at least 198, at most 202 | 200.14 | MHz | tt | 200.01 | 200.14 | met on the schematic |
| Least phase margin of the replica-bias loop over V_CTRL 0.4 to 1.2 V | at least 60 | 74.804 | deg | ff_hot | 74.804 | 79.277 | met on the schematic |
| From collapsed tails and from a supply ramp, with no initial condition: least differential swing of the four stages 90 to 100 ns after start, over its settled value | at least 0.9 | 0.99148 |  | tt | 0.99148 | 0.99987 | met on the schematic |
| Largest frequency difference between the real-number model and the transistors at points held out of its fit | at most 2 |  | % |  |  |  | not measured |
| Failed checks of the logic's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| clk against the ring, and clk_div2 against half of it, over the same 20 ring periods, at the 400 MHz and the fastest setting: worst difference | at most 0.2 | 0.0073015 | % | ss_cold | 0.0024401 | 0.0073015 | met on the schematic |
| Offset reference's current (its resistor's voltage) at the end of each start against a known-good run: worst difference | at most 2 | 0.00031958 | % | ss_cold | 0.00018208 | 0.00031958 | met on the schematic |

In short: the macro runs at 400 MHz at all three corners (the divided
clock at 200.0 to 200.1 MHz), its tuning range (T1 ends and K_VCO), supply
current, power-down current, replica-loop phase margin and start-up
(without mismatch) are met; the stretch rows S1 and S2 are missed; not yet
met are T1's monotonic rise at ss_cold, supply sensitivity (T2), period
jitter (T3), wake at ss_cold (T4), and duty (T5) at ss_cold, where the
ring fails to start at the setting in 8 of 10 mismatch samples
(doc/design-notes.md). The model, logic and flow rows are not built yet.

## Set-up and the two commands

On a machine of the project's kind (ngspice 45, the SKY130 kit under
`$PDK_ROOT`, Python 3.11 or newer and the sign-off command `signoff`):

    make          # the main job: the whole macro at tt, its frequencies (osc bench)
    make test     # what CI runs (.ci/run): tables, pytest, signoff run, pending list

`.ci/run` installs what the project uses (`pip install -e '.[test]'`:
numpy, gdstk and pytest; `make` and `patch` from Debian if missing; it
checks that Magic, netgen and KLayout are there) and calls `make test`.
`make layout` draws the ring (`build/gds/ring.gds`); `make review` runs the
design-review benches that stand outside CI (`make review-bias` its bias
benches alone); `make crossings` runs each block's shortest bench at the
four crossings, outside CI (`benches/crossings.toml`), and writes the table
of `doc/crossings.md`; `make tables` writes the gm/ID and delay tables to
`build/tables/`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace
(`signoff help`). `make test` runs `signoff run` whole on each
configuration in `signoff/`: `signoff/gatvo.toml`, which includes an
unchanged copy of the locked limits, `signoff/gatvo.limits.toml`, and
simulates the ring's extracted layout with the other blocks as schematic;
and `signoff/ring.toml`, the drawn ring's DRC (Magic and KLayout), LVS
(netgen), one row on the ring alone and its planted layout fault. The
drawn ring follows the cascoded cell and passes `signoff/ring.toml`; its
nodes carry 22 to 28 fF of wiring each, and with it the macro finds no
400 MHz setting at tt yet (doc/layout-notes.md; `signoff/pending`, key
ring-wire-load). The last line of the output is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, each row with its figure and reason;
the project is at SIGNOFF OPEN.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the macro, one block a file |
| `benches/` | plain ngspice decks, one a bench; `benches/lib/` the fixture (sources, loads, noise), the 400 MHz trim search and one frequency run, included by the decks |
| `benches/blocks/` | block-level bench of the converter |
| `benches/scratch/` | `sweep0.sp`, a diagnostic deck with ideal sources that a design note names (no bench, no row) |
| `gatvo/` | `measure.py` (edges, jitter, duty, Sv), `gmid.py` (sizing tables) |
| `tests/` | pytest tests of the measurement code and of ngspice's reused measure names (`tests/cases/meas_reuse.sp`); `tests/faults/` planted faults; `tests/cases/review/` patches for the design-review runs |
| `signoff/` | configuration, the locked limits' copy, the pending list |
| `doc/` | design notes, the review table (`design_review.rst`), attempt records |
| `tables/` | a small generated table (its first line names its generator) |
| `layout/` | `ring.py`, the ring's gdstk layout; `ring_png.py`, its picture (doc/layout-notes.md) |
| `tools/` | `bench_costs.py`, the benches' core-minutes in a CI run; `node_wiring.py`, each ring node's wiring in the extracted ring |

## Bench costs

Core-minutes of each bench in that CI run (`python3 tools/bench_costs.py`
on its `build/signoff/gatvo`: wall time of each ngspice run, one thread
each, no more runs at once than cores), against the plan's estimate
(runs x core-minutes a run):

| bench | runs | core-minutes | plan |
|---|---|---|---|
| tune | 3 | 30.9 | 12 |
| supply | 3 | 14.3 | 6 |
| jitter | 3 | 11.5 | 9 |
| wake | 3 | 21.5 | 6 |
| duty | 30 | 64.2 | 30 |
| power | 1 | 2.7 | 1 |
| pd | 1 | 3.4 | 0.5 |
| osc | 3 | 12.9 | 3 |
| loop | 3 | 0.2 | 0.9 |
| startup | 3 | 25.2 | 6 |
| tc | 3 | 12.2 | 6 |
| pn | 3 | 7.9 | 12 |
| all | 59 | 206.9 | 92.4 (the plan's total, about 160, also holds the model, logic and flow benches) |

The whole CI run took 33.0 minutes (aim: 30): the sizing tables 1.5
minutes, pytest 2 s, `signoff run` about 31 minutes, of which the planted
faults 55 s. It is over its aim, and `signoff/pending` says why (key
`ci-time`): every bench first runs its own 400 MHz trim (two to five runs),
and startup, which signoff starts last, runs alone for its last 8 minutes.
The first whole run took 44.5 minutes (284 core-minutes) before the trim
ran only the bands that its rule needs (doc/design-notes.md).
