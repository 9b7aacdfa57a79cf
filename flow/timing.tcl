define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB_FILES)
read_liberty -corner fast $env(FAST_LIB_FILES)
read_verilog $env(RESULTS_DIR)/6_final.v
link_design piert_logic
read_sdc $env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $env(RESULTS_DIR)/6_final.spef

# WORST SLACK
# The gate on last_position's clock puts its enable's clock gating checks in
# a path group of their own, so the worst path is taken over every group.
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
    if { [llength $paths] == 0 } {
      puts "no $check path at the $corner corner"
      exit 1
    }
    set worst [get_property [lindex $paths 0] slack]
    foreach path $paths {
      set worst [expr {min($worst, [get_property $path slack])}]
    }
    puts "slack $check $corner $worst"
  }
}

# CLOCK GATES
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if { [string match "sar.comparator_clock/*" $name] || [string match "selftest.last_gate/*" $name] } {
    puts "clock_gate $name [get_name [get_property $cell liberty_cell]]"
  }
}
