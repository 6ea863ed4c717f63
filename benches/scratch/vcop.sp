bias currents against V_CTRL (scratch)
.include ../lib/fixture.inc
.control
alter vb1s dc = 1.8
foreach vc 0.4 0.7 1.2
  alter @vctl[pwl] = [ 0 $vc 1 $vc ]
  op
  let i1 = @m.xdut.xv2i.xmoff.msky130_fd_pr__nfet_01v8[id]*0
  let i2 = @m.xdut.xv2i.xmoff.msky130_fd_pr__nfet_01v8[id]*1e6
  let i3 = @m.xdut.xv2i.xmnv.msky130_fd_pr__nfet_01v8[id]*1e6
  let i4 = @m.xdut.xring.x1.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
  let i5 = @m.xdut.xrep.xhalf.xmrt.msky130_fd_pr__nfet_01v8[id]*1e6
  let sw = v(vdd) - v(xdut.vbp)
  let ns = v(xdut.xv2i.ns)
  let nd = 0
  echo "CUR vc $vc ctl $&i3 sink $&i1 off $&i2 ringtail $&i4 reptail $&i5 swing $&sw v2i_s $&ns v2i_d $&nd"
  destroy all
end
.endc
.end
