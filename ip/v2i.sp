* v2i: V_CTRL to current, and the load bias vbp.
* A source-degenerated nfet turns V_CTRL (0.4 to 1.2 V) into a current
* Ictl ~ (V_CTRL - Vgs)/Rs and sinks it straight from the diode-connected
* symmetric-load replica on vbp. A beta-multiplier reference adds a fixed
* offset current Ioff into the same replica, which sets the least current.
* vbp rides VDD (Cbp to VDD), so every device that sinks from it is a
* self-cascoded pair (a short, wide device above a long one on one gate):
* the current then holds to about 1% while VDD moves the drain
* (doc/design-notes.md, converter). The replica is the replica half cell's
* load (two 2.5 um pfets) at its current: the same vbp.
* en = 1 runs it; en = 0 cuts every current (the enable block then holds
* vbp at VDD).
.subckt v2i VDD VSS vctrl en enb vbp
* ---- V_CTRL converter ----
* MNV 40/1 below MNVC 160/0.5, both on V_CTRL: MNV sets the current, MNVC
* holds MNV's drain while vbp moves; at ss, -20 C it conducts (weakly)
* from 0.4 V, so the current rises at every step of V_CTRL
XMNV yv vctrl ns VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNVC vbp vctrl yv VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=23.2 as=23.2 pd=90 ps=90
* Rs: res_high_po 4 x 30 um (about 2.4 kohm): the converter's gain
XRS ns nrs VSS sky130_fd_pr__res_high_po w=4 l=30
* enable switch at the foot of Rs: 16/0.15, about 50 ohm, small beside Rs
XMEN nrs en VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- diode-connected symmetric-load replica (the replica half's load) ----
XMLD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMLB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ---- offset reference: self-cascoded beta multiplier in weak inversion ----
* K = 4 (MB2 against MB1), RB about 12 kohm: Iref = n Ut ln K / RB, about
* 4 to 8 uA over the corners; each device a long one below a wide, short one
* on its gate, so the reference holds to about 1% over 1.62 to 1.98 V
XMB1 y1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1C nb1 nb1 y1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMB2 y2 nb1 nrb VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB2C pb nb1 y2 VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 ad=46.4 as=46.4 pd=180 ps=180
XRB nrb VSS VSS sky130_fd_pr__res_high_po w=1 l=37
XMB3 x3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3C pb pb x3 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=23.2 as=23.2 pd=90 ps=90
XMB4 x4 pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB4C nb1 pb x4 VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=23.2 as=23.2 pd=90 ps=90
* Ioff: MB1's current times 2 onto vbp, self-cascoded like the converter
XMO yo nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOC vbp nb1 yo VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=5.8 pd=24 ps=24
* start-up: MSU1 (0.42/20, weak) pulls nsu high while the reference is dead;
* MSU3 then pulls pb low and current starts; once nb1 rises, MSU2 (8 um,
* strong against MSU1) pulls nsu low and MSU3 lets go. It works on a
* supply ramp with en already high, since nsu rises with VDD.
XMSU1 nsu VSS nsue VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSUE nsue enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 nsu nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSU3 pb nsu VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sleep: pb to VDD and nb1 to VSS cut the reference; nsu to VSS keeps the
* start-up off
XMSP pb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN nb1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS nsu enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- Cbp: 2 pF MIM (31.6 x 31.6 um), plate on VDD: vbp rides VDD; its
* capacitance to VSS (drains, wire) stays near 2% of it ----
XCBP VDD vbp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* wire loads: vbp runs about 150 um across the macro to the ring, the
* replica and the enable switch (met2, 0.1 fF/um): 15 fF to VSS
CWBP vbp VSS 15f
.ends v2i
