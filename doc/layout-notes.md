# Ring layout

The drawn core of Gatvo: the ring of `ip/ring.sp` (with `ip/delay_cell.sp`)
as a gdstk script, `layout/ring.py`, which `make layout` runs to write
`build/gds/ring.gds` (never committed). Every position follows from the size
table at the top of the script; `signoff/ring.toml` checks the GDS in Magic
and KLayout (DRC) and netgen (LVS) and simulates the extracted ring alone.
The layout follows the cascoded cell: a tail cascode over each tail, the
input pair's body on its tail, and the port `vcas`.

![ring layout](ring_layout.png)

`doc/ring_layout.png` is written by `make layout-png`
(`$PYTHON_EXE layout/ring_png.py build/gds/ring.gds doc/ring_layout.png`,
KLayout's standalone view) from the layout of commit 1543d99, 2026-12-25.
The ring is 65.4 x 103.0 um (6741 um2 in `signoff run signoff/ring.toml`).

## Floorplan

Bottom to top, each band across the four stage columns (stage 1 on the
left; columns 2 and 4 mirrored, their p node on the left):

| band | what | why |
|---|---|---|
| substrate tap rail | VSS | |
| tail row | the four tails in one row of units of two fingers, 1234 4321 repeated, a dummy at each end; gates on one bar to vbn | common centroid across the stages: each tail's units sit symmetric about the row's centre |
| tc channel | tc1..tc4 on metal2, one track a stage | the schematic has one tc node a stage, so the units' tc must meet |
| cascode row | one cascode unit of two fingers (tc, t, tc, its own diffusion) centred over each tail unit, on the same stage; dummies at the ends; gates on one bar to vcas | the cascodes follow the tails' common centroid unit by unit; each unit's two source strips and the tail unit's drain strip bridge on metal1 at their stage's tc track |
| cascode channel | vcas, t1..t4 on metal2; a substrate tap rail | the tail row needs no tap above it, the cascode row does (15 um to a tap) |
| tail capacitors | one 11.2 x 11.2 um MIM a column, all on one metal3 bottom plate on VDD that runs to the VDD spine; the top plate (metal4) is the column's tail riser | short path from the cap to the tail; MIM top plate on the tail as in the netlist |
| pairs | per column dummy, A B B A, dummy in units of two fingers (A: outn/inp, B: outp/inn), dummies tied to the tail; gate bars below, contacted on the drain strips; below them the inputs' tracks and a p-tap rail on the tail; above them the outputs' tracks | each pair in its own p-well on its tail (its body): the four p-wells are holes in one n-well over one deep n-well (64/18), 1.03 um inside its edge, the n-well 0.4 um beyond it (nwell.5a, nwell.6); that n-well runs on up under the link channel into the loads', whose VDD tap rail ties it |
| link channel | eight metal3 tracks, 0.4 um wide and 0.6 um apart, in the order o1p..o4p, o1n..o4n; stage 1 takes o4n on inp and o4p on inn | neighbouring tracks are one stage (45 degrees) apart, never a node and its complement; the crossed link 4 -> 1 is the choice of track |
| loads (n-well) | dummy, D1 B1 B2 D2, dummy on one diffusion, sources on VDD; each diode's gate bar contacted straight from its own drain strip; VDD tap rail | |
| band banks | per node C0, C1, C2 stacked as 1, 2 and 4 equal units on the column's edge, each group on its own bottom plate; C2 reaches its switch by a tongue of its plate, C1 and C0 by metal3 risers on the bank's inner side (C0's innermost); 2.5 um between a column's two banks | at the column's edges the banks that face each other carry nodes one stage apart (o1p beside o2p), and a column's own p and n banks stand apart; the long s0 risers of a column's two banks stand 2.5 um apart |
| switches, bias pfets | per bank one row of XS0..XS2 (one finger width, 1, 2 and 4 fingers) and one of XPB0..XPB2 (n-well, VDD tap rail), above the bank | the banks sit straight on the loads, so the node spines stop there |

Layers: li and metal1 inside the rows (every strip's metal1 leaves up or
down to its track), metal2 horizontal tracks, metal4 risers (node spines,
inputs, tails), metal3 link tracks, bank plates and supply spines (VSS on
the left with the vbp spine on metal4, VDD on the right). Each node's
metal4 spine runs over its bank's units and is their only metal4: it
carries a column of via3 cuts over each unit's capm.

## The nodes' wire load

Wiring capacitance of each ring node in the extracted ring
(`signoff extract signoff/ring.toml ring`, then `python3 tools/node_wiring.py`;
layout of commit 1543d99, 2026-12-25), in fF: all of it, the part to its own
bank's bottom plates (in series with the bank's units while their switches
are off), and the part to other ring nodes.

| node | o1p | o1n | o2p | o2n | o3p | o3n | o4p | o4n |
|---|---|---|---|---|---|---|---|---|
| all | 21.9 | 25.3 | 24.7 | 22.7 | 22.1 | 25.7 | 27.0 | 28.4 |
| to its own bank's plates | 3.9 | 3.9 | 3.9 | 3.9 | 3.9 | 3.9 | 3.9 | 3.9 |
| to other ring nodes | 4.3 | 5.2 | 5.5 | 5.1 | 4.4 | 6.9 | 8.4 | 6.6 |

The layout of the first cell carried 30.3 (o1p) to 36.5 fF (o4n) a node.
About 11 fF of what is left is in the devices' own rows and stays whatever
the routing: the pair's drain strips beside its tail strips (4.2 fF to the
node's own tail), the loads' drain strips beside their VDD strips (about
3 fF of the 6.1 to 8.0 fF to VDD), and the spine's edges over the bank's
bottom plates (3.9 fF; Magic sees no capm between them). The rest is the
spine from the bank down to the pair's outputs (about 10 um), the link
track (one column; three for o4p and o4n) and the input riser (about
8 um), each near 0.08 fF/um to ground. o4p and o4n carry the most, for the
link 4 -> 1 across three columns.

The ring alone (`signoff run signoff/ring.toml`, the ring_alone bench at
300 uA a tail) against its schematic (`signoff sim signoff/ring.toml
ring_alone --corner C --schematic`), 2026-12-25:

| corner | band 0, MHz, extracted / schematic | band 7, MHz | span f(band 0)/f(band 7) |
|---|---|---|---|
| tt | 450.9 / 571.6 | 250.1 / 276.7 | 1.80 / 2.07 |
| ss_cold | 386.2 / 495.6 | 190.7 / 212.2 | 2.03 / 2.34 |
| ff_hot | 596.9 / 732.3 | 364.1 / 394.6 | 1.64 / 1.86 |

## Design failures met

The layout's DRC and LVS failures, their causes and fixes, are in
doc/design-notes.md ("Ring layout: design failures met").

## Earlier layout (the first cell)

Its DRC and LVS failures are in doc/design-notes.md ("Ring layout, first
cell").

## The extracted ring in the macro's benches

With the ring's `layout` key in `signoff/gatvo.toml`, every bench of the
macro simulates the extracted ring (Magic's flat netlist, capacitance only)
with the other blocks as schematic. `signoff sim signoff/gatvo.toml osc
--corner tt --out build/sim/osc_ext` took 182 s (3 min 2 s) on the layout
of commit fc67a34 (its spines ended 0.14 um short of their top units),
2026-12-25, and printed trim_ok = 0 and no other figure: the trim found
no 400 MHz setting. Its band ends (12 periods at V_CTRL 0.7
and 1.2 V): band 0 219.6 and 397.7 MHz, band 1 197.7 (its 0.7 V window did
not fit) and 367.3, band 2 178.6 (did not fit) and 328.0, band 4 158.7 (did
not fit) and slower than its 1.2 V window; T1 needs at least 420 MHz at
1.2 V. The same bench with `--schematic` (358 s, the trim's band runs and
its V_CTRL search) found band 0 at V_CTRL 0.781 V, 399.87 MHz, fdiv_mhz =
199.89 (band 0 ends 275.4 and 451.6 MHz): the cascoded cell leaves no
margin for the layout's wiring.

That is closed. Since then the ring's layout and the bias blocks changed
(commits 4ce620b to 63c9943: the wake preset, the off units' bias at
minimum length, the tails and cascodes in 12 fingers, the OTA's mirror,
the converter's larger offset current), and every bench finds its setting
on the extracted ring at every corner. In the CI run of 2026-12-26 (`.ci/run` on a fresh
clone of commit ef569bd): tt band 2 at V_CTRL 0.849 V, ss_cold band 0 at
0.890 V, ff_hot band 7 at 0.773 V; T1's ends 186 to 324 MHz at 0.7 V and
751 to 832 MHz at 1.2 V in those bands; band 0 at 1.2 V 1046.5 (tt),
767.3 (ss_cold) and 1476.3 MHz (ff_hot), which clk and clk_div2 follow
(osc). Which of the three changes closed it was not run apart.

The extracted netlist keeps the schematic's net names, flattened: the ring's
ports are unchanged (`v(xdut.o1p)` and the like reach them), but an inner
net such as stage 1's tail is `x1_tail`, so `v(xdut.xring.x1.tail)` (the
headroom bench) does not exist there and `v(xdut.xring.x1_tail)` does
(an operating point of the osc run's deck, printed by ngspice). The
headroom bench runs with `--schematic` in `make review`, where the old name
holds; device parameters (`@m...`) need `--schematic` in any case.
