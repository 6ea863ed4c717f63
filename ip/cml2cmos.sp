* cml2cmos: the CML-to-CMOS converter and divide-by-two of Gatvo.
* Two mirror-image five-transistor amplifiers (nfet pair, pfet mirror load)
* take ring stage 4 (inp/inn); half A's output oa and half B's ob cross, half
* a period apart, at the mirror diode's level Vx. Each drives a first stage
* whose trip point is a replica of Vx, so that clk's duty stays near 50% at
* every corner; a weak cross-coupled pair keeps the two first-stage outputs
* complementary. clk is aa through three inverters; sky130_fd_sc_hd__dfrbp_1
* with D = Q_N divides it by two (reset while en is low). Tails and sinks sit
* at the ring's vbn, so the converter's current follows the ring's speed.
* Sleep (en low): oa = ob = VDD, aa = ab = VSS, clk = VDD, clk_div2 = VSS;
* pfets that are off in sleep with VDD across them are at L = 0.2 um for
* leakage (doc/design-notes.md, cml2cmos).
* Junction areas: ad = as = w*0.29, pd = ps = 2*(w+0.29), one finger.
.subckt cml2cmos VDD VSS inp inn vbn en clk clk_div2
* ---- half A: oa rises through the mirror when inp goes high ----
* tail 24/0.5 at vbn: a current large for the small mirror, so oa slews fast
* through the trip point and the mirror's mismatch moves clk's edges little
XTA ta vbn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pair 4/0.15: saturated at the tail's current; 16 fF a side on the ring node with both halves
XA1 da inp ta VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 oa inn ta VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror 3/0.2: the first stage's pfet in size and length, so Vx and the trip
* point track; small, so little capacitance on oa and a high overdrive
XA3 da da VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA4 oa da VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- half B: the mirror image (inputs swapped), same sizes ----
XTB tb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XB1 db inn tb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 ob inp tb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 db db VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4 ob db VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- enable ----
* enb: minimum inverter; en only changes at wake and sleep
XEN enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sleep holds: oa and ob to VDD while en is low (a pull-down would draw current)
XSA oa en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB ob en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- first stages: trip point = Vx ----
* pfet 3/0.2, the mirror pfet's size; off in sleep with VDD across it
XCA aa oa VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCB ab ob VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sink 12/0.5 at vbn: half the tail's current, so the stage turns over at Vx
XKSA aa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XKSB ab vbn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* nfet 0.9/0.5 on oa: speeds aa's fall, holds aa low in sleep; long for
* matching; its width centres clk's duty on the ring's at every corner
XDA aa oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.26 as=0.26 pd=2.38 ps=2.38
XDB ab ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.26 as=0.26 pd=2.38 ps=2.38
* ---- cross-coupled pair between aa and ab: weaker than the first stages ----
XKAN ab aa kn VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XKAP ab aa kp VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKBN aa ab kn VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XKBP aa ab kp VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* rail switches of the pair, open in sleep (the pfet off with VDD across it: L = 0.2 um)
XKH kp enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKF kn en VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
* ---- clk buffer: three inverters from aa, a twin of the first on ab ----
* x1: n 1 um, p 1 um, a light load on aa; its ratio centres clk's duty
XX1N x1 aa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1P x1 aa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XY1N y1 ab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XY1P y1 ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2: n 1.5 um, p 4.4 um at L = 0.2 um (off in sleep), fan-out of 3 to the driver
XX2N x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XX2P x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 ad=1.28 as=1.28 pd=9.38 ps=9.38
* clk driver: n 2.5 um, p 7.5 um: a buf_4 input, the divider and 20 fF under 80 ps
XI2N clk x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XI2P clk x2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
* ---- divide-by-two: kit flip-flop, D = Q_N, reset while en is low ----
XDIV clk qn en VSS VSS VDD VDD q qn sky130_fd_sc_hd__dfrbp_1
* clk_div2 buffer, two inverters from Q (Q_N, in the toggle loop, stays unloaded)
XQ1N qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XQ1P qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second: n 1.5 um, p 4.4 um at L = 0.2 um (off in sleep: clk_div2 low in reset)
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
