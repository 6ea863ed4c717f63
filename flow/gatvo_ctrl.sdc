# gatvo_ctrl: constraints for the stock OpenROAD flow and for the sign-off
# timing of flow/sta.tcl. Read twice in the flow: at synthesis, and again
# once the clock tree is built (::clock_tree_built 1, flow/post_cts.tcl).

# clk_div2 at its fastest: the ring's highest frequency, band 0 at V_CTRL
# 1.2 V at ff_hot, was 1476.3 MHz (tune and osc, the CI run of 2026-12-26)
# and is 1460.7 MHz since the converter's larger input pair (osc at ff_hot,
# 2026-12-27), so, settled, clk_div2 reaches at most 738.2 MHz, a period of
# 1.355 ns; constrained at 1.35 ns, a little under it. In a wake clk and
# clk_div2 run faster for a few periods before they settle.
set clk_period 1.35
create_clock -name clk_div2 -period $clk_period [get_ports clk_div2]

# 5% derate, early and late, on cells and nets, at every corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# clk_div2 comes from the divider's sky130_fd_sc_hd__dfrbp_1 (cml2cmos); the
# other inputs from the SoC's own cells. Outputs drive a few gates of the
# enable block or of the SoC: 10 fF each.
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrbp_1 -pin Q [get_ports clk_div2]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n run}]
set_load 0.010 [all_outputs]

# Behind each clock gate (the kit's sky130_fd_sc_hd__dlclkp_1, instantiated
# in the RTL), the clock's latency must run through the gate's CLK only,
# never through its enable: a combinational generated clock on the gate's
# output, named after the gate (clk_u_icg_fill, ...), whose source is what
# drives its CLK past the tree's buffers: clk_div2's port, or the gate ahead
# of it (with the source at the gate's own CLK pin, OpenSTA 3.1 did not
# return from its first timing query). Only with one corner loaded
# (flow/sta.tcl sets ::gatvo_one_corner): with the flow's two corners in one
# session, a generated clock takes the slow corner's latency at the fast one
# too, and the repair chases gating misses that are not there; there
# clk_div2 itself passes the gates.
proc gatvo_clock_source {pin} {
    set net [get_nets -of_objects $pin]
    while 1 {
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $drivers] == 0} { return [get_ports -of_objects $net] }
        if {[llength $drivers] != 1} { error "[get_full_name $pin]: no single driver" }
        set cell [get_cells -of_objects $drivers]
        set ref [get_property $cell ref_name]
        if {[string match sky130_fd_sc_hd__dlclkp_* $ref]} { return $drivers }
        if {![regexp {__(buf|clkbuf|bufbuf|clkdlybuf4s[0-9]+|dlygate4sd[0-9]|dlymetal6s[0-9]s)_[0-9]+$} $ref]} {
            error "[get_full_name $pin]: clocked through $ref, neither a buffer nor a clock gate"
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
}
if {[info exists ::gatvo_one_corner] && $::gatvo_one_corner} {
    foreach gatvo_icg [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"] {
        create_generated_clock -name clk_[get_full_name $gatvo_icg] -combinational \
            -source [gatvo_clock_source [get_pins -of_objects $gatvo_icg -filter "lib_pin_name == CLK"]] \
            [get_pins -of_objects $gatvo_icg -filter "lib_pin_name == GCLK"]
    }
}

# Once the tree is built, every clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The ports are asynchronous to clk_div2: run (the SoC's request) enters a
# two-stage synchroniser and sets en's flip-flop, rst_n resets that
# flip-flop; the macro's enable block takes en, and the SoC takes ready, as
# levels. Each port gets clk_div2 as its clock so that its paths are timed,
# a bound counted from the port or from its register's clock pin (no clock
# latency), and no hold check.
set gatvo_async_in [get_ports {run rst_n}]
set_input_delay  0 -clock clk_div2 $gatvo_async_in
set_output_delay 0 -clock clk_div2 [get_ports {en ready}]
# inputs: one period on their wires and first cells, and from run to en
# (the wake, through en's asynchronous set)
set_max_delay -ignore_clock_latency $clk_period -from $gatvo_async_in
# ready: one period from its register, so that its fall reaches the SoC
# before en falls, which the registers sequence one period later
set_max_delay -ignore_clock_latency $clk_period -to [get_ports ready]
# en's fall, from its register: nothing outside times it; two periods
set_max_delay -ignore_clock_latency [expr {2 * $clk_period}] -to [get_ports en]
# asynchronous ports: no hold relation with clk_div2
set_false_path -hold -from $gatvo_async_in
set_false_path -hold -to [get_ports {en ready}]

# en's release of the other registers' resets (en rising) comes only from
# run through en's asynchronous set, with the clock stopped; en's flip-flop
# can fall on its clock but never rise, so recovery and removal checks
# launched at its clock pin are false. The reset's assertion (en falling on
# the clock) stays timed into every pin it reaches through the registers.
set gatvo_en_reg [get_cells {awake_q*}]
if {[llength $gatvo_en_reg] != 1} { error "gatvo_ctrl.sdc: no single register awake_q" }
set_false_path -from [get_pins -of_objects $gatvo_en_reg -filter "lib_pin_name == CLK"] \
    -through [get_pins -of_objects $gatvo_en_reg -filter "direction == output"] -to [get_pins */RESET_B]
