bias against VDD at the setting
.include ../lib/fixture.inc
.control
alter vb1s dc = 1.8
alter @vctl[pwl] = [ 0 0.798 1 0.798 ]
foreach vs 1.62 1.8 1.98
  alter vsup dc = $vs
  op
  let idd = -i(vsup)*1e6
  let sw = v(vdd) - v(xdut.vbp)
  let vbn = v(xdut.vbn)
  let rep = v(xdut.xrep.rep) - v(xdut.vbp)
  let nd = v(vdd) - v(xdut.xv2i.nd)
  let vrb = v(xdut.xv2i.nrb)
  let ns = v(xdut.xv2i.ns)
  let i1 = @m.xdut.xv2i.xmnm.msky130_fd_pr__nfet_01v8[id]*1e6
  let i2 = @m.xdut.xv2i.xmoff.msky130_fd_pr__nfet_01v8[id]*1e6
  let i3 = @m.xdut.xv2i.xmnv.msky130_fd_pr__nfet_01v8[id]*1e6
  let i4 = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
  let i5 = @m.xdut.xrep.xhalf.xmrt.msky130_fd_pr__nfet_01v8[id]*1e6
  let i6 = @m.xdut.xv2i.xmb1.msky130_fd_pr__nfet_01v8[id]*1e6
  echo "CUR vdd $vs sink $&i1 off $&i2 ctl $&i3 ringtail $&i4 reptail $&i5 ref $&i6"
  echo "RES vdd $vs idd_ua $&idd swing $&sw vbn $&vbn reperr $&rep vsg_nd $&nd vrb $&vrb vs_v2i $&ns"
  destroy all
end
.endc
.end
