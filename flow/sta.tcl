# Sign-off timing of the routed gatvo_ctrl at one corner, in OpenSTA: the
# corner's Liberty alone, the flow's final netlist and parasitics, and the
# project's SDC with the tree built (clocks propagated, 5% derate, the clock
# gates' generated clocks). flow/run.sh runs it once for each corner and
# reads its "gatvo:" lines.
read_liberty $::env(GATVO_LIB_FILE)
read_verilog $::env(GATVO_NETLIST)
link_design gatvo_ctrl
read_spef $::env(GATVO_SPEF)
set ::clock_tree_built 1
set ::gatvo_one_corner 1
read_sdc $::env(GATVO_SDC)

# Every driver of a net carries parasitics; the only unannotated drivers
# allowed are outputs with no load (a flip-flop's Q_N, a tie cell's unused
# side, the tree's dummy loads).
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
    if {[regexp {^ (\S+)$} $line -> name]} {
        set net [get_nets -quiet -of_objects [get_pins $name]]
        if {[llength $net] && [llength [get_pins -quiet -of_objects $net]] > 1} {
            error "no parasitics on the net of $name, which has loads"
        }
    }
}

# The constraints reach every endpoint but clk_out, the output clock, which
# no register of this block receives.
with_output_to_variable setup { check_setup -verbose }
puts $setup
set lines [split [string trim $setup] "\n"]
foreach {warning item} $lines {
    if {![regexp {^Warning: There is 1 (output port missing set_output_delay|unconstrained endpoint)\.$} $warning]
        || [string trim $item] ne "clk_out"} {
        error "check_setup: $warning [string trim $item]"
    }
}
if {[llength $lines] % 2} { error "check_setup: unread output" }

report_checks -path_delay max -group_path_count 5 -fields {slew cap input} -digits 4 > $::env(GATVO_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap input} -digits 4 >> $::env(GATVO_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(GATVO_REPORT)

# Worst slack in ns over every check type: setup, recovery and clock gating
# setup (max); hold, removal and clock gating hold (min).
foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no constrained $name path: $slack" }
    puts "gatvo: $name = [format %.4f $slack]"
}
