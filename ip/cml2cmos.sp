* cml2cmos: the CML-to-CMOS converter and divide-by-two of Gatvo.
* Two mirror-image five-transistor amplifiers (nfet pair, pfet mirror load)
* take ring stage 4 (inp/inn). Half A's output oa falls when inn rises and
* half B's output ob falls when inp rises, so ob is oa shifted by half a
* period: both cross, at equal times apart, at the mirror diode's level at
* balance, Vx = VDD - Vsg(mirror, tail/2). Each output drives a first stage
* whose trip point is a replica of Vx (a pfet the size of the mirror pfet
* against a sink of half the tail current, both from vbn, plus a small nfet),
* so that oa is sliced where its duty cycle is 50% at every corner (dc
* operating point with inp = inn and the bench's 300 uA bias: Vx is 0.39 V
* at ss 1.62 V -20 C, 0.67 V at tt and 0.97 V at ff 1.98 V 85 C; a plain
* inverter of n 1 um, p 3 um trips at 0.76, 0.89 and 1.02 V there).
* A weak cross-coupled inverter pair between the two first-stage outputs aa
* and ab keeps them complementary and averages the mirror edge of one half
* with the direct edge of the other. clk is aa through three inverters; an
* equal first inverter on ab keeps the two loads alike.
* sky130_fd_sc_hd__dfrbp_1 with D = Q_N divides clk by two, RESET_B from en;
* Q through two inverters is clk_div2.
* The tails and sinks sit at the ring's vbn, so the converter's current
* follows the ring's speed; in sleep the enable block pulls vbn to VSS and
* they turn off. Sleep state (en low): oa = ob = VDD through two small
* pfets, aa = ab = VSS (first-stage nfets), the cross-coupled pair cut from
* both rails, x1 = VDD, x2 = VSS, clk = VDD, Q = VSS (reset), clk_div2 = VSS.
* Devices: nfet_01v8 and pfet_01v8 only. Five pfets are off in sleep with
* VDD across them: the first stages' XCA and XCB (gate oa/ob = VDD, drain
* aa/ab = VSS), the pair's rail switch XKH (kp falls to VSS through the
* pair), XX2P (x2 = VSS) and XQ2P (clk_div2 = VSS). They have L = 0.2 um:
* off with VDD across it, pfet_01v8 leaks 56 nA/um at L = 0.15 um, 1.4 nA/um
* at 0.18 um, 0.13 nA/um at 0.2 um and 0.005 nA/um at 0.25 um (dc operating
* point, ff 1.98 V 85 C, Vgs = 0), while at 0.2 um it still gives 123 uA/um
* on (Vsg = Vsd = 1.8 V, tt; 183 uA/um at 0.15 um). Every other pfet is on in
* sleep, or has both ends at one level: the mirror pfets sit in series with
* the off tails (da, db near VDD; oa, ob = VDD), and the cross-coupled
* pfets have kp and their drains at VSS. Asleep at ff 1.98 V 85 C (dc
* operating point) the block draws 1.1 nA, 0.35 nA of it through the five
* L = 0.2 um pfets and 0.14 nA through the clk driver's nfet.
* Junction areas: ad = as = w*0.29, pd = ps = 2*(w+0.29), one finger.
.subckt cml2cmos VDD VSS inp inn vbn en clk clk_div2
* ---- half A: oa rises through the mirror when inp goes high ----
* tail: W = 8 um, L = 0.5 um, a third of the ring's 24 um tail at the same
* vbn, so a third of its current (93 uA with 300 uA in the ring, tt,
* dc). At 6 um the L = 0.2 um mirror's slower edges made clk's duty at
* 2 GHz (tt) move 0.36% per mV of offset on the mirror's output gate;
* 8 um brings that to 0.13%/mV for 48 uA more at 400 MHz (block bench).
XTA ta vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair: W = 2 um, L = 0.15 um; each input drives two such gates (one in each
* half): 8 fF a side with Miller and the input wire, from the charge that
* an input gives up over one fall at 400 MHz (7.8 to 8.4 fF over the
* corners), within the ring node's budget of 10 fF.
XA1 da inp ta VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 oa inn ta VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror: W = 3 um, L = 0.2 um, the first stage's pfet in size and length so
* that Vx and the trip point track; 15 uA/um at balance, Vsg 1.13 V at tt
* (dc); a small diode node, both gates 1.2 um2. In sleep it carries only
* the off tail's leakage.
XA3 da da VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA4 oa da VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- half B: the mirror image (inputs swapped), same sizes ----
XTB tb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1 db inn tb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 ob inp tb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 db db VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4 ob db VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- enable ----
* enb: minimum inverter; en only changes at wake and sleep. Its pfet is on
* in sleep, its nfet off (0.05 nA/um).
XEN enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sleep holds: minimum pfets pull oa and ob to VDD while en is low (the
* tails are off then, so they fight only leakage). Both go high: a
* pull-down on either would draw the mirror's current through the pair,
* whose gates sit at VDD in sleep. On in sleep, off in run: only drain
* load, so L stays 0.15 um.
XSA oa en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB ob en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- first stages: trip point = Vx ----
* pfet: W = 3 um, L = 0.2 um, the mirror pfet's size: with the sink at half
* the tail current it turns over where the mirror sits at balance. Off in
* sleep with VDD across it (gate oa = VDD, aa = VSS): L = 0.2 um.
XCA aa oa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCB ab ob VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sink: W = 4 um, L = 0.5 um at vbn, half of the 8 um tail: tail/2.
XKSA aa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKSB ab vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet: W = 1 um, L = 0.5 um, gate on oa: speeds aa's fall beyond the
* sink's current and holds aa low in sleep. Long L for matching: at
* L = 0.15 um a 0.42 um nfet has a 62 mV Vgs sigma (ss -20 C, 30 draws),
* this one 7 mV; the spread of clk's duty over 10 mismatch draws at ss
* -20 C in the block bench (its driver's own mismatch included) fell from
* 1.45% to 1.28% sigma with it.
XDA aa oa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB ab ob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- cross-coupled pair between aa and ab ----
* n 0.7 um, p 1.4 um: weaker than the first stages' pfets, which must flip
* it, strong enough to pull each node with the other's fast edge; twice as
* wide, it widened the duty spread over mismatch draws (1.8% sigma at ss
* -20 C, an earlier cut) and drew 25 uA more. In sleep kp, aa and ab are
* all at VSS: no Vds on the pfets.
XKAN ab aa kn VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XKAP ab aa kp VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKBN aa ab kn VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XKBP aa ab kp VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* rail switches of the pair, open in sleep so that it cannot fight the
* first stages (both outputs low then); shared by both sides. The pfet is
* off in sleep with VDD across it: L = 0.2 um, W = 3 um, about the width of
* both pair pfets; the nfet twice the pair's nfet width.
XKH kp enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKF kn en VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* ---- clk buffer: three inverters from aa, a twin of the first on ab ----
* aa's edges are slow (its fall comes from the sink, a long-L nfet and the
* cross-coupled pair), so it drives only a small inverter; three stages give
* clk = VDD in sleep with the last pfet on.
* x1: n 0.7 um, p 1 um, a light load on aa; the ratio sets where aa's slow
* edges are sliced and centres clk's duty over the corners (block bench,
* no mismatch: n 0.5 um, 50.9 to 51.1%; n 0.6 um, 50.2 to 50.5%; n 0.7 um,
* 49.5 to 50.1%). Its pfet is on in sleep (aa = VSS). Its twin y1 loads ab
* alike.
XX1N x1 aa VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XX1P x1 aa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XY1N y1 ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XY1P y1 ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2: n 1.5 um, p 4.4 um at L = 0.2 um (off in sleep with VDD across it,
* x2 = VSS), a fan-out of about 3 to the clk driver; at 0.2 um, 4.4 um
* pulls up about as hard as 3 um at 0.15 um (540 uA on at tt).
XX2N x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XX2P x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 ad=1.28 as=1.28 pd=9.38 ps=9.38
* clk driver: n 2.5 um, p 7.5 um: a buf_4 input, the divider's CLK and
* 20 fF with 10-90% edges under 80 ps at ss 1.62 V -20 C (a single stage
* from aa, n 2 um, p 6 um, gave 104 ps in an earlier cut); the 3:1 ratio
* evens its rise and fall. Its pfet is on in sleep (clk = VDD), so it keeps
* L = 0.15 um; the nfet leaks 0.05 nA/um.
XI2N clk x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XI2P clk x2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
* ---- divide-by-two: kit flip-flop, D = Q_N, reset while en is low ----
XDIV clk qn en VSS VSS VDD VDD q qn sky130_fd_sc_hd__dfrbp_1
* clk_div2 buffer, two inverters from Q (Q_N, in the toggle loop, stays
* unloaded): the cell's own Q output gave 10-90% rises of 380 ps at tt and
* 610 ps at ss -20 C into a buf_4 input and 20 fF.
* first: n 0.5 um, p 1 um, a light load on Q; its pfet is on in sleep.
XQ1N qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQ1P qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second: n 1.5 um, p 4.4 um at L = 0.2 um (off in sleep with VDD across
* it: clk_div2 is low while the flip-flop is reset), a buf_4 input and
* 20 fF; the same pull-up as x2's.
XQ2N clk_div2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XQ2P clk_div2 qb VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 ad=1.28 as=1.28 pd=9.38 ps=9.38
* ---- wire loads (met1, about 0.15 fF/um with fringe) ----
* inputs, 12 um each from the block edge to both halves' pair gates
CW1 inp VSS 1.8f
CW2 inn VSS 1.8f
* amplifier outputs, 8 um each to the first stage
CW3 oa VSS 1.2f
CW4 ob VSS 1.2f
* mirror diode nodes, 4 um each
CW5 da VSS 0.6f
CW6 db VSS 0.6f
* tail nodes, 3 um each
CW7 ta VSS 0.5f
CW8 tb VSS 0.5f
* first-stage outputs with the cross-coupled pair and the buffer, 8 um each
CW9 aa VSS 1.2f
CW10 ab VSS 1.2f
* buffer nodes, 4 um each
CW14 x1 VSS 0.6f
CW15 x2 VSS 0.6f
* clk, 20 um to the divider and the block's output pin
CW11 clk VSS 3f
* divider loop Q_N to D, 5 um; Q and the buffer's middle node, 4 um each;
* clk_div2, 10 um to the output pin
CW12 qn VSS 0.8f
CW16 q VSS 0.6f
CW17 qb VSS 0.6f
CW13 clk_div2 VSS 1.5f
.ends cml2cmos
