# sign-off timing of the routed logic (decimator and pointer) at one corner
# reads LIBERTY, NETLIST, SPEF, SDC and REPORT from the environment
set sta_recovery_removal_checks_enabled 1

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design saunify_digital
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]

# parasitics on every driven net
# Adders whose sum or carry is unused leave output pins on no net, which
# the annotation report counts too. Only drivers with a load are counted.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {[llength $pin] == 1} {
        set net [$pin net]
        if {$net eq "NULL"} continue
        set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
        set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
        if {[llength $loads] + [llength $outputs] == 0} continue
    }
    puts "unannotated driver $name"
    incr unannotated
}

# reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $env(REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 >> $env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $env(REPORT)
check_setup -verbose >> $env(REPORT)

# figures
puts "unannotated_drivers = $unannotated"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
