headroom: bias headroom over V_CTRL (design review DR2, DR3, R3); no row
* Operating points at V_CTRL 0.4 to 1.2 V in 0.1 V steps (band 0; the band
* bears on no bias). Per point it prints the replica's low level minus vbp
* (reg_mv, the loop's regulation error), the OTA tail's |Vds| - |Vdsat|
* (ota_tail_margin_mv), the v2i device's Vds - Vdsat (v2i_margin_mv), and
* the ring tail node (stage 1, tail_node_mv), all at the corner's VDD; then
* the v2i's load current, the current into the diode-connected load replica
* on vbp (its two pfets' drain currents), at VDD 1.62 and 1.98 V
* (load_ua_1v62, load_ua_1v98) and its change between them relative to the
* 1.62 V value (load_rise_pct; design review R3). Device quantities need
* the schematic: signoff sim signoff/gatvo.toml headroom --schematic
* --corner C (and --at vdd=1.52,1.62 at ss_cold for DR3's ripple trough).
.include lib/fixture.inc
.control
let k = 0
let vc = 0
let rg = 0
let ot = 0
let vi = 0
let tn = 0
let vnom = 0
let ilo = 0
let ihi = 0
let ild = 0
let rise = 0
op
let vnom = v(vsup0)
destroy all
while k < 9
  let vc = 0.4 + 0.1*k
  alter @vctl[pwl] = [ 0 $&vc 1 $&vc ]
  op
  let rg = (v(xdut.xrep.rep) - v(xdut.vbp))*1000
  let ot = (abs(@m.xdut.xrep.xota.xmot.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrep.xota.xmot.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let vi = (@m.xdut.xv2i.xmnvc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xv2i.xmnvc.msky130_fd_pr__nfet_01v8[vdsat])*1000
  let tn = v(xdut.xring.x1.tail)*1000
  destroy all
  echo "reg_mv_at$&k = $&rg"
  echo "ota_tail_margin_mv_at$&k = $&ot"
  echo "v2i_margin_mv_at$&k = $&vi"
  echo "tail_node_mv_at$&k = $&tn"
* the load current at each end of the supply range (en's buffer input
* follows the supply, as the user's logic would)
  foreach vs 1.62 1.98
    alter vsup dc = $vs
    alter @vens[pwl] = [ 0 $vs 1 $vs ]
    op
    let ild = abs(@m.xdut.xv2i.xmld.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xv2i.xmlb.msky130_fd_pr__pfet_01v8[id])*1e6
    destroy all
    if $vs < 1.8
      let ilo = ild
    else
      let ihi = ild
    end
  end
  alter vsup dc = $&vnom
  alter @vens[pwl] = [ 0 $&vnom 1 $&vnom ]
  let rise = (ihi - ilo)/ilo*100
  echo "load_ua_1v62_at$&k = $&ilo"
  echo "load_ua_1v98_at$&k = $&ihi"
  echo "load_rise_pct_at$&k = $&rise"
  let k = k + 1
end
.endc
.end
