ring of cells with ideal tails (diagnosis only, scratch)
.include dcell_it.inc
VDD VDD 0 1.8
EBP vbp 0 VDD 0 1
VBPO vbpx vbp -0.82
X1 VDD 0 vbpx 0 o4n o4p o1p o1n dcell_it
X2 VDD 0 vbpx 0 o1p o1n o2p o2n dcell_it
X3 VDD 0 vbpx 0 o2p o2n o3p o3n dcell_it
X4 VDD 0 vbpx 0 o3p o3n o4p o4n dcell_it
C1 o1p 0 40f
C2 o1n 0 40f
C3 o2p 0 40f
C4 o2n 0 40f
C5 o3p 0 40f
C6 o3n 0 40f
C7 o4p 0 40f
C8 o4n 0 40f
Ikick o1p 0 PULSE(0 50u 1n 100p 100p 1n 1)
.control
foreach vs 1.62 1.8 1.98
  alter vdd dc = $vs
  tran 20p 200n 0 20p
  let vd = v(o4p) - v(o4n)
  meas tran a1 when vd=0 rise=1 td=100n
  meas tran a2 when vd=0 rise=21 td=100n
  meas tran hi max v(o4p) from=150n to=200n
  meas tran lo min v(o4p) from=150n to=200n
  let f1 = 20/(a2-a1)/1e6
  echo "RES vdd $vs f $&f1 hi $&hi lo $&lo"
  destroy all
end
.endc
.end
