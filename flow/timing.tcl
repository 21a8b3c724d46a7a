set corner $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_DIR)/$corner.spef
read_spef $::env(TIMING_DIR)/$corner.spef

proc figure { name value } {
  puts [format "%s = %.4f" $name $value]
}

proc largest { values } {
  return [tcl::mathfunc::max {*}$values]
}

proc smallest { values } {
  return [tcl::mathfunc::min {*}$values]
}

# reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $::env(TIMING_DIR)/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  > $::env(TIMING_DIR)/${corner}_hold.rpt
check_setup -verbose -unconstrained_endpoints > $::env(TIMING_DIR)/${corner}_check_setup.rpt

# slack
figure setup_slack_${corner}_ns [sta::worst_slack -max]
figure hold_slack_${corner}_ns [sta::worst_slack -min]

# unconstrained endpoints, counted by check_setup, which names none when
# every endpoint is constrained
set report [open $::env(TIMING_DIR)/${corner}_check_setup.rpt]
set text [read $report]
close $report
if { [regexp {There (?:are|is) (\d+) unconstrained endpoint} $text match count] } {
  figure unconstrained_endpoints_$corner $count
} elseif { [string match "*unconstrained*" $text] } {
  error "check_setup printed an unconstrained report that could not be read"
} else {
  figure unconstrained_endpoints_$corner 0
}

# path ends under set_max_delay, one per endpoint
set ends [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1]
set max_delay_ends 0
foreach end $ends {
  if { [$end is_path_delay] } {
    incr max_delay_ends
  }
}
figure max_delay_ends_$corner $max_delay_ends

# routed handshake data flops, which synthesis leaves only for live bits
set handshake_flops 0
foreach handshake $::env(TIMING_HANDSHAKES) {
  foreach cell [get_cells -quiet $handshake.data_out*] {
    if { [regexp {__df} [get_property $cell ref_name]] } {
      incr handshake_flops
    }
  }
}
figure handshake_flops_$corner $handshake_flops

# clk_hw at the word register, latest and earliest, read from the launch
# clock path of each register's worst path: the insertion from the clock
# edge, and the delay inside the block from the clk_hw port
proc word_clock { min_max } {
  set registers [get_cells -regexp {rx_word\.word\[\d+\].*}]
  if { [llength $registers] != $::env(TIMING_WORD_BITS) } {
    error "found [llength $registers] word registers instead of $::env(TIMING_WORD_BITS)"
  }
  set insertions {}
  set delays {}
  foreach register $registers {
    set name [get_full_name $register]
    sta::redirect_string_begin
    report_checks -from $register -path_delay $min_max -format full_clock_expanded -digits 6
    set text [sta::redirect_string_end]
    set edge ""
    set port ""
    set arrival ""
    foreach line [split $text "\n"] {
      if { $edge == "" && [string match "*clock clk_hw (rise edge)*" $line] } {
        set edge [lindex $line 1]
      } elseif { $port == "" && [string match "* clk_hw (in)*" $line] } {
        set port [lindex $line 1]
      } elseif { [string first "$name/CLK " $line] >= 0 } {
        set arrival [lindex $line 1]
        break
      }
    }
    if { $edge == "" || $port == "" || $arrival == "" } {
      error "no $min_max clock path to $name/CLK"
    }
    lappend insertions [expr { $arrival - $edge }]
    lappend delays [expr { $arrival - $port }]
  }
  if { $min_max == "max" } {
    return [list [largest $insertions] [largest $delays]]
  }
  return [list [smallest $insertions] [smallest $delays]]
}

lassign [word_clock max] insertion_late delay_late
lassign [word_clock min] insertion_early delay_early
figure clock_insertion_${corner}_ns $insertion_late

# dly's bits at the ports: the latest less the earliest arrival of the seven
# bits, rising and falling, within the late and then the early analysis, so
# that the derate does not count as skew between them
set spread 0.0
foreach min_max { max min } {
  set arrivals {}
  for { set bit 0 } { $bit < 7 } { incr bit } {
    foreach transition { rise fall } {
      # each search frees the path ends of the one before
      set end [lindex [find_timing_paths -${transition}_to [get_ports dly\[$bit\]] -path_delay $min_max] 0]
      if { $end == "" } {
        error "dly\[$bit\] has no $min_max $transition path"
      }
      lappend arrivals [sta::time_sta_ui [$end data_arrival_time]]
    }
  }
  set spread [expr { max($spread, [largest $arrivals] - [smallest $arrivals]) }]
  set dly_latest_$min_max [largest $arrivals]
  figure dly_latest_${min_max}_${corner}_ns [largest $arrivals]
  figure dly_earliest_${min_max}_${corner}_ns [smallest $arrivals]
}
figure dly_spread_${corner}_ps [expr { 1000.0 * $spread }]

# dly's latest arrival against the word_clk port's earliest fall, both
# from the clk_hw edge that raises word_clk; code_latch passes the code on
# at that fall. The fall is read at the kept buffer that drives the port,
# where word_clk_port is declared, from the checks against it.
set fall ""
for { set bit 0 } { $bit < 7 } { incr bit } {
  sta::redirect_string_begin
  report_checks -to [get_ports dly\[$bit\]] -path_delay max -format full_clock_expanded -digits 6 \
    -group_path_count 8 -endpoint_path_count 8
  set text [sta::redirect_string_end]
  set in_fall 0
  foreach line [split $text "\n"] {
    if { [string match "*clock word_clk_port (fall edge)*" $line] } {
      set in_fall 1
    } elseif { $in_fall && [string match "* word_port_buffer.buffer/X *" $line] } {
      set time [lindex $line 1]
      if { $fall == "" || $time < $fall } {
        set fall $time
      }
      set in_fall 0
    }
  }
}
if { $fall == "" } {
  error "no check of dly against the fall of word_clk_port"
}
figure dly_latest_${corner}_ns $dly_latest_max
figure word_clk_fall_${corner}_ns $fall

# derate, read back from the clock's delay inside the block with it removed
unset_timing_derate
lassign [word_clock max] insertion plain_late
lassign [word_clock min] insertion plain_early
figure derate_late_${corner}_pct [expr { 100.0 * ($delay_late / $plain_late - 1.0) }]
figure derate_early_${corner}_pct [expr { 100.0 * (1.0 - $delay_early / $plain_early) }]

# size
figure clock_period_ns [get_property [get_clocks clk_hw] period]
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [[$instance getMaster] getName]
  if { ![regexp {__(fill|tapvpwrvgnd|decap|diode)} $master] } {
    incr cells
  }
}
figure cells $cells
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
figure core_area_um2 [expr { double([$core dx]) * [$core dy] / $micron / $micron }]
