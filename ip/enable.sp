* enable: sleep switches of the Gatvo core. While en = 0 they collapse the
* ring tails (vbn to VSS) and hold the loads off (vbp to VDD); every bias
* current is cut inside its own block by en/enb, so sleep draws only
* leakage. enb is made here by a kit inverter and serves the other blocks.
* en comes in through the macro's port from a kit buffer in the user's
* logic (real edges).
.subckt enable VDD VSS en enb vbp vbn
* enb: a kit inverter (drives six switch gates, about 10 fF)
XIENB en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
* vbn to VSS: W = 4 um, L = 0.15 um; discharges Cbn (1 pF plus the tails'
* 0.4 pF) in under 5 ns after en falls, and holds the tails off.
XMNS vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp to VDD: W = 4 um, L = 0.15 um; turns the loads and the band of the
* replica off and keeps the ring nodes at VDD in sleep.
XMPS vbp en VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads: en and enb each run about 200 um to the switches of all
* blocks (met1/met2, 0.1 fF/um): 20 fF
CWEN en VSS 20f
CWENB enb VSS 20f
.ends enable
