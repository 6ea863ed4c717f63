bands: both ends of all eight bands (design review DR1, DR12); no row
* The trim's band-end runs for every band code at V_CTRL 0.7 and 1.2 V
* (trim.ctl with trim_full = 1), and f at band 0 and 1.2 V. Outside CI:
* `make bands` runs it at the three corners; doc/design_review.rst records
* what it gave.
.include lib/fixture.inc
.include lib/balanced.inc
.control
let trim_full = 1
.include lib/trim.ctl
let bi = 0
let bfa = 0
let bfb = 0
while bi < 8
  let bfa = fa[bi]
  let bfb = fb[bi]
  echo "band_f0v7_mhz_b$&bi = $&bfa"
  echo "band_f1v2_mhz_b$&bi = $&bfb"
  let bi = bi + 1
end
let bfb = fb[0]
echo "fmax_b0_1v2_mhz = $&bfb"
.endc
.end
