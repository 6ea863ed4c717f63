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

Each entry: what `signoff run signoff/ring.toml --only drc,lvs` (or
`signoff extract signoff/ring.toml ring`) reported on the script as it then
stood, the cause and the fix; all runs of 2026-12-25. Where the draft was
not kept, the entry says so.

### Ring layout: one tc node a unit
- Seen: LVS, 96 nfets in the layout against 40 in the schematic (parallel
  ones as one), 76 nets against 48, on the first cut of the cascoded cell.
- Cause: each cascode unit was joined to the tail unit under it by a
  metal1 bridge alone, so every unit pair had its own tc node; the
  schematic has one tc a stage (one XMC and one XMT), and eight series
  pairs in parallel are not one series pair of parallel devices.
- Fix: one tc track a stage between the two rows; each bridge lies on
  its stage's track with via1 onto it.

### Ring layout: tail and cascode rows 0.35 um apart
- Seen: KLayout nsdm.1 (1) between the tail row and the cascode row, in
  the same first cut.
- Cause: with the bridges alone between them the rows stood 0.6 um apart,
  their N+ implants 0.35 um (0.38 um needed).
- Fix: the tc tracks now stand between the rows (2.5 um).

### Ring layout: gate contacts on shared strips
- Seen: KLayout poly.2 (16) and Magic poly.2 (56) in the switch rows,
  after the gate-contact rule was changed to put the pairs' gates above
  the row (contacts on the tail strips), so that inputs and outputs would
  leave on one side (draft not kept).
- Cause: the new rule put XS0's gate bar above the row, contacted on the
  strip it shares with XS1, whose gates are contacted below: XS1's first
  finger ended 0.04 um under XS0's bar. In A B B A the same rule cannot
  contact A's gates on a shared tail strip without its bar reaching the
  dummy's or B's finger.
- Fix: the earlier rule back (a gate contacted on a strip of its own net,
  else on one whose metal1 leaves on the other side); the pairs' gates
  stay below the row, contacted on the drain strips, and the input risers
  pass beside the pair row to the link channel.

### Ring layout: via1 at the ends of the tc bridges
- Seen: KLayout via.4a (64) and Magic via.5a/via.4a (256) at the tc
  bridges.
- Cause: the bridge ended 0.115 um beyond its outer strips' centres, so
  the via1 there had 0.04 um of metal1 beside it (0.055 um needed).
- Fix: the bridge runs 0.16 um beyond its outer strips.

### Ring layout: the spine short of the top unit
- Seen: KLayout m4.3 (8) in a copy with 3.4 um units (below).
- Cause: the spine ended 0.14 um below the top unit's edge; with 3.4 um
  units the last via3 stood 0.06 um from the spine's end.
- Fix: the spine runs to the top unit's edge.

### Ring layout: the nodes' wire load (open)
- Seen: the first cell's layout carried 30.3 to 36.5 fF of wiring a node
  (o1n to o1p 3.4 fF), against the 4 fF a node that the cell was first
  sized with.
- Cause: long node runs: each bank stood above its switch rows and the
  link channel, and the inputs rose from below the pair row past the
  loads to the link channel, 0.3 um beside the node spines; a column's p
  and n banks faced each other at its middle.
- Fix so far, on the cascoded cell (each step's range from
  `tools/node_wiring.py`): the link channel between the pairs and the
  loads, the banks at the columns' edges with every other column mirrored,
  a metal4 plate inside each unit's capm: 26.4 to 32.4 fF (o1n to o1p
  1.25 fF), but the s2 risers of a column's two banks stood 0.5 um apart
  (2.2 fF between the s2 of o_kp and that of o_kn, which couples the two
  nodes through their banks while the switches are off); the spine as the
  units' only metal4: 23.4 to 29.5 fF; the banks set on the loads with
  their switch rows above them, C2 reached by a tongue and the s0 risers
  2.5 um apart: 21.9 to 28.4 fF, and the ring alone at tt (300 uA a tail)
  from 438.5 to 450.9 MHz in band 0. Still open: the ring alone runs 18 to
  22% below its schematic in band 0, and the macro finds no 400 MHz setting
  at tt with the extracted ring (below).

### Ring layout: the size table moved (cascoded cell)
The script was run on copies with other sizes written into both its table
and `ip/delay_cell.sp` or `ip/ring.sp`, then `signoff run signoff/ring.toml
--only drc,lvs` on each: tail 80/0.4 and cascode 80/0.15 with a 10 um tail
capacitor; tail 120/0.6 and cascode 120/0.18 with 12.5 um; tail and cascode
in 20 fingers; band units of 2.0, 3.0 and 3.4 um.
- Seen: the 3.4 um units first failed DRC (the spine, above); with the
  script as it now stands every copy passes DRC and LVS.
- The tail at 0.4 um runs only since the tail row's strip step became at
  least half a cascode unit and its gap (0.71 um), the gates centred in it:
  a cascode unit (1.15 um, and 0.27 um to the next) must fit over a tail
  unit of two fingers, 2 x (0.28 + L) um, and the script had refused a tail
  shorter than 0.43 um.

## Earlier layout (the first cell)

These entries are from the layout of the first cell (no cascode, pair
body on VSS), kept because the script still holds their fixes.

### Ring layout: vias stacked on the tap rails
- Seen: KLayout via.1a_b (226 via1 longer than 0.15 um) and via.2 (123),
  Magic via1 spacing (122), on every tap rail (the first draft, not kept).
- Cause: a strip that ends on a tap rail got its own via1 and landing pad
  on top of the rail's via1 row, so cuts overlapped or stood 0.1 um apart.
- Fix: a strip that reaches a rail joins the rail's own metal1, whose via1
  row takes it to the rail; only tracks get a via1 per strip.

### Ring layout: landing pads of one net too close
- Seen: KLayout m1.2 (8) and Magic met1.2 (48) on the pair's tail track.
- Cause: the dummy's outer strip and its neighbour are both on the tail;
  their 0.32 um via1 landing pads on the same track stood 0.11 um apart.
- Fix: landing pads of one net on one track closer than 0.3 um are joined
  into one metal1 bar.

### Ring layout: metal3 pads of one riser, 20 nm apart
- Seen: KLayout m3.2 (4) and Magic met3.2 (56) where the node spines land
  on the outputs.
- Cause: each spine had a 0.5 um metal3 pad on the pair's output track and
  another on the load's, on tracks 0.52 um apart.
- Fix: one metal3 pad spans all the tracks a riser lands on.

### Ring layout: via2 at the foot of the bank risers
- Seen: KLayout m3.4 (24) and Magic met3.4 (24), metal3 enclosure of via2,
  at the lowest s track of every bank.
- Cause: the metal3 riser ended 0.06 um below the via2 (0.065 um needed).
- Fix: risers end 0.25 um beyond their lowest track.

### Ring layout: risers beside wide bank plates
- Seen: KLayout m3.3cd (3, later 8) and Magic met3.3c and met3.3d: 0.4 um
  spacing for metal3 wider than 3 um.
- Cause: the four-unit group's plate is 3.13 um wide; the s risers joined
  to such plates stood 0.3 um from their neighbours (the next bank's riser,
  and later each other).
- Fix: 0.5 um between banks and between a bank's two risers.

### Ring layout: n-well at the ends of the VDD tap rails
- Seen: Magic diff/tap.10 (32), n-well overlap of n-tap under 0.18 um, at
  both ends of both VDD tap rails.
- Cause: the n-well ended where the tap rail ended.
- Fix: the n-well runs 0.4 um beyond the rails.

### Ring layout: node spines off their link tracks
- Seen: after the banks were turned to face the column's middle, LVS
  found every ring node open (63 nets in the layout, 43 in the schematic)
  and KLayout via3.4_a and Magic met3.6 at the spines' link vias.
- Cause: the spines' positions were computed from the column's middle, but
  the banks still stood at the column's edges; the spine and the tracks it
  should reach missed each other.
- Fix: each bank stands against the column's middle, so that spine,
  link track and output tracks all follow from the same position.

### Ring layout: the size table moved, the script broke (first cell)
The script was run on copies with other sizes in its table (1: pair
30/0.18 in 8 fingers, tail 80/0.6 in 16, unit 3.2 um; 2: switches 3, 6 and
12 um, tail capacitor 8 x 14 um, loads 12 um in 4 fingers, bias pfets
0.42/3; 3: pair 16 um, tail 150/1, unit 2 um, two dummies at each end),
then `signoff run signoff/ring.toml --only drc,lvs` on each.
- Seen: copy 3, LVS found every ring node shorted to every other; copy 2,
  the script stopped (a bias row wider than its bank), then KLayout psdm.1
  between the bias rows of two banks; copy 1, Magic met4.5a where the
  unit's metal4 plates, wider than 3 um, met the node spine.
- Cause: with a 2 um unit the node spines, placed from the unit's centre,
  ran into the input risers (metal4 touching metal4 is no DRC error, but a
  short); a bank's width followed its MIM units alone, and a row wider than
  those ran out of the bank and to 0.25 um from the next bank's row; each
  unit had its own metal4 plate, so the spine bridged 0.84 um notches.
- Fix: the input risers stand at a fixed distance from the column's middle
  and the node spines at least a riser and a space beyond them, the units'
  distance from the bank's inner side following from that; a bank is as
  wide as its widest row plus 0.4 um outside; one metal4 plate covers each
  unit group. All three copies then passed DRC, and LVS differed only in the
  sizes; copy 1 with the same sizes written into `ip/delay_cell.sp` and
  `ip/ring.sp` passed LVS too.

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

The extracted netlist keeps the schematic's net names, flattened: the ring's
ports are unchanged (`v(xdut.o1p)` and the like reach them), but an inner
net such as stage 1's tail is `x1_tail`, so `v(xdut.xring.x1.tail)` (the
headroom bench) does not exist there and `v(xdut.xring.x1_tail)` does
(an operating point of the osc run's deck, printed by ngspice). The
headroom bench runs with `--schematic` in `make review`, where the old name
holds; device parameters (`@m...`) need `--schematic` in any case.
