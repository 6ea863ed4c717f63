* Gatvo bench fixture, second shared part, after the en drive: the band
* pins through kit buffers (real edges, the user's logic), the macro,
* clk and clk_div2 each driving a sky130_fd_sc_hd__buf_4 input plus
* 20 fF of wire, and the ring's noise current. No .ic here: the ring
* starts from its operating point, disturbed only by INZ, a seeded
* trrandom current between the stage-4 outputs that stands for device
* noise (design review DR5). INZ is no part of the macro.
VB0S b0s 0 0
VB1S b1s 0 0
VB2S b2s 0 0
XBB0 b0s 0 0 VDD VDD b0 sky130_fd_sc_hd__buf_2
XBB1 b1s 0 0 VDD VDD b1 sky130_fd_sc_hd__buf_2
XBB2 b2s 0 0 VDD VDD b2 sky130_fd_sc_hd__buf_2
XDUT VDD 0 vctrl en b0 b1 b2 outp outn clk clk_div2 gatvo
XLCK clk 0 0 VDD VDD lck sky130_fd_sc_hd__buf_4
XLDV clk_div2 0 0 VDD VDD ldv sky130_fd_sc_hd__buf_4
CLCK clk 0 20f
CLDV clk_div2 0 20f
* INZ: white current noise of 0.29 uA sigma held 200 ps (one-sided density
* sqrt(2 x 200 ps) x 0.29 uA = 5.8 pA/rtHz, flat to 2.5 GHz, above the
* fastest ring frequency), the order of sqrt(4kT x 2 mS) for one stage;
* the pn bench prints the .noise density at a stage output. Each new value
* is a time point: a 10 ps hold cost four times the points of a 100 ps one
* (speed test at tt, 2026-12-25), and 200 ps halves them again.
INZ outp outn dc 0 trrandom(2 200p 0 0.29u 0)
