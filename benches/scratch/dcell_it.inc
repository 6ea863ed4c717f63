* delay_cell: one stage of the Gatvo ring, a source-coupled pair with
* Maneatis symmetric loads (a diode-connected pfet beside a pfet biased at
* vbp on each side). The low level of each output sits at vbp, so the swing
* is VDD - vbp and the replica-bias loop holds it to the load's own bias.
* Operating point at the 400 MHz setting (tt, 1.8 V, 27 C, band 2): tail
* near 90 uA, VDD - vbp near 0.82 V (operating-point runs of the macro,
* 2026-12-25). The plan budgeted 250 to 360 uA a tail; the cell is small
* enough that 400 MHz needs far less (power bench: 0.65 mA for the macro).
* Tables behind the sizes: `make tables` (gatvo/gmid.py) writes
* build/tables/gmid_*.csv and build/tables/delay_cell_tt.csv.
* Junction areas: ad = as = w*0.29, pd = ps = 2*(w+0.29), one finger.
.subckt dcell_it VDD VSS vbp vbn inp inn outp outn
* input pair: W = 6 um, L = 0.15 um; at 45 uA a side it runs near
* 7.5 uA/um (nfet table, L = 0.15: Vgs about 0.72 V); 0.8 V of input swing
* steers the whole tail, and its gate load on the previous stage stays
* near 9 fF.
XMN1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail: W = 24 um, L = 0.5 um: about 4 uA/um at 90 uA (nfet table: gm/ID
* near 14 /V, moderate inversion), with its node at 0.30 to 0.38 V at tt
* (headroom bench); a 72/1.5 tail followed VDD a little less (op runs) but
* put 4 pF on vbn and slowed wake (design notes).
IT tail VSS 83u
* symmetric loads: W = 10 um, L = 0.15 um (the lowest pfet threshold of
* the kit; longer L raises it steeply); at the low level both pfets of a
* side share the 90 uA, 4.5 uA/um, Vsg near 0.82 V (pfet table), which is
* the swing.
XMPD1 outn outn VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB1 outn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPD2 outp outp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB2 outp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire loads: each output runs about 25 um of met1/met2 to the next stage
* and its band bank (0.12 fF/um plus fringe): 4 fF each; the tail node is a
* 5 um stub: 1 fF.
CW1 outp VSS 4f
CW2 outn VSS 4f
CW3 tail VSS 1f
.ends dcell_it
