* enable: sleep switches and wake preset of the Gatvo core.
* While en = 0 the switches collapse the ring tails (vbn to VSS) and hold
* the loads off (vbp to VDD); every bias current is cut inside its own block
* by en/enb, so sleep draws only leakage. enb is made here by a kit inverter
* and serves the other blocks.
* Wake preset (the plan's budgets, Cbp against wake): pre is high for
* about 50 ns after en rises, timed here by an RC on en that is emptied
* within about 1 ns of en falling, so it fires in full after a short sleep
* too. While it is high,
* the v2i switches in a copy of its converter and diode replica beside
* them (vbp reaches its own final value several times sooner), and the
* replica OTA gets a second tail current (preb), so that it slews vbn to the
* value its loop sets within a few ns instead of waiting on the loads' bias.
* No static current in sleep or after the window.
* en comes in through the macro's port from a kit buffer in the user's
* logic (real edges).
.subckt enable VDD VSS en enb pre preb vbp vbn
* enb: a kit inverter (drives the switch gates of all blocks)
XIENB en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
* ---- preset window: en through RW (about 280 kohm) into CW (0.25 pF);
* pre = en and not(delayed en): high for about 0.7 RC = 50 ns ----
XRW en rw VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCW rw VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XIW rw VSS VSS VDD VDD rwb sky130_fd_sc_hd__inv_1
XAW en rwb VSS VSS VDD VDD pre sky130_fd_sc_hd__and2_1
* rw to VSS while en is low (1/0.15: CW empty within about 1 ns), so the
* window starts from zero after a short sleep too (RW alone takes ~70 ns)
XMRW rw enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP pre VSS VSS VDD VDD preb sky130_fd_sc_hd__inv_1
* ---- sleep switches ----
* vbn to VSS: 4/0.15; discharges vbn (Cbn and the tails' gates, about
* 2.5 pF) within a few ns after en falls, and holds the tails off
XMNS vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp to VDD: 4/0.15; turns the loads off and keeps the ring nodes at VDD
XMPS vbp en VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads: en and enb each run about 200 um to the switches of all
* blocks (met1/met2, 0.1 fF/um): 20 fF; pre about 100 um: 10 fF
CWEN en VSS 20f
CWENB enb VSS 20f
CWPRE pre VSS 10f
.ends enable
