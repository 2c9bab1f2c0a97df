read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# an unannotated driver is allowed only on a dangling net (unused adder outputs, clock-tree dummy loads, ties)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set report [sta::redirect_string_end]
set loaded 0
foreach line [split $report "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } {
    set loaded_net $name
  } else {
    set net [$pin net]
    set loaded_net ""
    if { $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
      set loaded_net [get_full_name $net]
    }
  }
  if { $loaded_net ne "" } {
    puts "no parasitics on loaded net $loaded_net"
    incr loaded
  }
}
if { $loaded > 0 } {
  exit 1
}

sta::redirect_string_begin
check_setup -verbose
set unconstrained [string trim [sta::redirect_string_end]]
if { $unconstrained ne "" } {
  puts $unconstrained
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
puts "worst setup slack [format %.3f [worst_slack -max]]"
puts "worst hold slack [format %.3f [worst_slack -min]]"
