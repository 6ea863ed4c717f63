# Review table

One line for each finding of the design review of the plan (DR1 to DR12),
with the run or test that shows it and its state: **shown** (the run was
made and shows what the finding asks), **failing** (the run was made and
the design does not yet do what the finding asks), **not yet run**. Runs
are of 2026-12-25 on this project's circuits as committed with this file;
`signoff sim` runs name their bench and corner. The cases of the second
review of the plan are in doc/design_review.rst.

| id | finding, in short | run or test | what it gave | state |
|---|---|---|---|---|
| DR1 | bands must cover the corner spread | `tune` at tt, ss_cold, ff_hot (whole `signoff run`, and single runs `signoff sim signoff/gatvo.toml tune --corner C`) | both ends of all eight bands at each corner; chosen bands: tt 3 (324 / 556 MHz at 0.7 / 1.2 V), ss_cold 1 (282 / 494), ff_hot 7 (297 / 513); margins round 380..420 MHz 1.17, 1.18, 1.22 (single runs) | shown |
| DR2 | the 5T OTA's inputs at vbp everywhere; a floor on Ioff | `make review`: `headroom --schematic` at tt, ss_cold, ff_hot, V_CTRL 0.4 to 1.2 V | replica low level - vbp: -5 to 10 mV (tt), 0 to 9 mV (ss_cold), -14 to 9 mV (ff_hot); OTA tail Vsd - Vdsat: +112 to +232 mV (tt), +86 to +196 (ss_cold), +182 to +309 (ff_hot). The first cut had -283 mV at tt (design notes) | shown |
| DR3 | v2i device and tails short of headroom at ss_cold | `headroom --schematic --corner ss_cold --at vdd=1.52,1.62` | v2i Vds - Vdsat at V_CTRL 1.2 V: 103 mV (1.62 V), 7.5 mV (1.52 V); ring tail node at the balanced operating point: 59 to 85 mV (1.62 V), 42 to 63 mV (1.52 V): the ring's tails are in triode there | failing (ring tails) |
| DR4 | the trim can fail silently | `make review`: copies with the band unit x3 (osc at ss_cold) and x1/3 (osc at ff_hot) | x1/3 at ff_hot: no band brackets 380..420 MHz, `trim_ok = 0`, and no other figure: function, function_typical and clock_follows_ring all have no value. x3 at ss_cold: the trim still succeeds (band 0, which has no unit switched in; fdiv 198.5 MHz), so this design needs the x1/3 case to show the failure | shown |
| DR5 | start-up from an exact equilibrium is numerical | `make review`: `startnum` at tt (reltol 1e-4 and 1e-6); pytest `tests/test_measure.py` (refusal of 1 uV of noise) | start 41.16 ns and 41.32 ns after en: 0.06 of a period apart; the pytest case passes (measure refuses the trace) | shown |
| DR6 | the offset reference's start-up is never shown | `startup` at every corner (prints the reference's voltage after each start against a known-good run); `make review`: copy with the start-up device's gate on VSS, startup at ss_cold | unpatched: swing_ratio 0.991 (tt), 0.999 (ss_cold), reference within 0.0002% of the known-good run after every start; the copy: reference error 100% (it never starts after en), swing_ratio withheld, startup_reference missed | shown |
| DR7 | the loop bench can't see a wrong sign or a railed loop | planted fault `tests/faults/ota_inputs_swapped.patch` (signoff's faults check); a copy with it run by hand: `loop` at tt | the copy: dc phase 90 to 180 deg, no crossover at any V_CTRL, `loop_ok = 0` and no pm_deg; unpatched: PM 75.0 (tt), 79.0 (ss_cold), 75.4 (ff_hot) deg | shown |
| DR8 | monotonic and kvco_positive read numerical noise | `tune` prints its resolution (`repeat_diff_mhz`: the 0.7 V point run again on its own) and each step (`stair_mhz_atK`) | tt: 0.31 MHz before the settle fix; ss_cold: repeat_diff 0.063 MHz, but two runs differing only in the first step's length read 0.45 V 0.50 MHz apart (docs/attempts/monotonic.md, 2026-12-25): below 0.55 V the ring runs on the offset current alone and the steps' rise is within the noise of the reading | failing |
| DR9 | little loop gain left at 25 MHz | `make review`: `ripple` at tt (.ac on the supply source); `jitter` at every corner | per volt of supply at 25 MHz: vbn 27.9 mV, VDD - vbp 30.8 mV, replica low level - vbp 27.3 mV (dc: 5.4, 9.9, 12.8 mV); jitter at tt 126.7 ps (limit 25): the biases are quiet, and the supply reaches the frequency through the ring's tails (supply-sensitivity attempts); in the CI run of 2026-12-25: 303.6 ps at ss_cold, 93.0 ps at ff_hot | failing |
| DR10 | Cbp breaks wake; the preset | `wake` at every corner; `make review`: copies with Cbp 2, 4, 10 pF, wake at tt (2026-12-25) | t_settle at tt: 74.2 ns with the design's 1 pF (single run), 77.6 ns (2 pF), 89.3 ns (4 pF); 10 pF: 164.4 ns at 0.7 V, 117.3 ns at the setting, 72.6 ns at 1.2 V, and the figure is withheld because fewer than 20 settled periods follow the 0.7 V point in the 220 ns after en. Wake slows with Cbp as the plan warned; at ss_cold the 1 pF design misses (117.1 ns, pending). The preset of vbp and vbn is not built (pending `enable-preset`) | failing (ss_cold; preset not built) |
| DR11 | the CI time budget | the whole CI run (`.ci/run` on a fresh clone, 2026-12-25) and each bench's core-minutes (`tools/bench_costs.py`) | 33.0 minutes whole, `signoff run` about 31 of them; 207 core-minutes of benches against the plan's 92 for the same benches (README, bench costs). The first whole run took 44.5 minutes (284 core-minutes) before the trim ran only the bands its rule needs | failing (over the 30-minute aim; pending `ci-time`) |
| DR12 | the logic's clock and the converter at the fastest setting | `tune` prints `fmax_b0_1v2_mhz`; `osc` runs band 0 at 1.2 V at every corner and withholds fdiv_mhz unless clk and clk_div2 follow | f at band 0, 1.2 V: 1002 (tt), 652 (ss_cold), 1334 (ff_hot) MHz (tune, single runs). osc in the CI run of 2026-12-25: at that setting the ring ran 1004.8 (tt), 652.4 (ss_cold), 1336.1 (ff_hot) MHz, clk followed and clk_div2 ran at half; worst difference over both settings 0.0073% (ss_cold; project row clock_follows_ring, limit 0.2%) | shown |
