* replica_bias: the replica-bias loop. A half delay cell scaled 1/4 (load
* at vbp, input device fully on, tail at vbn) and a five-transistor OTA
* with a pmos input pair in weak inversion, which sets vbn so that the
* replica's low level equals vbp. Cbn from vbn to VSS is the dominant pole.
* Loop sign: the replica output drives the OTA input on the mirror's diode
* side, vbp the one on its output side; a rise of the replica output lowers
* that device's current, the mirror sinks less and vbn rises, so the tail
* sinks more and the replica output falls back: negative feedback.
* The two halves are subcircuits of their own so that the loop bench can
* break the loop between them with the loop's own impedances kept.
* en = 1 runs it; en = 0 cuts the OTA's bias (the enable block then holds
* vbn at VSS).
.subckt replica_bias VDD VSS vbp en enb vbn
XOTA VDD VSS rep vbp en vbn replica_ota
XHALF VDD VSS vbp vbn rep replica_half
.ends replica_bias

* replica_half: one half delay cell at 1/4 of a ring half cell's widths.
.subckt replica_half VDD VSS vbp vbn rep
XMRL1 rep rep VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRL2 rep vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRI rep VDD rtail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRT rtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wire load: the replica output is local, 5 um: 1 fF
CWREP rep VSS 1f
.ends replica_half

* replica_ota: the five-transistor OTA, its bias and Cbn. inp is the
* non-inverting input (the mirror's diode side), inn the inverting one.
.subckt replica_ota VDD VSS inp inn en out
* --- bias: pfet diode and res_high_po, about 40 uA at tt
* (1.8 V - 0.7 V)/27.5 kohm; R: w = 0.5 um, l = 42 um (85 squares). The
* resistor alone pulls the bias node down from VDD on wake: 105 kohm left
* vbn creeping for 150 ns after en (design notes), 27.5 kohm brings it in
* about 5 ns ---
XMOB nob nob VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XROB nob nrob VSS sky130_fd_pr__res_high_po w=0.5 l=42
XMOBE nrob en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sleep: the tail's gate to VDD
XMOBS nob en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- tail: 1:1 with the bias (40 uA), W = 80 um L = 0.5 um: 0.5 uA/um,
* so its |Vdsat| stays small. The room it has is VDD - vbp (0.76 to
* 0.9 V) less the pair's Vsg (about 0.6 V); a first cut with 80 uA in 8/1
* sat 0.28 V inside triode at tt (design review DR2 run; design notes) ---
XMOT cs nob VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* input pair: W = 80 um, L = 0.15 um, 0.25 uA/um: weak inversion, Vsg
* near 0.6 V at tt. Not longer: the kit's pfet threshold rises steeply with
* L (at L = 0.3 um, |Vgs| = 0.8 V passes only 54 nA/um: gm/ID table), and
* an L = 0.3 um pair left the tail with no room (design notes). n-well
* tied to the common source, no body effect; separate instances for
* mismatch.
XMO1 nm inp cs cs sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMO2 out inn cs cs sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* nfet mirror load, W = 4 um L = 1 um: its Vgs near the ring tail's vbn,
* so the output sits mid-range with little systematic offset.
XMO3 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 out nm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Cbn: 0.5 pF MIM (15.8 x 15.8 um) from out (vbn) to VSS, the dominant
* pole (the loop's unity-gain frequency and phase margin: loop bench) ---
XCBN out VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* wire loads: vbn runs about 150 um to the four ring tails and the
* cml2cmos tail (met2, 0.1 fF/um): 15 fF; the tail node is local: 3 fF
CWBN out VSS 15f
CWCS cs VSS 3f
.ends replica_ota
