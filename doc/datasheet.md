# Gatvo: datasheet

The figure blocks (image and caption) between the `generated figure`
markers are written by `tools/datasheet.py` (`make datasheet-plots`, which
`make datasheet` calls after its runs); everything else in this file is
written by hand from the runs that it names.

## What it is

Gatvo is a 400 MHz differential ring VCO, a hard macro in SKY130 (1.8 V
devices: nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, and
sky130_fd_sc_hd cells) for the clock multiplier of a duty-cycled wearable
SoC. A source-degenerated converter turns V_CTRL (0.4 to 1.2 V) and a fixed
offset current into the load bias vbp; a replica-bias loop (a quarter-scale
half cell and a five-transistor OTA) sets the tail bias vbn so that the
replica's low level equals vbp (Maneatis replica biasing: the swing is held
to the loads' own bias, so frequency follows current); four symmetric-load
cells with cascoded tails and a 3-bit MIM band bank on every node make the
ring; a CML-to-CMOS converter gives `clk` and a kit flip-flop `clk_div2`.
With `en` low the tails collapse and every bias current is cut; on wake a
window of about 50 ns presets vbp and vbn. The ring is drawn (65.4 x
103.0 um, 6741 um2; the layout notes) and passes DRC and LVS; the other
blocks are schematic. The sign-off verdict is SIGNOFF OPEN: the rows marked
unmet below stand in the pending list with their figures.

## Pins

From the top netlist (`ip/gatvo.sp`, port order) and the plan's block
table (section 2). The benches drive and load every pin as listed under
"bench"; no other drive or load has been run.

| pin | direction | what | bench |
|---|---|---|---|
| `VDD` | supply | 1.62 to 1.98 V | from the source through 1 ohm |
| `VSS` | ground | | |
| `vctrl` | analog in | V_CTRL, 0.4 to 1.2 V; the frequency rises with it; it meets only gates (the converter and its wake copy) | through 10 kohm |
| `en` | digital in | high: running; low: asleep (tails collapsed, biases cut, divider reset); its rise starts the wake preset | a sky130_fd_sc_hd__buf_2 |
| `b0` `b1` `b2` | digital in, static | band code b0 + 2 b1 + 4 b2; a high pin switches that unit of every node's bank in; code 0 the fastest, 7 the slowest | a sky130_fd_sc_hd__buf_2 each |
| `outp` `outn` | analog out | ring stage 4, differential; its low level sits at vbp | unloaded but for the macro's own converter |
| `clk` | digital out | the ring's frequency, CMOS; high while en is low | a sky130_fd_sc_hd__buf_4 input and 20 fF |
| `clk_div2` | digital out | clk / 2 (sky130_fd_sc_hd__dfrbp_1), low while en is low | a sky130_fd_sc_hd__buf_4 input and 20 fF |

vbp, vbn and vcas are inner nets (Cbp 2 pF to VDD, Cbn 2 pF to VSS).

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| V_CTRL | 0.4 to 1.2 V |
| corners of every row | tt (tt, 1.8 V, 27 C); ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high); ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low) |
| crossings, run once outside CI | ss at 85 C and 1.62 V; ff at 85 C and 1.62 V; ss with resistors and capacitors low; ff with them high (the crossings document) |

The 400 MHz setting is found by each bench's own trim: the band with the
widest margin round 380 to 420 MHz, then V_CTRL. In the CI run below the
bands were 2 (tt), 0 (ss_cold) and 7 (ff_hot); at band 0 and V_CTRL 1.2 V
the ring ran at 1046.5 (tt), 767.3 (ss_cold) and 1476.3 MHz (ff_hot), and
clk and clk_div2 followed it (the review table, DR12).

## Results

Every figure is from the CI run of 2026-12-26: `.ci/run` (that is,
`make test`) with an empty HOME on a fresh clone of commit 9071b93,
signoff 1.6c (README, results: signoff's table of that run; its analog
rows are the same to the last digit as those of the earlier run on
a1e3f61). Every transistor row of that run simulates the ring's extracted
layout with the other blocks as schematic (signoff's status column says
"on the schematic"; its notes name every block but the ring as simulated
from its netlist), so the source column reads "extracted ring". The
model's row compares the model in Verilator with those transistors; the
logic's rows run the RTL, and the flow's the routed logic. Corners: tt,
ss_cold and ff_hot unless the row names fewer; "worst" is signoff's worst
against the limit.

| row | requirement | worst (where) | over the corners | source | state |
|---|---|---|---|---|---|
| T1 | f at V_CTRL 0.7 V in the chosen band at most 380 MHz | 323.8 MHz (ff_hot) | 186.31 to 323.8 MHz | extracted ring | met |
| T1 | f at V_CTRL 1.2 V in the chosen band at least 420 MHz | 751.03 MHz (ss_cold) | 751.03 to 832.06 MHz | extracted ring | met |
| T1 | least K_VCO over 0.7 to 1.2 V at least 1 MHz/V (the bench's resolution) | 847.98 MHz/V (ss_cold) | 847.98 to 955.62 MHz/V | extracted ring | met |
| T1 | least rise between successive V_CTRL points over 0.4 to 1.2 V at least 0 | -0.039438 MHz (ss_cold) | -0.039438 to 2.9875 MHz | extracted ring | **unmet**: -0.039 MHz between 0.40 and 0.45 V at ss_cold, under the reading's noise |
| T2 | supply sensitivity (fmax - fmin)/fc over 1.62 to 1.98 V at most 3% | 2.6511% (ss_cold) | 2.4439 to 2.6511% | extracted ring | met |
| T3 | period-jitter sigma, 100 mV peak of 25 MHz ripple, at most 25 ps | 155.93 ps (ss_cold) | 117.05 to 155.93 ps | extracted ring | **unmet**: 155.93 ps |
| T3 | adjacent-period jitter sigma, printed | | 45.891 to 61.343 ps | extracted ring | printed (no limit) |
| T4 | enable to a period within 1% of its settled value at most 100 ns | 110.83 ns (ss_cold) | 62.252 to 110.83 ns | extracted ring | **unmet**: 110.83 ns at ss_cold |
| T5 | duty at clk, untrimmed, every mismatch sample, 45 to 55% | 53.51% (ff_hot, sample 8) | 49.09 to 53.51% | extracted ring, 10 mismatch samples a corner | met |
| T6 | supply current at 400 MHz at most 3.5 mA (tt) | 1.8599 mA (tt) | | extracted ring | met |
| T7 | supply current with en low at most 2 uA (ff_hot) | 0.50279 uA (ff_hot) | | extracted ring | met |
| S1 | phase noise at 1 MHz at most -100 dBc/Hz, an **estimate** from .noise densities and an impulse sensitivity function (stretch) | -89.331 dBc/Hz (ss_cold) | -91.953 to -89.331 dBc/Hz | extracted ring's bias, a schematic copy of one cell for the density | **unmet** (stretch): -89.3 dBc/Hz, an estimate that overstates the noise: 96% of the density's power that it reads at 1 MHz is flicker noise (94% the input pair's), which its formula treats as white; its thermal part alone gives -104.3 dBc/Hz at tt (design review R10; "Phase noise" below) |
| S2 | temperature coefficient at fixed band and V_CTRL, at most 600 ppm/C (stretch) | 3326 ppm/C (tt) | 2934.5 to 3326 ppm/C | extracted ring | **unmet** (stretch): 3326 ppm/C |
| main function | clk_div2 at the 400 MHz setting, 198 to 202 MHz (tt) | 200.13 MHz (tt) | | extracted ring | met |
| main function | the same at every corner | 200.13 MHz (tt) | 199.88 to 200.13 MHz | extracted ring | met |
| stability | least phase margin of the replica loop over V_CTRL 0.4 to 1.2 V, at least 60 deg | 62.087 deg (ff_hot) | 62.087 to 66.399 deg | extracted ring | met |
| start-up | from collapsed tails and from a supply ramp: least swing 90 to 100 ns after start over its settled value, at least 0.9 | 0.99119 (ff_hot) | 0.99119 to 0.9999 | extracted ring | met |
| model | model against transistors at held-out points, at most 2% | 1.0811% (ss_cold) | 0.1969 to 1.0811% | the model in Verilator, fitted at the corner from block runs, against the whole macro with the extracted ring | met |
| project | the fitted model's band order: least f(band)/f(band + 1), at least 1 | 1.0447 (ff_hot) | 1.0447 to 1.06 | the model, fitted to the extracted ring | met |
| logic | failed checks of the logic's self-checking bench, at most 0 | 0 | | the RTL in Verilator around the model (tt parameters) | met |
| logic | unknown outputs after reset in Icarus, at most 0 | 0 | | the RTL in Icarus | met |
| flow | routing, DRC and antenna violations of the stock OpenROAD flow, at most 0 | 0 | | the routed logic | met |
| flow | worst setup slack, slow and fast Liberty each alone, 5% derate, at least 0 ns | +0.0219 ns | | the routed logic, OpenSTA | met |
| flow | worst hold slack, the same, at least 0 ns | +0.139 ns | | the routed logic, OpenSTA | met |
| project | the logic on transistors at the fastest setting: en's rise to ready's rise, at least 100 ns | 124.1 ns (ff_hot) | 124.1 to 256.15 ns | extracted ring, the logic's routed netlist as kit cells | met |
| project | the same run: clk_out's shortest half period over clk_div2's, at least 0.9 | 0.98163 (ss_cold) | 0.98163 to 0.99042 | extracted ring, the logic's routed netlist as kit cells | met |
| project | the same run: clk_out's last fall to en's fall, above 0 ns | 2.2822 ns (ff_hot) | 2.2822 to 4.3619 ns | extracted ring, the logic's routed netlist as kit cells | met |
| project | clk against the ring and clk_div2 against half of it, 400 MHz and fastest setting, at most 0.2% | 0.007843% (ss_cold) | 0.0033178 to 0.007843% | extracted ring | met |
| project | offset reference's current after each start against a known-good run, at most 2% | 0.019709% (ss_cold) | 0.0020857 to 0.019709% | extracted ring | met |
| project | every mismatch sample starts from the balanced state (1) | 1 (tt, sample 1) | 1 in every sample | extracted ring, 10 mismatch samples a corner | met |
| project | replica's low level less vbp, each mismatch sample, within 15 mV | -10.59 mV (ff_hot, sample 10) | -10.59 to 6.159 mV | extracted ring, 10 mismatch samples a corner | met |
| project | converter's added duty error, each mismatch sample, within 3 points | 3.504 (ff_hot, sample 8) | -1.217 to 3.504 | extracted ring, 10 mismatch samples a corner | **unmet**: 3.504 points in sample 8 at ff_hot |

In short: the macro runs at 400 MHz at every corner; tuning range,
supply sensitivity, duty, supply and power-down current, the loop's
phase margin and start-up are met; the model agrees with the
transistors within 1.08%; the logic's bench, reset test and flow are
clean, and on transistors it raises ready 124 ns or more after en and
gates whole clock pulses. Period jitter under 25 MHz ripple (T3), wake
at ss_cold (T4), T1's least rise at ss_cold and one mismatch sample's
converter duty error are not met; the stretch rows S1 and S2 are missed.
The pending list holds each with its reason, and the design notes and
attempt records hold what was tried.

## Curves

### Tuning curves (model)

<!-- generated figure: tuning -->
![tuning](tuning.png)

Tuning curves of bands 0, 1, 2, 3, 4, 5, 6, 7 at tt, ss_cold and ff_hot, each at its corner's own supply: lines from the real-number model (model/gatvo_vco.sv). Circles: the transistor points that the model bench compares it with, crosses the model at the same band, V_CTRL and VDD; each is labelled with its VDD, which may differ from the curves' (tt: 4 points, 0 of them at 1.8 V; ss_cold: 4 points, 1 of them at 1.62 V; ff_hot: 4 points, 1 of them at 1.98 V). Dashed: 380 and 420 MHz over V_CTRL 0.7 to 1.2 V (row T1). Source: the model; the circles, the model bench's transistor runs (the extracted ring, the other blocks schematic). Runs: the model's sweep, `make model-params model-sweep (the model bench at each corner, then python3 -m gatvo.model_sweep --corner tt --band 2)`: build/datasheet/model_tune.tt.csv (2026-12-26), build/datasheet/model_points.tt.csv (2026-12-26), build/datasheet/model_tune.ss_cold.csv (2026-12-26), build/datasheet/model_points.ss_cold.csv (2026-12-26), build/datasheet/model_tune.ff_hot.csv (2026-12-26), build/datasheet/model_points.ff_hot.csv (2026-12-26).
<!-- end generated figure: tuning -->

### Frequency against VDD

<!-- generated figure: supply -->
![supply](supply.png)

Frequency against VDD at the 400 MHz setting of each corner: band and V_CTRL trimmed at the corner's own VDD, then held while VDD takes five points from 1.62 to 1.98 V (the supply bench); Sv = (fmax - fmin)/fc, row T2. Source: extracted ring, the other blocks schematic. Runs: `signoff sim signoff/gatvo.toml supply --corner tt --out build/datasheet/supply.tt` (tt, 2026-12-26); `signoff sim signoff/gatvo.toml supply --corner ss_cold --out build/datasheet/supply.ss_cold` (ss_cold, 2026-12-26); `signoff sim signoff/gatvo.toml supply --corner ff_hot --out build/datasheet/supply.ff_hot` (ff_hot, 2026-12-26); design: ip/ of commit 07bd6ea 2026-12-26.
<!-- end generated figure: supply -->

### Period jitter against supply ripple (model)

<!-- generated figure: jitter -->
![jitter](jitter_ripple.png)

Period-jitter sigma against the supply ripple's peak amplitude (at 25 MHz) and against its frequency (at 100 mV), from the real-number model (14 of the 14 rows of its file lie on these two lines). Triangles: the transistors' jitter bench at 100 mV, 25 MHz over the three corners, worst 155.93 ps at ss_cold and least 117.05 ps, with the ring's extracted layout and the other blocks schematic, from the CI run of 2026-12-26 (`.ci/run` on commit 9071b93; README, results). Dashed: 25 ps, row T3. Source: the model; the triangles, the extracted ring. Runs: the model's sweep, `make model-params model-sweep (the model bench at each corner, then python3 -m gatvo.model_sweep --corner tt --band 2)`: build/datasheet/model_ripple.csv (2026-12-26; the file does not name its corner).
<!-- end generated figure: jitter -->

### Wake against Vbp decoupling and the replica loop's bandwidth

<!-- generated figure: wake -->
![wake](wake.png)

Wake time at tt (from en rising to the end of the last period more than 1% from the settled one; the wake bench's three points and t_settle, their worst) against Cbp, the decoupling of vbp to VDD, and against the replica loop's bandwidth, set by Cbn: the loop bench's least crossover frequency over V_CTRL 0.4 to 1.2 V on the same copy. Cbp: 1 pF 78.1 ns, 2 pF 80.9 ns, 4 pF 88.3 ns, 10 pF 109.5 ns. Cbn: 0.5 pF (crossover 25.5 MHz, PM 54.7 deg) 76.9 ns, 1 pF (crossover 20.9 MHz, PM 58.2 deg) 77.9 ns, 2 pF (crossover 15.4 MHz, PM 63.8 deg) 80.9 ns, 4 pF (crossover 10.0 MHz, PM 71.4 deg) 82.1 ns. Dashed: 100 ns, row T4. Source: the schematic (every block, the ring too), since a review copy holds no built layout; the design's own point is run on the schematic as well, so that all points compare (the extracted ring's wake at every corner is row T4 of the results). Runs: the design's own, `signoff sim signoff/gatvo.toml wake loop --schematic --corner tt --out build/datasheet/bias.tt` (tt, 2026-12-26); the copies, each the design with the patch of its name from tests/cases/review/ (a deliberate trial copy, never part of the product), made by the Makefile's review-copy: `signoff sim signoff/gatvo.toml wake --schematic --corner tt` (2026-12-26) on dr10_cbp_1pf, dr10_cbp_4pf, dr10_cbp_10pf; `signoff sim signoff/gatvo.toml wake loop --schematic --corner tt` (2026-12-26) on dr10_cbn_4pf, dr10_cbn_1pf, dr10_cbn_0p5pf; design: ip/ of commit 07bd6ea 2026-12-26.
<!-- end generated figure: wake -->

The trade, from these runs (2026-12-26, tt, every block schematic):
Vbp's decoupling sets the wake; the loop's bandwidth hardly does. The
worst point, V_CTRL 0.7 V, rises from 78.1 ns at Cbp 1 pF through 80.9
(the design's 2 pF) and 88.3 (4 pF) to 109.5 ns at 10 pF, about 3.5 ns a
picofarad, past the 100 ns of T4. Over Cbn 4 to 0.5 pF the loop's least
crossover goes from 10.0 to 25.5 MHz, and the wake only from 82.1 to
76.9 ns, while the loop's phase margin falls from 71.4 to 54.7 deg, under
the 60 deg that the sign-off asks from 1 pF down (58.2 deg). The
crossover moves 2.5 times for 8 times the Cbn, so other capacitance on
vbn (the tails' gates, its wire) shares that pole (not run apart). The
points at the setting and at 1.2 V move by about 1 ns with Cbn. The
design keeps Cbp and Cbn at 2 pF; its wake at ss_cold, 110.8 ns on the
extracted ring, misses T4 (the results), and these curves are at tt
only.

### Layout of the ring

![ring layout](ring_layout.png)

The drawn ring (`layout/ring.py`), written by `make layout-png` from the
layout of commit 1543d99, 2026-12-25 (the layout notes): 65.4 x 103.0 um.
Source: the drawn layout (KLayout's view of `build/gds/ring.gds`).

## Phase noise: what the estimate reads (design review R10)

The pn bench (`benches/pn.sp`) estimates L(1 MHz) = N Grms^2 in^2 /
(2 qmax^2 (2 pi 1 MHz)^2), Grms^2 = 2 pi^2/(3 N^3), N = 4, from in, the
.noise density of a schematic copy of one delay cell biased at the
macro's own vbp, vbn and vcas, read at 1 MHz, and qmax = Itail T/(2N). It
is an estimate (ngspice has no periodic noise analysis), and says so.
`signoff sim signoff/gatvo.toml pn --corner tt --out build/datasheet/pn.tt`
(2026-12-26, the extracted ring; the bench now prints the density's
sources, each device's channel thermal and flicker parts at 1 MHz) gave:

| figure | tt |
|---|---|
| band, V_CTRL of the trim | 3, 0.8755 V (supply at tt on the extracted ring, the same day, and tune in the CI run: band 2) |
| in at 1 MHz | 23.18 pA/rtHz |
| of which flicker (root sum of squares over the cell) | 22.68 pA/rtHz: 96% of the density's power |
| of which channel thermal | 4.79 pA/rtHz: 4% |
| input pair XMN1, XMN2: flicker, thermal | 15.91, 2.70 pA/rtHz each (their flicker alone 94% of the power) |
| biased loads XMPB1, XMPB2: flicker, thermal | 1.92, 1.80 pA/rtHz each |
| diode loads XMPD1, XMPD2: flicker, thermal | 0.63, 0.98 pA/rtHz each |
| tail XMT and cascode XMC | under 1e-12 pA/rtHz: their noise is common mode in the balanced copy |
| Itail (the copy's current) | 182.2 uA |
| pn_1mhz_dbc_hz | -90.64 dBc/Hz |

What this shows:

- Devices and kind: the density is the input pair's flicker noise. A
  .noise sweep of the same deck from 100 kHz to 2 GHz (plain ngspice on a
  copy of the run deck, 2026-12-26, not kept) put the density's flicker
  corner near 40 MHz at this bias (near 70 MHz at the setting's bias,
  below); the thermal part is flat.
- The formula is the white-noise (1/f^2) form, with Grms; flicker noise
  reaches close-in phase noise only through the dc part of the impulse
  sensitivity function (the 1/f^3 region), which the estimate does not
  compute and no run here shows. Read with the thermal part alone, the
  same formula gives -104.3 dBc/Hz at tt: near the -105 to -110 dBc/Hz
  that the design review (R10) puts as a 400 MHz ring's thermal bound at
  this power.
- Band and bias: the copy is biased from a bare `op` after the trim, in
  which the V_CTRL source reads its waveform's first value, 0.7 V, not the
  setting's 0.8755 V; so neither the band nor the setting reaches the
  density, and the copy carries 182 uA instead of the 324 uA that it
  carries at the setting's bias. In the same scratch runs at the setting's
  bias the estimate read -91.5 dBc/Hz, and -107.4 dBc/Hz with the thermal
  part alone. The copy hangs on its own ideal sources and loads no node of
  the macro.
- So the S1 figure (-89.3 to -92.0 dBc/Hz over the corners) is quoted
  here only as the bench's estimate, labelled so: the flicker part puts it
  about 14 dB above what the same formula gives with the thermal density
  (at tt), and the bias is that of V_CTRL 0.7 V. It is no measure of the
  ring's phase noise in its 1/f^2 region; the row stands unmet with it.

## Control logic gatvo_ctrl

`rtl/gatvo_ctrl.sv`, synthesisable SystemVerilog for sky130_fd_sc_hd,
sits beside the macro and is the user's way to start and stop it: it
drives the macro's `en`, counts `clk_div2` after `en` rises and raises
`ready` once 100 ns have certainly passed at the fastest divided clock, and
passes `clk_div2` to `clk_out` through a kit clock gate (sky130_fd_sc_hd__dlclkp_1)
only while `ready` is high. On a sleep request it closes the gate in a low
phase of the clock, drops `ready` one edge later and `en` one edge after
that, so the last `clk_out` pulse is whole (the second review of the plan,
case 1); on a wake request it raises `en` at once, with no clock (the
divider is in reset while `en` is low). Routed by the kit's stock
OpenROAD flow (`flow/run.sh`): 41 cells, of them 19 flip-flops and 4 clock
gates, on a 46 x 46 um die; its routed netlist is `ip/gatvo_ctrl.sp`.

| port | direction | what | timing |
|---|---|---|---|
| `clk_div2` | in | the macro's divided clock; runs only while `en` is high | constrained at 1.35 ns (half of the fastest ring, 1476.3 MHz at band 0, V_CTRL 1.2 V, ff_hot) |
| `rst_n` | in | power-on reset, asynchronous, active low; holds `en` low whatever `run` is | asynchronous |
| `run` | in | 1: the SoC wants the clock; 0: sleep request | asynchronous; sets `en` at once; its fall is taken through two synchroniser stages |
| `en` | out | to the macro's `en` pin | rises with `run` (no clock); falls 3 to 4 `clk_div2` periods after `run` falls, after `ready` |
| `ready` | out | 1 once 100 ns have certainly passed since `en` rose | rises at the 86th `clk_div2` rising edge after `en` (100 ns at a clock 15% above the fastest ring, with margin for mismatch, wake and ripple; about 430 ns at the 400 MHz setting); falls one edge after `clk_out`'s last pulse |
| `clk_out` | out | `clk_div2`, gated glitch-free | runs only while `ready` is high; every pulse as long as `clk_div2`'s own |

| figure | value | run |
|---|---|---|
| the flow's violations (routing DRC, KLayout DRC, antenna, unrouted nets) | 0 | `make flow`, 2026-12-26 |
| worst setup slack, ss_n40C_1v60 and ff_n40C_1v95 each alone, 5% derate, 1.35 ns | +0.022 ns (slow, the gating check of the `en` clock gate) | `make flow`, 2026-12-26 |
| worst hold slack, the same | +0.139 ns (fast) | `make flow`, 2026-12-26 |
| the self-checking bench around the model: failures over 200 seeded random requests | 0 | `make logic`, 2026-12-26 |
| the Icarus reset test: outputs unknown after reset | 0 | `make logic`, 2026-12-26 |

The logic's rows are judged in CI (rows logic_bench, logic_reset,
flow_violations, flow_setup_slack, flow_hold_slack); the results table
above names the run.
