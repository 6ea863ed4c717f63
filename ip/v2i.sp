* v2i: V_CTRL to current, and the load bias vbp.
* A source-degenerated nfet turns V_CTRL (0.4 to 1.2 V) into a current
* Ictl ~ (V_CTRL - Vgs)/Rs and sinks it straight from the diode-connected
* symmetric-load replica on vbp. A beta-multiplier reference adds an
* offset current Ioff (6x its own) into the same replica, which sets the
* least current and swing. The replica is four times the replica half
* cell's load (two 10 um pfets) at four times its current: the same vbp,
* with four times the gm and slew, so vbp comes down within about 50 ns of
* en (the 1x first cut took about 100 ns; design notes).
* Cbp from vbp to VDD (plate on VDD) keeps vbp riding VDD.
* en = 1 runs it; en = 0 cuts every current (the enable block then holds
* vbp at VDD).
.subckt v2i VDD VSS vctrl en enb vbp
* --- V_CTRL converter ---
* MNV: W = 32 um, L = 0.5 um, sinking straight from the diode replica on
* vbp: at 50 uA (V_CTRL 0.8 V, tt) 1.6 uA/um. A first cut sank into its
* own pfet diode and a pfet/nfet mirror pair; at L = 0.5 um that diode's
* Vsg (1.1 V) starved MNV of Vds at ss_cold, and at L = 0.15 um the pfet
* mirror's output, at twice the diode's Vsd, multiplied the current 9x at
* tt and 15x at ff_hot instead of 4x (operating-point runs, design notes).
* Its Vds here is vbp - (V_CTRL - Vgs): the headroom bench prints it.
XMNV vbp vctrl ns VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Rs: res_high_po w = 4 um, l = 22 um (about 1.8 kohm at 325 ohm/sq): the
* gain (V_CTRL - Vgs)/Rs sets f(1.2 V)/f(0.7 V) (tune).
XRS ns nrs VSS sky130_fd_pr__res_high_po w=4 l=22
* enable switch at the foot of Rs: W = 16 um, on-resistance near 50 ohm,
* small beside Rs.
XMEN nrs en VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- diode-connected symmetric-load replica: four times the replica half
* cell's load (2 x 10 um, L = 0.15 um), at four times its current ---
XMLD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLB vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- offset reference: beta multiplier, Iref = 6.6 uA at tt (op run) ---
* MB1 diode W = 2 um, MB2 W = 8 um (K = 4), both L = 1 um; RB = 12 kohm
* (res_high_po w = 1, l = 37): Iref = 2/(un Cox W/L RB^2) (1 - 1/sqrt K)^2.
XMB1 nb1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 pb nb1 nrb VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB nrb VSS VSS sky130_fd_pr__res_high_po w=1 l=37
* pfet mirror of the reference, W = 4 um L = 1 um each
XMB3 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 nb1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ioff: MB1's current mirrored 6x into the load replica (W = 12 um L = 1 um)
XMOFF vbp nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* start-up: MSU1 (weak pfet, W = 0.42 um L = 8 um, near 1 uA) pulls nsu high
* while the reference is dead; MSU3 then pulls pb low and current starts;
* once nb1 rises, MSU2 pulls nsu low and MSU3 lets go. It works on a
* supply ramp with en already high, since nsu rises with VDD.
XMSU1 nsu VSS nsue VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSUE nsue enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 nsu nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU3 pb nsu VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sleep: pb to VDD and nb1 to VSS cut the reference (no static current);
* nsu to VSS keeps the start-up off.
XMSP pb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN nb1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS nsu enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- Cbp: 1 pF MIM (22.4 x 22.4 um), plate on VDD; tau = Cbp/gm of the
* diode replica, near 1 ns at 90 uA (gm near 1 mS); DR10's trade of Cbp
* against wake: make review ---
XCBP VDD vbp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* wire loads: vbp runs about 150 um across the macro to the ring, the
* replica and the enable switch (met2, 0.1 fF/um): 15 fF; to VSS this is
* the part that hurts ripple rejection, so it is kept short.
CWBP vbp VSS 15f

.ends v2i
