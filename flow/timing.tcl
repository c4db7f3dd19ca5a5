# one corner a session, so that no latency mixes two corners
read_db $::env(IMPEL_RESULTS)/6_final.odb
read_liberty $::env(IMPEL_CORNER_LIB)
read_sdc $::env(IMPEL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(IMPEL_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -violators
check_setup -verbose

# an untimed design reports an infinite slack
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no $side path was timed"
  }
  puts "$name = [format %.4f $slack]"
}

# worst slack of each clock, over the paths that it captures
foreach {name side} {setup max hold min} {
  foreach clock {CLK OSC} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $side -group_path_count 1000 -endpoint_path_count 1] {
      set capture [get_property $path_end endpoint_clock]
      if {$capture eq "" || [get_property $capture name] ne $clock} {
        continue
      }
      set slack [get_property $path_end slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      error "no $side path of $clock was timed"
    }
    puts "${name}_slack_[string tolower $clock]_ns = [format %.4f $worst]"
  }
}
