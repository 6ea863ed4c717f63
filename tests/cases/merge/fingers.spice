* Written for tests/test_merge_parallel.py: a tail in three fingers, the
* middle one drawn with drain and source the other way round, a lone
* device, a capacitor and a wiring capacitor.
.subckt cell VDD VSS tail vbn out
X0 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.5
X1 VSS vbn tail VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.75 ps=4 w=2 l=0.5
X2 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.5 ps=3 w=2 l=0.5
X3 out out VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X4 out VSS sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
Cw0 tail VSS 1.5e-15
.ends cell
