* delay_cell: one stage of the Gatvo ring, a source-coupled pair with
* Maneatis symmetric loads (a diode-connected pfet beside a pfet biased at
* vbp on each side). The low level of each output sits at vbp, so the swing
* is VDD - vbp and the replica-bias loop holds it to the load's own bias.
* Sizes (first cut, tt 1.8 V 27 C, 300 uA tail): see the comments; the
* gm/ID and delay tables that back them are written by `make tables`
* (gatvo/gmid.py: build/tables/gmid_*.csv, build/tables/delay_cell.csv).
* Junction areas: ad = as = w*0.29, pd = ps = 2*(w+0.29), one finger.
.subckt delay_cell VDD VSS vbp vbn inp inn outp outn
* input pair: W = 6 um, L = 0.15 um; at 150 uA each side it runs at
* 25 uA/um (gm/ID about 8 /V, nfet table at L = 0.15): 0.8 V of input swing
* steers the whole tail, and its gate load on the previous stage stays small.
XMN1 outn inp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 outp inn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail: W = 24 um, L = 0.5 um; 300 uA at 12.5 uA/um gives Vdsat near 0.12 V
* at tt (gm/ID about 11 /V), and the long L keeps the current from riding
* VDD through the tail's Vds at the 25 MHz ripple.
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* symmetric loads: W = 10 um, L = 0.15 um; 150 uA in each of two pfets at
* the low level is 15 uA/um, Vsg about 0.95 V at tt (pfet table), which sets
* the swing VDD - vbp near 0.9 V.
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
.ends delay_cell
