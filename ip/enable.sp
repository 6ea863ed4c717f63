* enable: sleep switches, least sleep and wake preset of the Gatvo core.
* While eni = 0 the switches collapse the ring tails (vbn to VSS) and hold
* the loads off (vbp to VDD); every bias current is cut inside its own block
* by eni/enb, so sleep draws only leakage. eni and enb are made here by kit
* inverters and serve the other blocks.
* Least sleep: the sleep reset (the preset window's RC emptied, the offset
* reference's self-cascode nodes held at their rails, vbn and vbp taken to
* the rails) needs about 2 ns. en from the pin sets a latch (sl high:
* asleep) on any fall that flips its nand, and a timer (RT into CT) lets
* it go only once sl has been high for some 3 to 5 ns; a long sleep has
* already run the timer out, so then sl follows en with two gate delays.
* An en low pulse of any length that the latch takes is a full sleep
* reset of at least that time.
* Wake preset (the plan's budgets, Cbp against wake): pre is high for
* about 50 ns after eni rises, timed here by an RC on eni that is emptied
* within about 1 ns of eni falling, so it fires in full after a short
* sleep too. While it is high,
* the v2i switches in a copy of its converter and diode replica beside
* them (vbp reaches its own final value several times sooner), and the
* replica OTA gets a second tail current (preb), so that it slews vbn to the
* value its loop sets within a few ns instead of waiting on the loads' bias.
* No static current in sleep or after the window.
* en comes in through the macro's port from a kit buffer in the user's
* logic (real edges).
.subckt enable VDD VSS en eni enb pre preb vbp vbn
* ---- least sleep: sl = not(en and ra), ra = not(sl and tb) ----
* en on the nand's A input (the nfet next to the output: the fastest)
XNSL en ra VSS VSS VDD VDD sl sky130_fd_sc_hd__nand2_1
* ra low (sl high and the timer not run out) holds sl high whatever en does
XNRA sl tb VSS VSS VDD VDD ra sky130_fd_sc_hd__nand2_1
* timer: tm follows sl through RT (about 35 kohm) into CT (0.1 pF); tb
* falls when tm crosses its inverter's threshold: from en's fall to eni's
* rise at least 2.9 ns at ff_hot, 3.7 at tt, 5.6 at ss_cold (the model
* bench's sleep run), over the roughly 2 ns that the reset takes; a short
* sleep adds at most that to a wake
XRT sl tm VSS sky130_fd_pr__res_high_po w=0.35 l=38
XCT tm VSS sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XIT tm VSS VSS VDD VDD tb sky130_fd_sc_hd__inv_1
* tm to VSS while awake (1/0.15: CT empty within about 0.5 ns), so the
* next sleep gets the whole timer however soon it comes
XMRT tm eni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eni, enb: kit inverters (drive the switch gates of all blocks)
XIEN sl VSS VSS VDD VDD eni sky130_fd_sc_hd__inv_2
XIENB eni VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
* ---- preset window: eni through RW (about 280 kohm) into CW (0.25 pF);
* pre = eni and not(delayed eni): high for about 0.7 RC = 50 ns ----
XRW eni rw VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCW rw VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XIW rw VSS VSS VDD VDD rwb sky130_fd_sc_hd__inv_1
XAW eni rwb VSS VSS VDD VDD pre sky130_fd_sc_hd__and2_1
* rw to VSS while eni is low (1/0.15: CW empty within about 1 ns), so the
* window starts from zero after a short sleep too (RW alone takes ~70 ns)
XMRW rw enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP pre VSS VSS VDD VDD preb sky130_fd_sc_hd__inv_1
* ---- sleep switches ----
* vbn to VSS: 4/0.15; discharges vbn (Cbn and the tails' gates, about
* 2.5 pF) within a few ns after en falls, and holds the tails off
XMNS vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp to VDD: 4/0.15; turns the loads off and keeps the ring nodes at VDD
XMPS vbp eni VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads: eni and enb each run about 200 um to the switches of all
* blocks (met1/met2, 0.1 fF/um): 20 fF; pre about 100 um: 10 fF; en about
* 50 um from its pin to this block: 5 fF
CWEN eni VSS 20f
CWENP en VSS 5f
CWENB enb VSS 20f
CWPRE pre VSS 10f
.ends enable
