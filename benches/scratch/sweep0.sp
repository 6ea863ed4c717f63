core sweep: band ends
VDD VDD 0 {vdd}
VC vc 0 0.7
VEN en 0 {vdd}
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
XV2I VDD 0 vc en enb vbp v2i
XREP VDD 0 vbp en enb vbn replica_bias
XRING VDD 0 vbp vbn b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n ring
XEN VDD 0 en enb vbp vbn enable
Ikick o1p 0 PULSE(0 50u 1n 100p 100p 1n 1)
.control
foreach bb 0 1 2 3 4 5 6 7
  let bv = $bb
  let v0 = 1.8*(bv - 2*floor(bv/2))
  let v1 = 1.8*(floor(bv/2) - 2*floor(bv/4))
  let v2 = 1.8*floor(bv/4)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  foreach vv 0.7 1.2
    alter vc dc = $vv
    tran 10p 150n
    let vd = v(o4p) - v(o4n)
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=6
    meas tran tb when vd=0 rise=18
    let f = 12/(tb-ta)/1e6
    echo "RES band $bb vc $vv f $&f"
  end
end
.endc
.end
