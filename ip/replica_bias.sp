* replica_bias: the replica-bias loop. A half delay cell scaled 1/4 (load
* at vbp, input device fully on, tail at vbn) and a five-transistor OTA
* with a pmos input pair in weak inversion, which sets vbn so that the
* replica's low level equals vbp. Cbn from vbn to VSS is the dominant pole.
* Loop sign: the replica output drives the OTA input on the mirror's diode
* side, vbp the one on its output side; a rise of the replica output lowers
* that device's current, the mirror sinks less and vbn rises, so the tail
* sinks more and the replica output falls back: negative feedback.
* en = 1 runs it; en = 0 cuts the OTA's bias (the enable block then holds
* vbn at VSS).
.subckt replica_bias VDD VSS vbp en enb vbn
* --- half delay cell, 1/4 of a ring half cell ---
XMRL1 rep rep VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRL2 rep vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRI rep VDD rtail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRT rtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- OTA bias: pfet diode and res_high_po, about 20 uA at tt
* (1.8 V - 0.8 V)/50 kohm; R: w = 0.5 um, l = 77 um ---
XMOB nob nob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROB nob nrob VSS sky130_fd_pr__res_high_po w=0.5 l=77
XMOBE nrob en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sleep: the tail's gate to VDD
XMOBS nob en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- OTA: tail 4x the bias (80 uA), W = 8 um L = 1 um ---
XMOT cs nob VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: W = 40 um, L = 0.3 um, 1 uA/um: weak inversion, so its Vsg
* stays small (headroom at vbp up to VDD - 0.6 V); n-well tied to the
* common source, no body effect. Separate instances for mismatch.
XMO1 nm rep cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO2 vbn vbp cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet mirror load, W = 4 um L = 1 um: its Vgs near the ring tail's vbn,
* so the output sits mid-range with little systematic offset.
XMO3 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 vbn nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Cbn: 1 pF MIM (22.4 x 22.4 um) from vbn to VSS, the dominant pole ---
XCBN vbn VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* wire loads: vbn runs about 150 um to the four ring tails and the
* cml2cmos tail (met2, 0.1 fF/um): 15 fF; the replica output is local, 5 um
CWBN vbn VSS 15f
CWREP rep VSS 1f
CWCS cs VSS 3f
.ends replica_bias
