* v2i: V_CTRL to current, and the load bias vbp.
* A source-degenerated nfet turns V_CTRL (0.4 to 1.2 V) into a current
* Ictl ~ (V_CTRL - Vgs)/Rs and sinks it straight from the diode-connected
* symmetric-load replica on vbp. A beta-multiplier reference adds a fixed
* offset current Ioff into the same replica, which sets the least current.
* vbp rides VDD (Cbp to VDD), so every device that sinks from it is a
* self-cascoded pair (a short, wide device above a long one on one gate):
* the current then holds to about 1% while VDD moves the drain
* (doc/design-notes.md, converter). The replica is twice the
* replica half cell's load at twice its current: the same vbp.
* en = 1 runs it; en = 0 cuts every current (the enable block then holds
* vbp at VDD). pre (from the enable block, about 50 ns after en rises)
* switches in a copy of the converter and the replica beside them.
.subckt v2i VDD VSS vctrl en enb pre vbp
* ---- V_CTRL converter ----
* MNV 80/1 below MNVC 320/0.5, both on V_CTRL: MNV sets the current, MNVC
* holds MNV's drain while vbp moves; at ss, -20 C it conducts (weakly)
* from 0.4 V, so the current rises at every step of V_CTRL
XMNV yv vctrl ns VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNVC vbp vctrl yv VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 ad=46.4 as=46.4 pd=180 ps=180
* Rs: res_high_po 8 x 30 um (about 1.2 kohm): the converter's gain
XRS ns nrs VSS sky130_fd_pr__res_high_po w=8 l=30
* enable switch at the foot of Rs: 32/0.15, about 25 ohm, small beside Rs
XMEN nrs en VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* ---- diode-connected symmetric-load replica: twice the replica half's
* load at twice its current (same vbp), for gm on vbp ----
XMLD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- offset reference: self-cascoded beta multiplier in weak inversion ----
* K = 4 (MB2 against MB1), RB about 12 kohm: Iref = n Ut ln K / RB, 4.5 to
* 7.5 uA over the corners; each device a long one below a wide, short one on
* its gate: about 1.5% over 1.62 to 1.98 V; gates of about 0.9 pF on nb1,
* so that it settles in a few ns after en
XMB1 y1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1C nb1 nb1 y1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMB2 y2 nb1 nrb VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2C pb nb1 y2 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 ad=18.6 as=18.6 pd=70 ps=70
XRB nrb VSS VSS sky130_fd_pr__res_high_po w=1 l=37
XMB3 x3 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3C pb pb x3 VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=9.28 as=9.28 pd=40 ps=40
XMB4 x4 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4C nb1 pb x4 VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=9.28 as=9.28 pd=40 ps=40
* Ioff: MB1's current times 8 onto vbp (about a third of the converter's
* current at the setting: the ring runs near 150 MHz at V_CTRL 0.4 V and
* starts, wakes and tunes there), self-cascoded like the converter
XMO yo nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMOC vbp nb1 yo VSS sky130_fd_pr__nfet_01v8 w=96 l=0.3 ad=14 as=14 pd=64 ps=64
* start-up: MSU1 (0.42/4) pulls nsu high while the reference is dead;
* MSU3 (2/0.5) then pulls pb low and current starts within a few ns; once
* nb1 rises, MSU2 (8 um, strong against MSU1) pulls nsu low and MSU3 lets go. It works on a
* supply ramp with en already high, since nsu rises with VDD.
XMSU1 nsu VSS nsue VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSUE nsue enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 nsu nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSU3 pb nsu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sleep: pb to VDD and nb1 to VSS cut the reference; nsu to VSS keeps the
* start-up off
XMSP pb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN nb1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS nsu enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sleep: the self-cascode nodes to their rails (minimum size), so the charge
* that nb1 and pb kick onto them cannot stay: a wake after a sleep of a few
* ns or more starts the reference from one state (design notes: short sleep)
XMSY1 y1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSY2 y2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSYO yo enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSX3 x3 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSX4 x4 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- wake preset: while pre is high, a copy of the converter at about
* eight times its current (a short device, little gate load on V_CTRL; its exact
* current does not matter, since vbp settles from there in a few ns) and a
* 8.8x copy of the replica (so that vbp lands within a few mV) join vbp through switches that keep their drains
* off vbp the rest of the time ----
XMNVP dvp vctrl nsp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.8 as=27.8 pd=192.58 ps=192.58
XRSP nsp nrs VSS sky130_fd_pr__res_high_po w=64 l=30
XMSWV vbp pre dvp VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* the offset's copy at about eight times (short: little charge on nb1 at release)
XMOP dop nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 ad=18.6 as=18.6 pd=128.58 ps=128.58
XMSWO vbp pre dop VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLDP dlp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.58 ps=88.58
XMLBP dlp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.8 as=12.8 pd=88.58 ps=88.58
XMSWL vbp pre dlp VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ---- Cbp: 2 pF MIM (31.6 x 31.6 um), plate on VDD: with the replica's gm
* it holds vbp to VDD at 25 MHz against the sinks' Cgd and junctions;
* larger, it slows wake and every step of V_CTRL (doc/design-notes.md) ----
XCBP VDD vbp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* wire loads: vbp runs about 150 um across the macro to the ring, the
* replica and the enable switch (met2, 0.1 fF/um): 15 fF to VSS
CWBP vbp VSS 15f
.ends v2i
