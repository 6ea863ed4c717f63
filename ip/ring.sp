* ring: the drawn core of Gatvo. Four delay cells in a loop; the link from
* stage 4 back to stage 1 is crossed, which gives the net inversion that a
* ring of an even number of differential stages needs. Every output node
* carries a binary MIM band bank (C0, 2C0, 4C0) switched to VSS by nfets
* on the static band pins b0..b2; band code 0 (no bank) is the fastest and
* band code 7 the slowest.
.include delay_cell.sp
.subckt ring VDD VSS vbp vbn b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n
X1 VDD VSS vbp vbn o4n o4p o1p o1n delay_cell
X2 VDD VSS vbp vbn o1p o1n o2p o2n delay_cell
X3 VDD VSS vbp vbn o2p o2n o3p o3n delay_cell
X4 VDD VSS vbp vbn o3p o3n o4p o4n delay_cell
XB1P VDD VSS o1p b0 b1 b2 band_bank
XB1N VDD VSS o1n b0 b1 b2 band_bank
XB2P VDD VSS o2p b0 b1 b2 band_bank
XB2N VDD VSS o2n b0 b1 b2 band_bank
XB3P VDD VSS o3p b0 b1 b2 band_bank
XB3N VDD VSS o3n b0 b1 b2 band_bank
XB4P VDD VSS o4p b0 b1 b2 band_bank
XB4N VDD VSS o4n b0 b1 b2 band_bank
.ends ring

* band_bank: the three binary MIM units of one ring node. Band 0 spans
* 351 to 681 MHz at ss_cold and 844 to 1663 MHz at ff_hot for V_CTRL 0.7
* to 1.2 V, so the bank must scale f by about 0.77 (ss_cold) down to 0.32
* (ff_hot, where the MIM is at its low corner). A 12.5 fF unit gave 0.38
* at ff_hot in band 7 (scratch sweep of the core, 2026-12-25), so the unit
* C0 is a 2.85 x 2.85 um cap_mim_m3_1 (2 fF/um2 plus fringe: about 16 fF,
* 0.3 of the node's fixed capacitance at ff_hot, 0.37 at tt): band 7 then
* runs at about 1/(1 + 7 x 0.3) = 0.32 of band 0 and the first, largest
* step is 23 to 27% (coverage rule of the plan's budgets).
.subckt band_bank VDD VSS node b0 b1 b2
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* switches: W scaled with the unit (1, 2, 4 um at L = 0.15 um),
* on-resistance near 2 kohm x 16 fF = 32 ps for the unit, about a tenth
* of a stage delay; their off-state drain junctions (1 to 4 fF) stay in
* series with the units and are part of the fixed capacitance.
XS0 s0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 s1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 s2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off-state bias: a long, weak pfet from each bottom plate to VDD, on
* while its band bit is 0 (W = 0.42 um, L = 10 um: about 300 kohm, 20 x
* the unit's 25 kohm reactance at 400 MHz, so the unit still floats, and
* tau = 300k x 16 fF = 5 ns). Without it a floating plate pumps its own
* charge through the switch's junction and the ring drifts 2.5% over the
* first 100 ns (design notes). It draws no static current.
XPB0 s0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1 s1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 s2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MIM bottom-plate parasitic (the model has none): about 0.08 of the cap
* from the met3 bottom plate to substrate, carried as a wire load until the
* layout is extracted, plus 2 um of met1 to the switch (0.3 fF).
CP0 s0 VSS 1.6f
CP1 s1 VSS 2.9f
CP2 s2 VSS 5.5f
.ends band_bank
