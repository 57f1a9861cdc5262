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

# paths into the fine and fraction registers from the word crossing and from
# any falling-edge flop, each with its exception's delay or its edges' gap
proc word_time {pin kind sources} {
  # with_output_to_variable runs its body in its own scope, so the command is built here
  set command [list report_checks -path_delay max {*}$sources -to $pin -format full_clock -digits 3]
  with_output_to_variable text $command
  if {$kind == "path_delay"} {
    if {![regexp -line {^\s*([-+.0-9eE]+)\s+[-+.0-9eE]+\s+max_delay\s*$} $text -> delay]} {
      error "no max_delay line for $pin"
    }
    return $delay
  }
  set edges [regexp -all -inline -line {^\s*([-+.0-9eE]+)\s+[-+.0-9eE]+\s+clock \S+ \((?:rise|fall) edge\)\s*$} $text]
  if {[llength $edges] != 4} {
    error "no launch and capture edges for $pin"
  }
  return [expr {[lindex $edges 3] - [lindex $edges 1]}]
}

set word_targets [get_cells {u_core.u_fine.fine* u_core.u_fine.fraction*}]
set word_groups [list \
  load [list -from [get_cells {u_core.u_word_cdc.u_toggle_sync.q$*}]] \
  bus [list -from [get_cells u_core.u_word_cdc.word*]] \
  fall [list -fall_from [get_clocks div4_clk]]]
foreach {group sources} $word_groups {
  # report_checks frees these path ends, so only their names are kept
  set found {}
  foreach end [find_timing_paths {*}$sources -to $word_targets -path_delay max \
                 -group_path_count 100000 -endpoint_path_count 1] {
    lappend found [get_full_name [$end pin]] [expr {[$end is_path_delay] ? "path_delay" : "check"}]
  }
  foreach {pin kind} $found {
    puts "word_path $group $kind [word_time $pin $kind $sources] $pin"
  }
  puts "word_paths $group [expr {[llength $found] / 2}]"
}
