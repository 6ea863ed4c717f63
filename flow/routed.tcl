# What the routed layout of gatvo_ctrl leaves, read by flow/run.sh:
#   drc       violations in the detailed router's last report (5_route_drc.rpt),
#             each of which opens with a "violation type:" line
#   antenna   nets that check_antennas finds violating on the final database
#   unrouted  signal nets with two or more pins that carry no routed wire
read_db $::env(GATVO_ODB)

set f [open $::env(GATVO_DRC)]
set drc [regexp -all -line {^\s*violation type:} [read $f]]
close $f
puts "gatvo: drc = $drc"

set antenna [check_antennas -report_file [file rootname $::env(GATVO_ODB)]_antennas.rpt]
if {![string is integer -strict $antenna]} { error "check_antennas gave no count: $antenna" }
puts "gatvo: antenna = $antenna"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
puts "gatvo: unrouted = $unrouted"
