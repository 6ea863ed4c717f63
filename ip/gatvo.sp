* gatvo: the whole macro, a 400 MHz replica-biased differential ring VCO.
* Not a sign-off cell itself: the benches include this file, and the five
* leaf blocks below are the cells (so that a drawn leaf's layout is seen).
* outp/outn are stage 4 of the ring, loaded by cml2cmos only.
.include v2i.sp
.include replica_bias.sp
.include ring.sp
.include cml2cmos.sp
.include enable.sp
.subckt gatvo VDD VSS vctrl en b0 b1 b2 outp outn clk clk_div2
XV2I VDD VSS vctrl eni enb pre vbp v2i
XREP VDD VSS vbp eni enb preb vbn vcas replica_bias
XRING VDD VSS vbp vbn vcas b0 b1 b2 o1p o1n o2p o2n o3p o3n outp outn ring
XCML VDD VSS outp outn vbn eni clk clk_div2 cml2cmos
XEN VDD VSS en eni enb pre preb vbp vbn enable
.ends gatvo
