* Gatvo bench fixture with the control logic beside the macro (the plan,
* section 7: the logic's netlist joins the transistor benches that it acts
* in), included by the gate deck (benches/gate.sp) in place of
* lib/fixture.inc; the sources, band pins, macro, loads and noise are the shared ones
* (lib/fixture_sources.inc, lib/fixture_pins.inc). Only en differs: VENS
* through its kit buffer is the SoC's request, run, into gatvo_ctrl
* (ip/gatvo_ctrl.sp, the routed netlist of kit cells), and the logic's en
* drives the macro's en pin, so a deck's waveform on VENS is run's: en
* rises with it at once and falls three to four clk_div2 periods after it
* (rtl/gatvo_ctrl.sv). The logic takes clk_div2 from the macro and shares
* its VDD behind RSUP; clk_out and ready each drive a
* sky130_fd_sc_hd__buf_4 input plus 20 fF, as clk does.
* rst_n comes from VRSTS through a kit buffer, high unless a deck alters
* it. A run that starts with run low pulses it low for its first 1 ns, the
* power-on reset: with run low and rst_n high the en flip-flop holds
* either state at the operating point. With run high at the start, en is
* set high at the operating point, as in the plain fixture.
.include ../../ip/gatvo_ctrl.sp
.include fixture_sources.inc
VENS ens 0 PWL(0 {vdd} 1 {vdd})
XBEN ens 0 0 VDD VDD run sky130_fd_sc_hd__buf_2
VRSTS rsts 0 PWL(0 {vdd} 1 {vdd})
XBRS rsts 0 0 VDD VDD rst_n sky130_fd_sc_hd__buf_2
XCTL VDD 0 clk_div2 rst_n run en ready clk_out gatvo_ctrl
.include fixture_pins.inc
XLCO clk_out 0 0 VDD VDD lco sky130_fd_sc_hd__buf_4
XLRD ready 0 0 VDD VDD lrd sky130_fd_sc_hd__buf_4
CLCO clk_out 0 20f
CLRD ready 0 20f
