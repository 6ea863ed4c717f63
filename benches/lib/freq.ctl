* One run at the present setting and its frequency, a fragment of a bench's
* .control (the deck creates fx = 0 in the const plot first): 12 periods of
* v(outp) - v(outn) in rising zero crossings from 75 ns, once the ring's
* amplitude has settled to 0.1% (design notes), in a 120 ns run (so 270 MHz
* or more), max step 25 ps; fx (MHz) is 0 when the window does not fit.
* The names fqa and fqb are preset in each run's own plot (see trim.ctl).
tran 25p 120n 0 25p
let vd = v(outp) - v(outn)
let fqa = 0
let fqb = 0
meas tran fqa when vd=0 rise=1 td=75n
meas tran fqb when vd=0 rise=13 td=75n
let fx = 0
if fqb > fqa
  let fx = 12/(fqb - fqa)/1e6
end
destroy all
