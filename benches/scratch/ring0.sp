ring alone, fixed biases
VDD VDD 0 {vdd}
VBP vbp 0 0.9
VBN vbn 0 0.95
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
XR VDD 0 vbp vbn b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n ring
Ikick o1p 0 PULSE(0 50u 0 100p 100p 1n 1)
.tran 5p 60n
.meas tran t1 when v(o4p)=v(o4n) rise=5
.meas tran t2 when v(o4p)=v(o4n) rise=15
.meas tran fosc_mhz param='10/(t2-t1)/1e6'
.meas tran vmin min v(o4p) from=40n to=60n
.meas tran vmax max v(o4p) from=40n to=60n
.meas tran idd avg i(VDD) from=40n to=60n
.end
