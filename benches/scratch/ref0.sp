reference start-up debug
.include ../lib/fixture.inc
.control
alter vb1s dc = 1.8
alter @vctl[pwl] = [ 0 0.4 1 0.4 ]
alter @vens[pwl] = [ 0 0 20n 0 20.2n 1.8 ]
tran 20p 200n 0 20p
foreach t 10n 21n 22n 25n 30n 50n 100n 190n
  meas tran a$t find v(xdut.xv2i.nsu) at=$t
  meas tran b$t find v(xdut.xv2i.pb) at=$t
  meas tran c$t find v(xdut.xv2i.nb1) at=$t
  meas tran d$t find v(xdut.xv2i.nrb) at=$t
  meas tran e$t find v(xdut.enb) at=$t
  meas tran g$t find v(xdut.xv2i.nsue) at=$t
end
.endc
.end
