# Gatvo

Gatvo is a 400 MHz replica-biased differential ring VCO, a hard macro in
SKY130 (1.8 V devices) for the clock multiplier of a duty-cycled wearable
SoC. It runs from 1.62 to 1.98 V over -20 to 85 C, must settle within
100 ns of enable, and must ride out the ripple of an on-chip buck. It is
hand-written ngspice SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po
and cap_mim_m3_1, with sky130_fd_sc_hd cells for the divider and the
enable timing. Its technique is Maneatis replica biasing: the swing is
held to the loads' own bias, so frequency follows current.

Every block exists as transistors, the ring is drawn (a gdstk script) and
passes DRC and LVS, and every row of the table runs with the extracted
ring and the other blocks as schematic. The verdict is SIGNOFF OPEN: the
rows not met and the parts not built stand in `signoff/pending` with
their figures and reasons.

## Block diagram

```
 V_CTRL --10k-->+----------------------+ vbp (Cbp 2 pF to VDD)  +--------------------+
 (0.4..1.2 V)   | v2i                  |----------------------->| replica_bias       |
                | self-cascoded nfet,  |          |             | 1/4-scale half     |
                | degenerated; offset  |          |             | cell + 5T pmos OTA |
                | from a weak-inversion|          |             | -> vbn (Cbn 2 pF); |
                | beta multiplier; all |          |             | vcas for the tail  |
                | into a diode replica |          |             | cascodes           |
                | of the loads; preset |          |             +---------+----------+
                | copies (8x) in pre   |          v vbp      vbn, vcas    |
                +----------------------+  +-----------------------------v---------+
   b0 b1 b2 (static) -------------------->| ring: 4 symmetric-load cells,          |
                                          | cascoded tails with a MIM on each tail |
                                          | node, pairs in an isolated p-well,     |
                                          | crossed link 4 -> 1; 3-bit MIM band    |
                                          | bank on the 8 nodes (drawn)            |
                                          +---------------+------------------------+
                                              outp/outn   | (stage 4)
                                                          v
                                          +----------------------------------------+
                                          | cml2cmos: two 5T amplifiers, a         |
                                          | tracking inverter chain -> clk;        |
                                          | dfrbp_1 /2 -> clk_div2                 |
                                          +----------------------------------------+
   en ----> enable: enb; collapses the tails (vbn to VSS) and holds the loads
            off (vbp to VDD) in sleep; on wake an RC window pre (about 50 ns)
            switches in the v2i's preset copies and the OTA's boost current
```

One block a file in `ip/`: `v2i.sp`, `replica_bias.sp`, `ring.sp`
(with `delay_cell.sp`), `cml2cmos.sp`, `enable.sp`, and the top `gatvo.sp`
(ports `VDD VSS vctrl en b0 b1 b2 outp outn clk clk_div2`). Band code 0 is
the fastest, 7 the slowest. The drawn ring: `layout/ring.py`
(doc/layout-notes.md, `doc/ring_layout.png`).

## Results

From the CI run of 2026-12-26: `.ci/run` (that is, `make test`) with an
empty HOME on a fresh clone of commit a1e3f61, signoff 1.6c, 42.2 minutes
on this 8-core machine (the same table as the run on b63ec15). This is
signoff's `build/signoff/gatvo/spec/table.md` of that run, unedited.
Every row simulates the ring's extracted layout with the other blocks as
schematic: the status column reads "on the schematic", and signoff's
notes name the blocks simulated from their netlists, all but the ring.
The verdict was SIGNOFF OPEN for `signoff/gatvo.toml` and SIGNOFF PASS
for `signoff/ring.toml`; each row not met, and each part not built,
stands in `signoff/pending` with its figure and reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T1: frequency at V_CTRL = 0.7 V in the chosen band | at most 380 | 323.8 | MHz | ff_hot | 186.31 | 323.8 | met on the schematic |
| T1: frequency at V_CTRL = 1.2 V in the chosen band | at least 420 | 751.03 | MHz | ss_cold | 751.03 | 832.06 | met on the schematic |
| T1: least K_VCO between successive V_CTRL points from 0.7 to 1.2 V, chosen band (positive: at least the bench's 1 MHz/V resolution) | at least 1 | 847.98 | MHz/V | ss_cold | 847.98 | 955.62 | met on the schematic |
| T1: least frequency rise between successive V_CTRL points from 0.4 to 1.2 V, chosen band | at least 0 | -0.039438 | MHz | ss_cold | -0.039438 | 2.9875 | missed on the schematic |
| T2: (fmax - fmin)/fc over VDD 1.62 to 1.98 V at the 400 MHz setting | at most 3 | 2.6511 | % | ss_cold | 2.4439 | 2.6511 | met on the schematic |
| T3: period-jitter sigma, 100 mV peak of 25 MHz supply ripple through a real source impedance, ten ripple periods | at most 25 | 155.93 | ps | ss_cold | 117.05 | 155.93 | missed on the schematic |
| T3: adjacent-period jitter sigma, printed with no limit | no limit | 50.519 | ps | tt | 45.891 | 61.343 | measured on the schematic (stretch) |
| T4: from enable to a period within 1% of its settled value | at most 100 | 110.83 | ns | ss_cold | 62.252 | 110.83 | missed on the schematic |
| T5: duty cycle at the 400 MHz CMOS output, untrimmed, every mismatch sample at every corner | at least 45, at most 55 | 53.51 | % | ff_hot sample 8 | 49.09 | 53.51 | met on the schematic |
| T6: supply current at the 400 MHz setting | at most 3.5 | 1.8599 | mA | tt | 1.8599 | 1.8599 | met on the schematic |
| T7: supply current with en low | at most 2 | 0.50279 | uA | ff_hot | 0.50279 | 0.50279 | met on the schematic |
| S1: phase noise at 1 MHz offset, an estimate from .noise densities and a charge-injection impulse sensitivity function | at most -100 | -89.331 | dBc/Hz | ss_cold | -91.953 | -89.331 | missed on the schematic (stretch) |
| S2: magnitude of the temperature coefficient over -20 to 85 C at fixed band and V_CTRL | at most 600 | 3326 | ppm/C | tt | 2934.5 | 3326 | missed on the schematic (stretch) |
| The whole macro at the 400 MHz setting: the divided clock | at least 198, at most 202 | 200.13 | MHz | tt | 200.13 | 200.13 | met on the schematic |
| The whole macro at the 400 MHz setting, every corner: the divided clock | at least 198, at most 202 | 200.13 | MHz | tt | 199.88 | 200.13 | met on the schematic |
| Least phase margin of the replica-bias loop over V_CTRL 0.4 to 1.2 V | at least 60 | 62.087 | deg | ff_hot | 62.087 | 66.399 | met on the schematic |
| From collapsed tails and from a supply ramp, with no initial condition: least differential swing of the four stages 90 to 100 ns after start, over its settled value | at least 0.9 | 0.99119 |  | ff_hot | 0.99119 | 0.9999 | met on the schematic |
| Largest frequency difference between the real-number model and the transistors at points held out of its fit | at most 2 |  | % |  |  |  | not measured |
| Failed checks of the logic's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| clk against the ring, and clk_div2 against half of it, over the same 20 ring periods, at the 400 MHz and the fastest setting: worst difference | at most 0.2 | 0.007843 | % | ss_cold | 0.0033178 | 0.007843 | met on the schematic |
| Offset reference's current (its resistor's voltage) at the end of each start against a known-good run: worst difference | at most 2 | 0.019709 | % | ss_cold | 0.0020857 | 0.019709 | met on the schematic |
| Each mismatch sample at the 400 MHz setting, from the balanced start (the bench's lib/balanced.inc): 1 when the ring has started and grown to its settled swing (least whole-period differential swing from 75 ns at least 0.9 of the mean of the run's last four periods); every sample must start. No value where the trim found no setting | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Each mismatch sample at the 400 MHz setting: the replica's low level less vbp, averaged over whole ring periods. At most 15 mV either way, 3% of a 0.5 V single-ended swing (VDD - vbp): room for the OTA's offset under mismatch and the loop's finite dc gain, which gave -5.6 to +8.7 mV over the 21 samples that started at the three corners (runs of 2026-12-25) | at least -15, at most 15 | -10.59 | mV | ff_hot sample 10 | -10.59 | 6.159 | met on the schematic |
| Each mismatch sample at the 400 MHz setting: clk's duty less the ring's own differential duty, the error that the converter's crossing offset adds, in points of the period. At most 3 points either way: T5 allows 5, and the ring's own duty under mismatch took up to 1.4 of them (48.6 to 51.0% over the same 21 samples), so 3 for the converter leaves room; the converter gave -1.7 to +2.0 | at least -3, at most 3 | 3.504 | % | ff_hot sample 8 | -1.217 | 3.504 | missed on the schematic |

In short: the macro runs at 400 MHz at all three corners (the divided
clock at 199.9 to 200.1 MHz) and its converter and divider follow the
ring up to its fastest setting (767 to 1476 MHz); the tuning range (T1's
ends and K_VCO), supply sensitivity (T2, 2.4 to 2.7%), duty in every
mismatch sample (T5), supply current (T6, 1.86 mA), power-down current
(T7), the replica loop's phase margin and start-up are met, and every
mismatch sample starts. Not met: period jitter under 25 MHz ripple (T3,
117 to 156 ps against 25), wake at ss_cold (T4, 110.8 ns against 100),
T1's monotonic rise at ss_cold between 0.40 and 0.45 V (-0.039 MHz,
within the reading's noise), and the project's converter-offset row in
one mismatch sample; each has its attempts and analysis in
`doc/attempts/` or the design notes. The stretch rows S1 and S2 are
missed. The model, logic and flow rows are not built yet. Design notes:
`doc/design-notes.md`; the review table with every finding's run and
state: `doc/design_review.rst`; the crossings: `doc/crossings.md`.

The planted faults, each a patch that signoff's faults check applies to a
copy of the project: `tests/faults/ota_inputs_swapped.patch` (the replica
OTA's inputs swapped; loop_phase_margin), `tests/faults/divider_d_on_q.patch`
(the divider's D on Q; function_typical) and, in `signoff/ring.toml`,
`tests/faults/band_unit_via_missing.patch` (a band unit's via left out of
the layout; LVS).

## Set-up and the two commands

On a machine of the project's kind (ngspice 45, Magic, netgen and KLayout,
the SKY130 kit under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off
command `signoff`):

    make          # the main job: the whole macro at tt, its frequencies (osc bench)
    make test     # what CI runs (.ci/run): tables, pytest, the ring's layout, signoff run, pending list

Each does its own set-up on a fresh clone: the project's Python packages
(`pip install -e '.[test]'`: numpy, gdstk and pytest, once a clone) and
the drawn ring (`build/gds/ring.gds`) before any run that needs them.
`.ci/run` also installs `make` and `patch` from Debian if missing, fails
at once if ngspice, Magic, netgen, KLayout or `signoff` is missing (the
machine provides them; no package registry carries `signoff`), and calls
`make test`.
`make layout` draws the ring (`build/gds/ring.gds`, never committed) and
`make layout-png` its picture; `make review` runs the design-review runs
that stand outside CI (`make review-bias` their bias benches alone);
`make crossings` runs each block's shortest bench at the four crossings,
outside CI (`benches/crossings.toml`), and writes the table of
`doc/crossings.md`; `make bands` prints both ends of all eight bands at
each corner; `make tables` writes the gm/ID and delay tables to
`build/tables/`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace
(`signoff help`). `make test` runs `signoff run` whole on each
configuration in `signoff/`: `signoff/gatvo.toml`, which includes an
unchanged copy of the locked limits, `signoff/gatvo.limits.toml`, and
simulates the ring's extracted layout with the other blocks as schematic
(with its two planted circuit faults); and `signoff/ring.toml`, the drawn
ring's DRC (Magic and KLayout), LVS (netgen), one row on the ring alone
and its planted layout fault. The last line of each run is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, each row with its figure and
reason; the project is at SIGNOFF OPEN, and CI prints the pending list
after the runs.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the macro, one block a file |
| `layout/` | `ring.py`, the ring's gdstk layout; `ring_png.py`, its picture (doc/layout-notes.md) |
| `benches/` | plain ngspice decks, one a bench; `benches/lib/` the fixture (sources, loads, noise), the ring's balanced start, the 400 MHz trim and one frequency run, included by the decks; `benches/crossings.toml` the four crossings |
| `benches/blocks/` | the converter's block bench |
| `benches/scratch/` | `sweep0.sp`, a diagnostic deck with ideal sources that a design note names (no bench, no row) |
| `gatvo/` | `measure.py` (edges, jitter, duty, per-sample start and regulation, Sv), `gmid.py` (sizing tables) |
| `tests/` | pytest tests of the measurement code, of ngspice's reused measure names and of the tools; `tests/faults/` the planted faults; `tests/cases/review/` patches for the design-review runs |
| `signoff/` | the configurations, the locked limits' copy, the pending list |
| `doc/` | design notes, layout notes, crossings, the review table (`design_review.rst`), attempt records (`doc/attempts/`) |
| `tables/` | a small generated table (its first line names its generator) |
| `tools/` | `bench_costs.py` (the benches' core-minutes in a run), `crossings_table.py` (doc/crossings.md's tables), `node_wiring.py` (each ring node's wiring in the extracted ring) |

## Bench costs

Core-minutes of each bench in that CI run (`python3 tools/bench_costs.py`
on its `build/signoff/gatvo`: wall time of each ngspice run, one thread
each, no more runs at once than cores), against the plan's estimate:

| bench | runs | core-minutes | plan (core-minutes a run x runs) |
|---|---|---|---|
| duty | 30 | 69.0 | 1 x 30 = 30 |
| jitter | 3 | 12.1 | 3 x 3 = 9 |
| loop | 3 | 0.4 | 0.3 x 3 = 0.9 |
| osc | 3 | 11.3 | 1 x 3 = 3 |
| pd | 1 | 3.1 | 0.5 x 1 = 0.5 |
| pn | 3 | 6.8 | 4 x 3 = 12 |
| power | 1 | 3.3 | 1 x 1 = 1 |
| startup | 3 | 34.7 | 2 x 3 = 6 |
| supply | 3 | 13.5 | 2 x 3 = 6 |
| tc | 3 | 10.6 | 2 x 3 = 6 |
| tune | 3 | 44.6 | 4 x 3 = 12 |
| wake | 3 | 26.2 | 2 x 3 = 6 |
| all | 59 | 235.6 | 92.4; the plan's total, about 160, also holds the model, logic and flow benches |

The whole CI run took 42.2 minutes (aim: 30): the sizing tables
1.5 minutes, pytest 2 s, the layout 1 s, `signoff run signoff/gatvo.toml`
the rest but for `signoff/ring.toml` (about 1 minute). Both figures are
over their aims, and `signoff/pending` says so (key `ci-time`): every
bench and each of the 30 duty samples runs its own 400 MHz trim, on a
macro whose extracted ring holds 320 devices; on a 2-core machine CI would
not end inside its 120 minutes. What was tried is in the design notes
("Benches: 236 to 270 core-minutes on the extracted ring").
