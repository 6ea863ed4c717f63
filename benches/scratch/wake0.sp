wake debug
.include ../lib/fixture.inc
.control
alter vb1s dc = 1.8
alter @vctl[pwl] = [ 0 0.7 1 0.7 ]
alter @vens[pwl] = [ 0 0 200n 0 200.2n 1.8 ]
save all @m.xdut.xrep.xota.xmo2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xrep.xota.xmot.msky130_fd_pr__pfet_01v8[id]
tran 20p 400n 0 20p
let vd = v(outp) - v(outn)
foreach t 150n 205n 210n 220n 250n 300n 350n 399n
  meas tran a$t find vd at=$t
  meas tran b$t find v(xdut.vbp) at=$t
  meas tran c$t find v(xdut.vbn) at=$t
  meas tran d$t find v(xdut.xv2i.nrb) at=$t
  meas tran e$t find v(xdut.xv2i.pb) at=$t
  meas tran g$t find v(xdut.xrep.xota.nob) at=$t
  meas tran h$t find v(xdut.xrep.xota.cs) at=$t
  meas tran k$t find v(xdut.xrep.rep) at=$t
  meas tran m$t find @m.xdut.xrep.xota.xmo2.msky130_fd_pr__pfet_01v8[id] at=$t
  meas tran n$t find @m.xdut.xrep.xota.xmot.msky130_fd_pr__pfet_01v8[id] at=$t
end
meas tran swl pp vd from=350n to=400n
.endc
.end
