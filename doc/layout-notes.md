# Ring layout

The drawn core of Gatvo: the ring of `ip/ring.sp` (with `ip/delay_cell.sp`)
as a gdstk script, `layout/ring.py`, which `make layout` runs to write
`build/gds/ring.gds` (never committed). Every position follows from the size
table at the top of the script; `signoff/ring.toml` checks the GDS in Magic
and KLayout (DRC) and netgen (LVS) and simulates the extracted ring alone.

![ring layout](ring_layout.png)

`doc/ring_layout.png` is written by `make layout-png`
(`$PYTHON_EXE layout/ring_png.py build/gds/ring.gds doc/ring_layout.png`,
KLayout's standalone view) from the layout of commit cdcb74a, 2026-12-25.

## Floorplan

Bottom to top, each band across the four stage columns (stage 1 on the
left):

| band | what | why |
|---|---|---|
| substrate tap rail | VSS | |
| tail row | the four tails in one row of units of two fingers, 1234 4321 repeated, a dummy at each end; gates on one bar to vbn | common centroid across the stages: each tail's units sit symmetric about the row's centre |
| tail channel | vbn, t1..t4 on metal2 | |
| tail capacitors | one 11.2 x 11.2 um MIM a column, all on one metal3 bottom plate on VDD that runs to the VDD spine; the top plate (metal4) is the column's tail riser | short path from the cap to the tail; MIM top plate on the tail as in the netlist |
| substrate tap rail | VSS, under the pairs | |
| pair | dummy, A B B A, dummy in units of two fingers (A: outn/inp, B: outp/inn), dummies tied to the tail | common centroid with dummies |
| loads (n-well) | dummy, D1 B1 B2 D2, dummy on one diffusion, sources on VDD; each diode's gate bar contacted straight from its own drain strip | |
| VDD tap rail | n-well taps | |
| link channel | eight metal3 tracks, p nodes then n nodes; stage 1 takes o4n on inp and o4p on inn | the crossed link 4 -> 1 is the choice of track |
| switches, bias pfets | per bank one row of XS0..XS2 (one finger width, 1, 2 and 4 fingers) and one of XPB0..XPB2 (n-well, VDD tap rail) | |
| band banks | per node C0, C1, C2 stacked as 1, 2 and 4 equal units, each group on its own bottom plate; s1 and s2 rise on the bank's outer side 1.4 um clear of the other groups, s0 is a tongue of C0's plate; the node's metal4 spine joins every unit and runs down to the pair and load outputs | the units face the column's middle so that the node spines stand near the pair |

Layers: li and metal1 inside the rows (every strip's metal1 leaves up or
down to its track), metal2 horizontal tracks, metal4 risers (node spines,
inputs, tails), metal3 link tracks, bank plates and supply spines (VSS on
the left with the vbp spine on metal4, VDD on the right).

## Design failures met

Each entry: what `signoff run signoff/ring.toml --only drc,lvs` (or
`signoff extract signoff/ring.toml ring`) reported on the script as it then
stood, the cause and the fix; all runs of 2026-12-25. Where the draft was
not kept, the entry says so.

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

### Ring layout: the nodes' wire load (open)
- Seen: the extracted ring carries 35 to 44 fF of wiring capacitance on
  each ring node in the first cut (o1n 38.2, o1p 35.6, o4n 43.3 fF), with
  7.8 fF from o1n to o1p; the plan's estimate, as wire loads in the first
  netlists, was 4 fF a node. After the fixes below: o1n 33.1, o1p 30.7,
  o2n 33.0, o2p 30.7, o3n 33.5, o3p 31.3, o4n 37.0, o4p 36.3 fF; o1n to
  o1p 3.2 fF (`signoff extract signoff/ring.toml ring`, summed over the
  netlist's Cw elements); with the input risers 0.1 um nearer the column's
  middle and one top plate a unit group: o1n 32.6, o1p 30.3, o2n 32.5,
  o2p 30.3, o3n 33.0, o3p 30.9, o4n 36.5, o4p 35.9 fF, o1n to o1p 3.4 fF.
  The ring alone at the bench's fixed bias (200 uA a tail), extracted
  against schematic: band 0 at 288 against 427 MHz at tt, 239 against 358
  at ss_cold, 410 against 593 at ff_hot; the band span f(band 0)/f(band 7)
  1.64 against 1.91 at tt, 1.86 against 2.20 at ss_cold, 1.49 against 1.76
  at ff_hot (`signoff run signoff/ring.toml` and
  `signoff sim signoff/ring.toml ring_alone --corner C --schematic`).
- Cause: every node runs from its bank (above the bank rows and the link
  channel) down to its pair and loads, and along a link track to the next
  stage's pair gates (three columns for stage 4); its multi-finger strips
  run beside tail and VDD strips; the first cut also ran each local track
  the full column width, put each stage's p and n link tracks side by side
  and the banks at the column's edges.
- Fix so far: local tracks only as long as their strips and risers need,
  the link tracks in the order o1p..o4p, o1n..o4n with 0.8 um between,
  the banks' units at the column's middle. Still open: the remaining
  30 to 37 fF a node slows the ring and narrows the band bank's span; the
  bank units over the rows (MIM over the devices) and a folded column order
  would shorten the node runs further.

### Ring layout: the size table moved, the script broke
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
macro simulates the extracted ring (Magic's flat netlist, capacitance only:
431 devices and 426 capacitors) with the other blocks as schematic.
`signoff sim signoff/gatvo.toml osc --corner tt` took 127 s against 69 s
with `--schematic` (both run side by side, one ngspice thread each, on the
layout of commit cdcb74a, 2026-12-25): 1.85 times the cost for the same
three band runs. In both the trim found no 400 MHz setting (trim_ok = 0,
so osc printed no fdiv_mhz): even band 7 ran at 829 MHz at V_CTRL 0.7 V
and 1064 MHz at 1.2 V on the schematic, 673 and 889 MHz extracted (bands
4 and 6: 1034 and 888 MHz at 0.7 V on the schematic, 790 and 706 MHz
extracted), all above T1's 380 MHz at 0.7 V.

The extracted netlist keeps the schematic's net names, flattened: the ring's
ports are unchanged (`v(xdut.o1p)` and the like reach them), but an inner
net such as stage 1's tail is `x1_tail`, so `v(xdut.xring.x1.tail)` (the
headroom bench) does not exist there and `v(xdut.xring.x1_tail)` does
(an operating point of the osc run's deck, printed by ngspice). The
headroom bench runs with `--schematic` in `make review`, where the old name
holds; device parameters (`@m...`) need `--schematic` in any case.
