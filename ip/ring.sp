* ring: the drawn core of Gatvo. Four delay cells in a loop; the link from
* stage 4 back to stage 1 is crossed, which gives the net inversion that a
* ring of an even number of differential stages needs. Every output node
* carries a binary MIM band bank (C0, 2C0, 4C0) switched to VSS by nfets
* on the static band pins b0..b2; band code 0 (no bank) is the fastest and
* band code 7 the slowest.
.include delay_cell.sp
.subckt ring VDD VSS vbp vbn vcas b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n
X1 VDD VSS vbp vbn vcas o4n o4p o1p o1n delay_cell
X2 VDD VSS vbp vbn vcas o1p o1n o2p o2n delay_cell
X3 VDD VSS vbp vbn vcas o2p o2n o3p o3n delay_cell
X4 VDD VSS vbp vbn vcas o3p o3n o4p o4n delay_cell
XB1P VDD VSS vbp o1p b0 b1 b2 band_bank
XB1N VDD VSS vbp o1n b0 b1 b2 band_bank
XB2P VDD VSS vbp o2p b0 b1 b2 band_bank
XB2N VDD VSS vbp o2n b0 b1 b2 band_bank
XB3P VDD VSS vbp o3p b0 b1 b2 band_bank
XB3N VDD VSS vbp o3n b0 b1 b2 band_bank
XB4P VDD VSS vbp o4p b0 b1 b2 band_bank
XB4N VDD VSS vbp o4n b0 b1 b2 band_bank
.ends ring

* band_bank: the three binary MIM units of one ring node, drawn as 1, 2 and
* 4 equal unit capacitors (top plate on the
* node, bottom plate with its parasitic on the switch). An off unit's bottom
* plate is biased at VDD through a pfet gated by vbp, whose resistance then
* does not follow VDD (doc/design-notes.md, ring: band bank).
.subckt band_bank VDD VSS vbp node b0 b1 b2
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=2
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=4
* switches scaled with their units; on-resistance a few % of the unit's reactance
XS0 s0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 s1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 s2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* off-state bias of each bottom plate: minimum size, so little gate capacitance
* on it and a plate that settles within a few ns after the ring starts
XPB0 s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1 s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends band_bank
