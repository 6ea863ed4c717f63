* replica_bias: the replica-bias loop. A half delay cell scaled 1/4 (load
* at vbp, input device fully on, tail at vbn) and a five-transistor OTA
* with a pfet input pair in weak inversion, which sets vbn so that the
* replica's low level equals vbp. The tails' gates and the MIM on vbn are
* the dominant pole.
* Loop sign: the replica output drives the OTA input on the mirror's diode
* side, vbp the one on its output side; a rise of the replica output lowers
* that device's current, the mirror sinks less and vbn rises, so the tail
* sinks more and the replica output falls back: negative feedback.
* The OTA's tail is biased from vbp, so its current and its offset follow
* the swing, never VDD (doc/design-notes.md, replica loop). en/enb are
* kept for the block's interface: vbp at VDD (enable block) turns it off.
* The two halves are subcircuits of their own so that the loop bench can
* break the loop between them with the loop's own impedances kept.
.subckt replica_bias VDD VSS vbp en enb preb vbn vcas
XOTA VDD VSS rep vbp vbp preb vbn replica_ota
XHALF VDD VSS vbp vbn vcas rep replica_half
* vcas for the tail cascodes: a pfet at vbp (about 50 uA, following the
* loads' current) into an nfet diode of the tails' length at about four
* times their current density: the cascodes leave the tails about 0.2 V
XMVP vcas vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMVN vcas vcas VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sleep: vcas to VSS
XMVS vcas enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWVC vcas VSS 15f
.ends replica_bias

* replica_half: one half delay cell at 1/4 of a ring half cell's widths,
* its input device's body on its source like the ring's pair.
.subckt replica_half VDD VSS vbp vbn vcas rep
XMRL1 rep rep VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRL2 rep vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRI rep VDD rtail rtail sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRC rtail vcas rtc VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRT rtc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* wire load: the replica output is local, 5 um: 1 fF
CWREP rep VSS 1f
.ends replica_half

* replica_ota: the five-transistor OTA and Cbn. inp is the non-inverting
* input (the mirror's diode side), inn the inverting one; vb is its tail bias.
.subckt replica_ota VDD VSS inp inn vb preb out
* tail: 10/0.15 at Vsg = VDD - vbp, the loads' own bias and length: 10 to
* 60 uA, following the ring's current, never VDD
XMOT cs vb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wake boost: about 300 uA more while preb is low (the enable block's
* preset window), so that vbn follows the loop at wake within a few ns
XMOTB cs preb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 80/0.15, weak inversion (the kit's pfet threshold rises
* steeply with L); n-well on the common source; separate instances for mismatch
XMO1 nm inp cs cs sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMO2 out inn cs cs sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* nfet mirror load, 12/1: its Vgs near vbn at the OTA's current, so the two
* sides see equal Vds and the regulation error stays within a few mV
XMO3 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMO4 out nm VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Cbn: 2 pF MIM (31.6 x 31.6 um) from vbn to VSS: it holds vbn against the
* replica's own 25 MHz error, which the OTA passes on
XCBN out VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* wire loads: vbn runs about 150 um to the four ring tails and the
* cml2cmos tail (met2, 0.1 fF/um): 15 fF; the tail node is local: 3 fF
CWBN out VSS 15f
CWCS cs VSS 3f
.ends replica_ota
