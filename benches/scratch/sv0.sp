supply sensitivity diagnosis (ideal biases, scratch)
VDD VDD 0 1.8
EBP vbp 0 VDD 0 1
VBPO vbpx vbp -0.82
VBN vbnx 0 0.72
VB0 b0 0 1.8
VB1 b1 0 1.8
VB2 b2 0 0
VDDA vdda 0 1.8
XRING vdda 0 vbpx vbnx b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n ring
XREP VDD 0 vbpx en enb vbnr replica_bias
VEN en 0 1.8
VENB enb 0 0
XRING2 VDD 0 vbpx vbnr b0 b1 b2 p1p p1n p2p p2n p3p p3n p4p p4n ring
Ikick o1p 0 PULSE(0 50u 1n 100p 100p 1n 1)
Ikick2 p1p 0 PULSE(0 50u 1n 100p 100p 1n 1)
.control
foreach vs 1.62 1.8 1.98
  alter vdd dc = $vs
  alter vdda dc = $vs
  tran 20p 200n 0 20p
  let vd = v(o4p) - v(o4n)
  let vd2 = v(p4p) - v(p4n)
  meas tran a1 when vd=0 rise=1 td=100n
  meas tran a2 when vd=0 rise=21 td=100n
  meas tran b1 when vd2=0 rise=1 td=100n
  meas tran b2 when vd2=0 rise=21 td=100n
  meas tran vn avg v(vbnr) from=100n to=200n
  meas tran ia avg i(vdda) from=100n to=200n
  meas tran hi max v(o4p) from=150n to=200n
  meas tran lo min v(o4p) from=150n to=200n
  meas tran tn avg v(xring.x4.tail) from=150n to=200n
  let f1 = 20/(a2-a1)/1e6
  let f2 = 20/(b2-b1)/1e6
  echo "RES vdd $vs fixed_vbn $&f1 loop_vbn $&f2 iring $&ia hi $&hi lo $&lo tailnode $&tn"
  destroy all
end
.endc
.end
