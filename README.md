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

RESULTS_TABLE

## Set-up and the two commands

On a machine of the project's kind (ngspice 45, the SKY130 kit under
`$PDK_ROOT`, Python 3.11 or newer and the sign-off command `signoff`):

    make          # the main job: the whole macro at tt, its frequencies (osc bench)
    make test     # what CI runs (.ci/run): tables, pytest, signoff run, pending list

`.ci/run` installs what the project uses (`pip install -e '.[test]'`:
numpy and pytest; `make` and `patch` from Debian if missing) and calls
`make test`. `make review` runs the design-review benches that stand
outside CI; `make tables` writes the gm/ID and delay tables to
`build/tables/`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace
(`signoff help`). `make test` runs `signoff run` whole on each
configuration in `signoff/` (here `signoff/gatvo.toml`, which includes an
unchanged copy of the locked limits, `signoff/gatvo.limits.toml`). The last
line of its output is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
each row with its figure and reason; the project is at SIGNOFF OPEN.

## Layout of the repository

| folder | what |
|---|---|
| `ip/` | the macro, one block a file |
| `benches/` | plain ngspice decks, one a bench; `benches/lib/` the fixture (sources, loads, noise), the 400 MHz trim search and one frequency run, included by the decks |
| `benches/blocks/` | block-level bench of the converter |
| `benches/scratch/` | diagnostic decks used in design (ideal elements for diagnosis only), named in docs |
| `gatvo/` | `measure.py` (edges, jitter, duty, Sv), `gmid.py` (sizing tables) |
| `tests/` | pytest tests of the measurement code; `tests/faults/` planted faults; `tests/cases/review/` patches for the design-review runs |
| `signoff/` | configuration, the locked limits' copy, the pending list |
| `docs/` | design notes, the review table, attempt records |
| `tables/` | a small generated table (its first line names its generator) |

## Bench costs

BENCH_COSTS
