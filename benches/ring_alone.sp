ring_alone: the ring by itself at a fixed bias, band 0 against band 7
* A block bench of the drawn ring (signoff/ring.toml): the ring with no
* other block, biased by bench sources as the replica loop would bias it
* (ideal sources are the fixture's, never the macro's):
*   vbn from a diode-connected copy of a quarter of one tail (25/0.5) fed
*   by itail/4, so each tail carries about itail;
*   vbp from a diode-connected copy of one 10/0.15 load fed by itail/2,
*   so that a side's two loads carry the whole tail current at vbp, the
*   low level the replica loop sets;
*   vcas from an nfet diode of the tails' length (4/0.5) fed by 0.16 itail,
*   four times the tails' current density, as the replica bias makes it.
* The band pins sit at a rail: all at VSS (band 0, no unit switched in),
* then all at VDD (band 7). A 0.5 ns current pulse across stage 1 starts
* the ring from its balanced point. Each run reads 10 periods of
* v(o4p) - v(o4n) in rising zero crossings, from 40 ns at band 0 and 60 ns
* at band 7, once the amplitude is within a few % of its settled value
* (design notes, every bench); the windows fit 170 MHz at band 0 and
* 85 MHz at band 7.
* Figures: f_b0_mhz and f_b7_mhz, and span = f_b0 / f_b7, the frequency
* range of the band bank at this bias. A ring that does not oscillate
* fails its measures, and the run prints no figure.
* Run: signoff sim signoff/ring.toml ring_alone --corner C
.include ../ip/ring.sp
.param itail=300u bsel=0
VSUP VDD 0 {vdd}
IBN VDD vbn {itail/4}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
IBP vbp 0 {itail/2}
XBP vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
IBC VDD vcas {0.16*itail}
XBC vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VBAND band 0 {bsel*vdd}
XDUT VDD 0 vbp vbn vcas band band band o1p o1n o2p o2n o3p o3n o4p o4n ring
IKICK o1p o1n PULSE(0 20u 0.2n 0.1n 0.1n 0.5n 1)
.control
save v(o4p) v(o4n)
tran 10p 100n 0 10p
let vd = v(o4p) - v(o4n)
meas tran fa0 when vd=0 rise=1 td=40n
meas tran fb0 when vd=0 rise=11 td=40n
let f0 = 10/(fb0 - fa0)/1e6
echo "f_b0_mhz = $&f0"
set f0 = "$&f0"
destroy all
alterparam bsel=1
reset
tran 10p 180n 0 10p
let vd = v(o4p) - v(o4n)
meas tran fa7 when vd=0 rise=1 td=60n
meas tran fb7 when vd=0 rise=11 td=60n
let f7 = 10/(fb7 - fa7)/1e6
echo "f_b7_mhz = $&f7"
let span = $f0/f7
echo "span = $&span"
.endc
.end
