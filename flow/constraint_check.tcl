# clock periods and crossings of the synthesised netlist under the flow's SDC
foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc $::env(SDC_FILE)

puts "time unit [sta::unit_scale_abbrev_suffix time]"
report_clock_properties
puts ""

# every path end between the two clocks, with the kind of its check
foreach {from to} {ref_clk div4_clk div4_clk ref_clk} {
  foreach check {max min} {
    set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay $check \
      -group_path_count 100000 -endpoint_path_count 1]
    foreach end $ends {
      if {[$end is_path_delay]} {
        set kind path_delay
      } elseif {[$end is_output_delay]} {
        set kind output_delay
      } else {
        set kind check
      }
      puts "crossing $check $from $to $kind [get_full_name [$end pin]]"
    }
    puts "crossings $check $from $to [llength $ends]"
  }
}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
