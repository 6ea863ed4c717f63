* Gatvo bench fixture (the plan, section 5), included by every bench deck
* in which the SoC drives en itself: en from VENS through a kit buffer,
* straight to the macro's en pin. The gate deck includes
* lib/fixture_ctrl.inc instead, in which the control logic drives en.
* The sources (lib/fixture_sources.inc) and the band pins, the macro, its
* loads and the ring's noise current (lib/fixture_pins.inc) are shared.
* Decks that start with en high also include lib/balanced.inc.
.include fixture_sources.inc
VENS ens 0 PWL(0 {vdd} 1 {vdd})
XBEN ens 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
.include fixture_pins.inc
