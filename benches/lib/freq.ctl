* One run at the present setting and its frequency, a fragment of a bench's
* .control (the deck creates fk = 0 and fx = 0 in the const plot first).
* 12 periods of v(outp) - v(outn) in rising zero crossings from 75 ns (in a
* 140 ns run: 200 MHz or more), once
* the ring's amplitude has settled to 0.1% (design notes); fx (MHz) is 0
* when the window does not fit. Each call takes the fresh measure names
* fqa<fk>, fqb<fk>, and counts fk up.
tran 12.5p 140n 0 12.5p
let vd = v(outp) - v(outn)
let fqa$&fk = 0
let fqb$&fk = 0
meas tran fqa$&fk when vd=0 rise=1 td=75n
meas tran fqb$&fk when vd=0 rise=13 td=75n
let fx = 0
if fqb$&fk > fqa$&fk
  let fx = 12/(fqb$&fk - fqa$&fk)/1e6
end
destroy all
let fk = fk + 1
