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
With `en` low the tails collapse and every bias current is cut; any fall
of `en` keeps the core asleep for at least 2.9 to 5.6 ns (ff_hot to
ss_cold; the model bench's sleep run, `make model-params`, 2026-12-27),
so that its sleep reset completes; on wake a window of about 50 ns presets vbp and vbn. The ring is drawn (65.4 x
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
| `en` | digital in | high: running; low: asleep (tails collapsed, biases cut, divider reset); its rise starts the wake preset; any low pulse that flips the enable block's input keeps the core asleep at least 2.9 ns (ff_hot), 3.7 ns (tt) or 5.6 ns (ss_cold) from its fall (the least sleep, so that the sleep reset completes; the model bench's sleep run, `make model-params`, 2026-12-27), and a rise within that time waits for it: the wake bench wakes the macro after en low for 0.5, 1 and 1.5 ns and for 5, 20 and 60 ns as well as from a long sleep (row T4); it loads its driver with one kit nand2 input | a sky130_fd_sc_hd__buf_2 |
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
bands were 2 (tt), 0 (ss_cold) and 7 (ff_hot) (the wake bench's own trim
took band 3 at tt, whose margin round 380 to 420 MHz is near band 2's);
at band 0 and V_CTRL 1.2 V the ring ran at 1033.25 (tt), 755.75
(ss_cold) and 1459.42 MHz (ff_hot), and clk and clk_div2 followed it
(osc).

## Results

Every figure is from the CI run of 2026-12-27: `.ci/run` (that is,
`make test`) with an empty HOME on a fresh clone of commit 8e146d5,
signoff 1.6c (README, results: signoff's table of that run). Every
transistor row of that run simulates the ring's extracted layout (its
parallel fingers merged, `make pex`) with the other blocks as schematic (signoff's status column says
"on the schematic"; its notes name every block but the ring as simulated
from its netlist), so the source column reads "extracted ring". The
model's row compares the model in Verilator with those transistors; the
logic's rows run the RTL, and the flow's the routed logic. Corners: tt,
ss_cold and ff_hot unless the row names fewer; "worst" is signoff's worst
against the limit.

| row | requirement | worst (where) | over the corners | source | state |
|---|---|---|---|---|---|
| T1 | f at V_CTRL 0.7 V in the chosen band at most 380 MHz | 322.08 MHz (ff_hot) | 185.11 to 322.08 MHz | extracted ring | met |
| T1 | f at V_CTRL 1.2 V in the chosen band at least 420 MHz | 741.2 MHz (ss_cold) | 741.2 to 824.86 MHz | extracted ring | met |
| T1 | least K_VCO over 0.7 to 1.2 V at least 1 MHz/V (the bench's resolution) | 821.63 MHz/V (ss_cold) | 821.63 to 904.45 MHz/V | extracted ring | met |
| T1 | least rise between successive V_CTRL points over 0.4 to 1.2 V at least 0 | -0.11446 MHz (ss_cold) | -0.11446 to 2.7293 MHz | extracted ring | **unmet**: -0.11 MHz between 0.40 and 0.45 V at ss_cold, within the reading's spread |
| T2 | supply sensitivity (fmax - fmin)/fc over 1.62 to 1.98 V at most 3% | 2.8517% (ss_cold) | 2.4436 to 2.8517% | extracted ring | met |
| T3 | period-jitter sigma, 100 mV peak of 25 MHz ripple, at most 25 ps | 155.42 ps (ss_cold) | 115.77 to 155.42 ps | extracted ring | **unmet**: 155.42 ps |
| T3 | adjacent-period jitter sigma, printed | | 45.228 to 61.021 ps | extracted ring | printed (no limit) |
| T4 | enable to a period within 1% of its settled value at most 100 ns, the worst of 21 wakes: from a long sleep, after 5, 20 and 60 ns of sleep and after en low pulses of 0.5, 1 and 1.5 ns | 110.02 ns (ss_cold) | 58.606 to 110.02 ns | extracted ring | **unmet**: 110.02 ns at ss_cold, the wake from a long sleep at V_CTRL 0.7 V (after a short sleep or an en low pulse at most 92.0 ns) |
| T5 | duty at clk, untrimmed, every mismatch sample, 45 to 55% | 48.53% (ss_cold, sample 4) | 48.53 to 51.39% | extracted ring, 10 mismatch samples a corner | met |
| T6 | supply current at 400 MHz at most 3.5 mA (tt) | 2.0145 mA (tt) | | extracted ring | met: 2.01 mA at band 2; at 400 MHz the current rises with the band code |
| T7 | supply current with en low at most 2 uA (ff_hot) | 0.48769 uA (ff_hot) | | extracted ring | met |
| S1 | phase noise at 1 MHz at most -100 dBc/Hz, an **estimate** from .noise densities, an impulse sensitivity function and the tail current's frequency modulation (stretch) | -97.572 dBc/Hz (ff_hot) | -98.952 to -97.572 dBc/Hz | extracted ring's bias and trim, a schematic copy of one cell for the densities | **unmet** (stretch): -97.6 dBc/Hz, an estimate, most of it the tail current's flicker noise ("Phase noise" below; design review R10) |
| S2 | temperature coefficient at fixed band and V_CTRL, at most 600 ppm/C (stretch) | 3278.2 ppm/C (tt) | 2910.7 to 3278.2 ppm/C | extracted ring | **unmet** (stretch): 3278 ppm/C |
| main function | clk_div2 at the 400 MHz setting, 198 to 202 MHz (tt) | 200.54 MHz (tt) | | extracted ring | met |
| main function | the same at every corner | 200.54 MHz (tt) | 200.19 to 200.54 MHz | extracted ring | met |
| stability | least phase margin of the replica loop over V_CTRL 0.4 to 1.2 V, at least 60 deg | 63.401 deg (ff_hot) | 63.401 to 67.676 deg | extracted ring | met |
| start-up | from collapsed tails and from a supply ramp: least swing 90 to 100 ns after start over its settled value, at least 0.9 | 0.99774 (tt) | 0.99774 to 0.99971 | extracted ring | met |
| model | model against transistors at held-out points, at most 2% | 0.8784% (ss_cold) | 0.1968 to 0.8784% | the model in Verilator, fitted at the corner from block runs, against the whole macro with the extracted ring | met |
| project | the fitted model's band order: least f(band)/f(band + 1), at least 1 | 1.0445 (ff_hot) | 1.0445 to 1.0596 | the model, fitted to the extracted ring | met |
| logic | failed checks of the logic's self-checking bench, at most 0 | 0 | | the RTL in Verilator around the model (tt parameters) | met |
| logic | unknown outputs after reset in Icarus, at most 0 | 0 | | the RTL in Icarus | met |
| flow | routing, DRC and antenna violations of the stock OpenROAD flow, at most 0 | 0 | | the routed logic | met |
| flow | worst setup slack, slow and fast Liberty each alone, 5% derate, at least 0 ns | +0.0219 ns | | the routed logic, OpenSTA | met |
| flow | worst hold slack, the same, at least 0 ns | +0.139 ns | | the routed logic, OpenSTA | met |
| project | the logic on transistors at the fastest setting: en's rise to ready's rise, at least 100 ns | 125.34 ns (ff_hot) | 125.34 to 260.86 ns | extracted ring, the logic's routed netlist as kit cells | met |
| project | the same run: clk_out's shortest half period over clk_div2's, at least 0.9 | 0.98342 (ss_cold) | 0.98342 to 0.98889 | extracted ring, the logic's routed netlist as kit cells | met |
| project | the same run: clk_out's last fall to en's fall, above 0 ns | 2.1241 ns (ff_hot) | 2.1241 to 4.1271 ns | extracted ring, the logic's routed netlist as kit cells | met |
| project | clk against the ring and clk_div2 against half of it, 400 MHz and fastest setting, at most 0.2% | 0.019498% (ss_cold) | 0.0029651 to 0.019498% | extracted ring | met |
| project | offset reference's current after each start against a known-good run, at most 2% | 0.022441% (ss_cold) | 0.0045417 to 0.022441% | extracted ring | met |
| project | every mismatch sample starts from the balanced state (1) | 1 (tt, sample 1) | 1 in every sample | extracted ring, 10 mismatch samples a corner | met |
| project | replica's low level less vbp, each mismatch sample, within 15 mV | -12.559 mV (ff_hot, sample 1) | -12.559 to 4.843 mV | extracted ring, 10 mismatch samples a corner | met |
| project | converter's added duty error, each mismatch sample, within 3 points | -1.719 (ss_cold, sample 4) | -1.719 to 1.081 | extracted ring, 10 mismatch samples a corner | met (an earlier converter missed it in some draws: design notes, the converter's duty error under mismatch) |

In short: the macro runs at 400 MHz at every corner; tuning range,
supply sensitivity, duty, supply and power-down current, the loop's
phase margin and start-up are met, and the wake at tt and ff_hot, after
a long sleep, after 5, 20 and 60 ns of sleep and after en low pulses of
0.5, 1 and 1.5 ns; the model agrees with the transistors within 0.88%;
the logic's bench, reset test and flow are clean, and on transistors it
raises ready 125 ns or more after en and
gates whole clock pulses. Period jitter under 25 MHz ripple (T3), wake
at ss_cold (T4) and T1's least rise at ss_cold are not met; the stretch
rows S1 and S2 are missed. The pending list holds each with its reason,
and the design notes and attempt records hold what was tried.

## Curves

### Tuning curves (model)

<!-- generated figure: tuning -->
![tuning](tuning.png)

Tuning curves of bands 0, 1, 2, 3, 4, 5, 6, 7 at tt, ss_cold and ff_hot, each at its corner's own supply: lines from the real-number model (model/gatvo_vco.sv). Circles: the transistor points that the model bench compares it with, crosses the model at the same band, V_CTRL and VDD; each is labelled with its VDD, which may differ from the curves' (tt: 4 points, 0 of them at 1.8 V; ss_cold: 4 points, 1 of them at 1.62 V; ff_hot: 4 points, 1 of them at 1.98 V). Dashed: 380 and 420 MHz over V_CTRL 0.7 to 1.2 V (row T1). Source: the model; the circles, the model bench's transistor runs (the extracted ring, the other blocks schematic). Runs: the model's sweep, `make model-params model-sweep (the model bench at each corner, then python3 -m gatvo.model_sweep --corner tt --band 2)`: build/datasheet/model_tune.tt.csv (2026-12-27), build/datasheet/model_points.tt.csv (2026-12-27), build/datasheet/model_tune.ss_cold.csv (2026-12-27), build/datasheet/model_points.ss_cold.csv (2026-12-27), build/datasheet/model_tune.ff_hot.csv (2026-12-27), build/datasheet/model_points.ff_hot.csv (2026-12-27).
<!-- end generated figure: tuning -->

### Frequency against VDD

<!-- generated figure: supply -->
![supply](supply.png)

Frequency against VDD at the 400 MHz setting of each corner: band and V_CTRL trimmed at the corner's own VDD, then held while VDD takes five points from 1.62 to 1.98 V (the supply bench); Sv = (fmax - fmin)/fc, row T2. Source: extracted ring, the other blocks schematic. Runs: `signoff sim signoff/gatvo.toml supply --corner tt --out build/datasheet/supply.tt` (tt, 2026-12-27); `signoff sim signoff/gatvo.toml supply --corner ss_cold --out build/datasheet/supply.ss_cold` (ss_cold, 2026-12-27); `signoff sim signoff/gatvo.toml supply --corner ff_hot --out build/datasheet/supply.ff_hot` (ff_hot, 2026-12-27); design: ip/ of commit 3829b67 2026-12-27.
<!-- end generated figure: supply -->

### Period jitter against supply ripple (model)

<!-- generated figure: jitter -->
![jitter](jitter_ripple.png)

Period-jitter sigma against the supply ripple's peak amplitude (at 25 MHz) and against its frequency (at 100 mV), from the real-number model (14 of the 14 rows of its file lie on these two lines). Triangles: the transistors' jitter bench at 100 mV, 25 MHz over the three corners, worst 155.42 ps at ss_cold and least 115.77 ps, with the ring's extracted layout and the other blocks schematic, from the CI run of 2026-12-27 (`.ci/run` on commit 8e146d5; README, results). Dashed: 25 ps, row T3. Source: the model; the triangles, the extracted ring. Runs: the model's sweep, `make model-params model-sweep (the model bench at each corner, then python3 -m gatvo.model_sweep --corner tt --band 2)`: build/datasheet/model_ripple.csv (2026-12-27; the file does not name its corner).
<!-- end generated figure: jitter -->

### Wake against Vbp decoupling and the replica loop's bandwidth

<!-- generated figure: wake -->
![wake](wake.png)

Wake time at tt (from en rising to the end of the last period more than 1% from the settled one; marks: the wake bench's three points, each at its first wake, from the operating point asleep (a long sleep); line: t_settle, the worst of its 21 wakes, the three points each after a long sleep, after 5, 20 and 60 ns of sleep and after en low pulses of 0.5, 1 and 1.5 ns) against Cbp, the decoupling of vbp to VDD, and against the replica loop's bandwidth, set by Cbn: the loop bench's least crossover frequency over V_CTRL 0.4 to 1.2 V on the same copy. Cbp: 1 pF 70.4 ns, 2 pF 72.4 ns, 4 pF 79.4 ns, 10 pF 103.5 ns. Cbn: 0.5 pF (crossover 23.8 MHz, PM 57.1 deg) 72.4 ns, 1 pF (crossover 19.7 MHz, PM 60.3 deg) 73.4 ns, 2 pF (crossover 14.7 MHz, PM 65.4 deg) 72.4 ns, 4 pF (crossover 9.7 MHz, PM 72.4 deg) no t_settle (settle_ok = 0). Dashed: 100 ns, row T4. Source: the schematic (every block, the ring too), since a review copy holds no built layout; the design's own point is run on the schematic as well, so that all points compare (the extracted ring's wake at every corner is row T4 of the results). Runs: the design's own, `signoff sim signoff/gatvo.toml wake loop --schematic --corner tt --out build/datasheet/bias.tt` (tt, 2026-12-27); the copies, each the design with the patch of its name from tests/cases/review/ (a deliberate trial copy, never part of the product), made by the Makefile's review-copy: `signoff sim signoff/gatvo.toml wake --schematic --corner tt` (2026-12-27) on dr10_cbp_1pf, dr10_cbp_4pf, dr10_cbp_10pf; `signoff sim signoff/gatvo.toml wake loop --schematic --corner tt` (2026-12-27) on dr10_cbn_4pf, dr10_cbn_1pf, dr10_cbn_0p5pf; design: ip/ of commit 3829b67 2026-12-27.
<!-- end generated figure: wake -->

The trade, from these runs (2026-12-27, tt, every block schematic):
Vbp's decoupling sets the wake; the loop's bandwidth hardly does. The
worst of the 21 wakes is the first wake at V_CTRL 0.7 V from Cbp 2 pF up
(at 1 pF a wake after an en low pulse at the setting, 0.4 ns over that
first wake's 70.0 ns); it rises from 70.4 ns at Cbp 1 pF through 72.4
(the design's 2 pF) and 79.4 (4 pF) to 103.5 ns at 10 pF, about 3.7 ns a
picofarad, past the 100 ns of T4. Over Cbn 2 to 0.5 pF the loop's least
crossover goes from 14.7 to 23.8 MHz and the wake stays at 72.4 to 73.4
ns, while the loop's phase margin falls from 65.4 to 57.1 deg, under the
60 deg that the sign-off asks at 0.5 pF (60.3 deg at 1 pF). At 4 pF
(crossover 9.7 MHz, phase margin 72.4 deg) the bench printed no
t_settle: two wakes after en low pulses at 1.2 V (0.5 and 1.5 ns) read
137.5 and 139.1 ns, so fewer than 20 settled periods followed them,
where the one after 1 ns read 69.9 ns and the first wake 65.3 ns. The
same deck run again in plain ngspice outside signoff (one thread,
2026-12-27; its figures differ a little from signoff's, 75.4 ns against
74.8 for the first wake at 0.7 V) read 68.8 and 69.5 ns for those two
wakes and 75.4 ns at worst, and no period after 80 ns more than 0.53%
off in the three wakes after a pulse at 1.2 V: so single late periods of
the first run crossed the 1% line, not analysed further. The crossover
moves 2.5 times for 8 times the Cbn, so other capacitance on vbn (the
tails' gates, its wire) shares that pole (not run apart). The design
keeps Cbp and Cbn at 2 pF; its wake at ss_cold, 110.02 ns on the
extracted ring, misses T4 (the results), and these curves are at tt
only.

### Layout of the ring

![ring layout](ring_layout.png)

The drawn ring (`layout/ring.py`), written by `make layout-png` from the
layout of commit 1543d99, 2026-12-25 (the layout notes): 65.4 x 103.0 um.
Source: the drawn layout (KLayout's view of `build/gds/ring.gds`).

## Phase noise: what the estimate reads (design review R10)

ngspice has no periodic noise analysis, so the pn bench (`benches/pn.sp`)
gives an estimate, and says so: the power sum at 1 MHz of four terms from
.noise densities of a schematic copy of one delay cell, biased at the
macro's own vbp, vbn and vcas with V_CTRL held at the trimmed setting (N =
4 stages, independent sources, f0 the trimmed frequency):

- white: Hajimiri's ring form L = N Grms^2 in^2 / (2 qmax^2 (2 pi df)^2),
  Grms^2 = 2 pi^2/(3 N^3), qmax = Itail/(2 N f0), with in the cell's
  channel thermal density alone;
- tail flicker and tail thermal: a stage's delay goes as 1/Itail, so the
  tail current's noise i_t is frequency noise, L = f0^2 (i_t/Itail)^2 /
  (2 N df^2), i_t read as the copy's ground current;
- the cell's flicker (nearly all the input pair's), which reaches the
  phase only through the impulse sensitivity function's mean: a bound,
  from the macro's frequency shift under +-10 uA across the stage-4
  outputs.

The bench header lists what is assumed (the bias nets quiet, no folding
near f0's harmonics, f proportional to Itail). From the CI run of
2026-12-27 on 8e146d5 that README names (`signoff sim signoff/gatvo.toml
pn --corner C` runs the same deck):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| band, V_CTRL of the trim | 2, 0.8532 V | 0, 0.8946 V | 7, 0.7769 V |
| the copy's tail current | 304.6 uA | 209.6 uA | 314.0 uA |
| cell's differential density at 1 MHz, all / thermal / flicker | 35.49 / 5.88 / 35.00 pA/rtHz | 28.06 / 4.74 / 27.66 | 33.11 / 6.40 / 32.49 |
| tail current's density at 1 MHz, flicker / thermal | 21.04 / 9.97 pA/rtHz | 13.64 / 4.95 | 24.36 / 12.08 |
| tail (XMT) and cascode (XMC): Vds - Vdsat | +8 / +121 mV | -49 / -38 mV | +81 / +446 mV |
| white | -107.0 dBc/Hz | -105.6 | -106.5 |
| tail flicker | -100.2 dBc/Hz | -100.7 | -99.2 |
| tail thermal | -106.7 dBc/Hz | -109.5 | -105.3 |
| cell flicker (bound) | -123.4 dBc/Hz | -113.8 | -116.2 |
| pn_1mhz_dbc_hz (the sum) | -98.61 dBc/Hz | -98.95 | -97.57 |

What this shows:

- The largest term at every corner is the tail current's flicker noise,
  which moves the frequency directly. At ss_cold the tail and its cascode
  sit below saturation at the balanced point, so three quarters of the
  tail current's flicker power there is the pair's, leaking in as common
  mode (the tail's own devices give 6.86 of the 13.64 pA/rtHz).
- The white part alone (-105.6 to -107.0 dBc/Hz) is near the -105 to
  -110 dBc/Hz that the design review (R10) puts as a 400 MHz ring's
  thermal bound at this power.
- The pair's flicker term is an upper bound: the frequency shifts it
  reads (0.01 to 0.18% of f for +-10 uA) are near the reading's own
  spread, and at ff_hot +10 and -10 uA read nearly the same frequency
  (400.864 and 400.818 MHz).
- Not in the estimate: the noise of the bias nets (the replica loop's,
  the converter's and V_CTRL's), shared by all four stages and so not
  averaged down by N (pending `pn-estimate`).
- Before the bench held V_CTRL at the setting for the copy's bias, the
  copy ran at V_CTRL 0.7 V (182 uA) and the whole density, 96% flicker,
  went through the white formula: -89.3 to -92.0 dBc/Hz in the CI run on
  9071b93 (design notes, pn).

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
| `clk_div2` | in | the macro's divided clock; runs only while `en` is high | constrained at 1.35 ns, the settled clock at its fastest (half of the fastest ring at band 0, V_CTRL 1.2 V, ff_hot: 1476.3 MHz in the CI run of 2026-12-26, 1459.4 MHz in the CI run above, whose osc steps up to 1.2 V with the ring running); in a wake clk and clk_div2 run faster for a few periods before they settle |
| `rst_n` | in | power-on reset, asynchronous, active low; holds `en` low whatever `run` is | asynchronous |
| `run` | in | 1: the SoC wants the clock; 0: sleep request | asynchronous; sets `en` at once; its fall is taken through two synchroniser stages |
| `en` | out | to the macro's `en` pin | rises with `run` (no clock); falls 3 to 4 `clk_div2` periods after `run` falls, after `ready`; at the first `clk_div2` edge when `run` falls within three edges of `en`'s rise |
| `ready` | out | 1 once 100 ns have certainly passed since `en` rose | rises at the 86th `clk_div2` rising edge after `en` (100 ns at a clock 15% above the fastest settled ring, with margin for mismatch and ripple; the count holds 100 ns with the wake's fast periods in it: on transistors at band 0, V_CTRL 1.2 V, `ready` rose 125.3 to 260.9 ns after `en` at the three corners, the gate bench in the CI run above; about 430 ns at the 400 MHz setting); falls one edge after `clk_out`'s last pulse |
| `clk_out` | out | `clk_div2`, gated glitch-free | runs only while `ready` is high; every pulse as long as `clk_div2`'s own |

| figure | value | run |
|---|---|---|
| the flow's violations (routing DRC, KLayout DRC, antenna, unrouted nets) | 0 | `make flow`, 2026-12-27 |
| worst setup slack, ss_n40C_1v60 and ff_n40C_1v95 each alone, 5% derate, 1.35 ns | +0.022 ns (slow, the gating check of the `en` clock gate) | `make flow`, 2026-12-27 |
| worst hold slack, the same | +0.139 ns (fast) | `make flow`, 2026-12-27 |
| the self-checking bench around the model: failures over 200 seeded random requests | 0 | `make logic`, 2026-12-27 |
| the Icarus reset test: outputs unknown after reset | 0 | `make logic`, 2026-12-27 |

The logic's rows are judged in CI (rows logic_bench, logic_reset,
flow_violations, flow_setup_slack, flow_hold_slack); the results table
above names the run.
