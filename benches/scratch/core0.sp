core without the converter: v2i, replica, ring, enable
VDD VDD 0 {vdd}
VC vc 0 {vc}
.param vc=0.9
VEN en 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
XV2I VDD 0 vc en enb vbp v2i
XREP VDD 0 vbp en enb vbn replica_bias
XRING VDD 0 vbp vbn b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n ring
XEN VDD 0 en enb vbp vbn enable
Ikick o1p 0 PULSE(0 50u 1n 100p 100p 1n 1)
.tran 5p 80n
.meas tran t1 when v(o4p)=v(o4n) rise=20
.meas tran t2 when v(o4p)=v(o4n) rise=40
.meas tran fosc_mhz param='20/(t2-t1)/1e6'
.meas tran vmin min v(o4p) from=60n to=80n
.meas tran vmax max v(o4p) from=60n to=80n
.meas tran vbpv avg v(vbp) from=60n to=80n
.meas tran vbnv avg v(vbn) from=60n to=80n
.meas tran repv avg v(xrep.rep) from=60n to=80n
.meas tran idd avg i(VDD) from=60n to=80n
.end
