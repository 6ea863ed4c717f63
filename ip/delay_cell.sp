* delay_cell: one stage of the Gatvo ring, a source-coupled nfet pair with
* Maneatis symmetric loads (a diode-connected pfet beside a pfet biased at
* vbp on each side). The low level of each output sits at vbp, so the swing
* is VDD - vbp and the replica-bias loop holds it to the load's own bias.
* Every element is referenced to VDD but the tail, which is a current
* source in saturation over the whole cycle; the reasons are in
* doc/design-notes.md (ring: what made the frequency follow VDD).
* Junction areas: ad = as = w*0.29, pd = ps = 2*(w+0.29), one finger; the
* drawn ring's extraction replaces them.
.subckt delay_cell VDD VSS vbp vbn vcas inp inn outp outn
* pair: 24/0.15, body on the tail (isolated p-well in deep n-well): no body
* effect, so its Vgs follows no absolute voltage and leaves the tail room
XMN1 outn inp tail tail sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN2 outp inn tail tail sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail cascode: 100/0.15 at vcas, so the tail sees neither the ripple nor
* the swing of the tail node (VDD reaches vbn through no tail Cgd)
XMC tail vcas tc VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* tail: 100/0.5 at about 3 uA/um
XMT tc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* tail capacitor to VDD (top plate on the tail): holds the tail's Vds over the cycle
XCT tail VDD sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* symmetric loads: 10/0.15, the kit's lowest pfet threshold
XMPD1 outn outn VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB1 outn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPD2 outp outp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB2 outp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends delay_cell
