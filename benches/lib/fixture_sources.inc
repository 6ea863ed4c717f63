* Gatvo bench fixture, first shared part: the macro's netlist, its supply
* and V_CTRL (the plan, section 5). Included only by lib/fixture.inc and
* lib/fixture_ctrl.inc, ahead of their en drive and lib/fixture_pins.inc,
* so that the plain fixture's elements keep their order, and with it
* every deck's figures. VDD comes from {vdd} through 1 ohm (VSUP carries
* a sine of zero amplitude that the jitter bench sets to 100 mV at
* 25 MHz, and VRMP in series, 0 V but for the start-up bench's supply
* ramp); V_CTRL through 10 kohm.
.include ../../ip/gatvo.sp
VSUP vsup0 0 DC {vdd} AC 0 SIN({vdd} 0 25MEG)
VRMP vsup vsup0 PWL(0 0 1 0)
RSUP vsup VDD 1
VCTL vcs 0 PWL(0 0.9 1 0.9)
RCTL vcs vctrl 10k
