# Timing and layout counts of the routed friar_ctrl at one corner, in a session of its own
# (a generated or divided clock never mixes two corners' latencies here). Run by flow/run.sh:
#   FRIAR_ODB     the flow's 6_final.odb
#   FRIAR_LIB     the corner's Liberty (flow/config.mk: ss 100 C 1.60 V, ff -40 C 1.95 V)
#   FRIAR_RC      factor on the extracted resistance and capacitance (slow 1.11, fast 0.89: the
#                 kit's interconnect corners lie about 11 % from nominal; the flow's rules are nominal)
#   FRIAR_CORNER  slow | fast
#   FRIAR_SDC     flow/constraint.sdc (with its 5 % early and late derates)
#   FRIAR_RULES   the platform's OpenRCX rules
#   FRIAR_OUT     report folder: writes sta_CORNER.rpt (figures as `key = value`), paths_CORNER.rpt,
#                 and at the fast corner (the one run that counts the layout) layout.rpt
proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
  return $::env($name)
}
set corner [need FRIAR_CORNER]
set out    [need FRIAR_OUT]
set rc     [need FRIAR_RC]
foreach f [list [need FRIAR_ODB] [need FRIAR_LIB] [need FRIAR_SDC] [need FRIAR_RULES]] {
  if {![file readable $f]} { error "sta.tcl: $f missing" }
}

read_db $::env(FRIAR_ODB)
read_liberty $::env(FRIAR_LIB)
read_sdc $::env(FRIAR_SDC)
set_propagated_clock [all_clocks]

# Extraction from the routed wires, scaled to the corner, then read back for the timer.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FRIAR_RULES)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
set spef $out/6_final_$corner.spef
write_spef $spef
read_spef $spef

set block [ord::get_db_block]

# ---------------------------------------------------------------- timing
set rpt [open $out/sta_$corner.rpt w]
puts $rpt "corner = $corner"
puts $rpt "liberty = [file tail $::env(FRIAR_LIB)]"
puts $rpt "rc_factor = $rc"
# the timer's own figures are in seconds
puts $rpt [format "setup_slack_ns = %.4f" [expr {1e9 * [sta::worst_slack_cmd max]}]]
puts $rpt [format "hold_slack_ns = %.4f"  [expr {1e9 * [sta::worst_slack_cmd min]}]]
puts $rpt [format "setup_tns_ns = %.4f"   [expr {1e9 * [sta::total_negative_slack_cmd max]}]]
puts $rpt [format "hold_tns_ns = %.4f"    [expr {1e9 * [sta::total_negative_slack_cmd min]}]]
# the worst of each path group (one per capturing clock, with the max-delay bounds that end on its
# flops; "asynchronous" for recovery and removal), with its endpoint, for the note. The judged
# figures above are the worst over every group.
foreach group {ref ck16 pclk asynchronous} {
  set gname [string map {{ } _} $group]
  foreach {kind minmax} {setup max hold min} {
    set paths [find_timing_paths -path_group $group -path_delay $minmax -group_path_count 1 -sort_by_slack]
    if {[llength $paths] > 0} {
      set p [lindex $paths 0]
      puts $rpt [format "%s_%s_slack_ns = %.4f" $gname $kind [get_property $p slack]]
      puts $rpt [format "%s_%s_endpoint = %s" $gname $kind [string map {{ } _} [get_full_name [get_property $p endpoint]]]]
    }
  }
}
# completeness: check_setup's warnings (ports without a delay, unconstrained endpoints, loops,
# clockless registers), and crossings timed by the two clocks' edges instead of a max-delay bound.
# benches/flow.py fails a run with any: its slack would not cover every path.
sta::redirect_string_begin
check_setup -verbose
set setup_text [sta::redirect_string_end]
set nwarn [regexp -all -line {^Warning} $setup_text]
puts $rpt "check_setup_warnings = $nwarn"
set unbounded {}
foreach a [all_clocks] {
  foreach b [all_clocks] {
    if {$a eq $b} continue
    foreach pe [find_timing_paths -from $a -to $b -path_delay max -group_path_count 10000 -endpoint_path_count 1] {
      if {![$pe is_path_delay]} {
        lappend unbounded "[get_name $a] -> [get_name $b]: [get_full_name [get_property $pe endpoint]]"
      }
    }
  }
}
puts $rpt "unbounded_crossings = [llength $unbounded]"
# electrical: slew and capacitance limits broken (Liberty and SDC; the kit's Liberty sets no
# fanout limit, and this build's fanout count crashes without one)
puts $rpt "max_slew_violations = [sta::max_slew_violation_count]"
puts $rpt "max_cap_violations = [sta::max_capacitance_violation_count]"
close $rpt

# the worst paths, for reading, and what the completeness checks found
set prpt $out/paths_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $prpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $prpt
set f [open $prpt a]
puts $f "check_setup -verbose:\n$setup_text"
puts $f "crossings without a max-delay bound:"
foreach u $unbounded { puts $f "  $u" }
close $f

# ---------------------------------------------------------------- layout (once)
if {$corner eq "fast"} {
  set lrpt [open $out/layout.rpt w]
  # unrouted: a signal net with two or more pins and no routed wire
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set npins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$npins >= 2 && [$net getWire] eq "NULL"} {
      incr unrouted
      puts "unrouted net: [$net getName]"
    }
  }
  puts $lrpt "unrouted_nets = $unrouted"
  # antenna (the router's own check, on the final layout)
  set nant [check_antennas -report_file $out/antenna.rpt]
  puts $lrpt "antenna_violating_nets = $nant"
  # placed standard-cell area: every cell with logic (flops, gates, buffers, clock tree, hold
  # delay cells, antenna diodes); taps, decaps and fillers apart
  set logic 0.0; set phys 0.0; set nlogic 0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {[ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    if {[regexp {__(tapvpwrvgnd|decap|fill)} [$m getName]]} {
      set phys [expr {$phys + $a}]
    } else {
      set logic [expr {$logic + $a}]; incr nlogic
    }
  }
  puts $lrpt [format "area_um2 = %.1f" $logic]
  # the masters that hold most of it (lines without ' = ', for reading)
  set bymaster [dict create]
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[regexp {__(tapvpwrvgnd|decap|fill)} [$m getName]]} continue
    set a [expr {[ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    if {![dict exists $bymaster [$m getName]]} { dict set bymaster [$m getName] {0 0.0} }
    set cur [dict get $bymaster [$m getName]]
    dict set bymaster [$m getName] [list [expr {[lindex $cur 0] + 1}] [expr {[lindex $cur 1] + $a}]]
  }
  set rows {}
  dict for {name v} $bymaster { lappend rows [list $name [lindex $v 0] [lindex $v 1]] }
  foreach r [lrange [lsort -real -decreasing -index 2 $rows] 0 11] {
    puts $lrpt [format "master %s: %d cells, %.1f um2" {*}$r]
  }
  puts $lrpt "cells = $nlogic"
  puts $lrpt [format "physical_only_area_um2 = %.1f" $phys]
  set die  [$block getDieArea]
  set core [$block getCoreArea]
  foreach {key box} [list die $die core $core] {
    puts $lrpt [format "%s_width_um = %.2f" $key [ord::dbu_to_microns [expr {[$box xMax] - [$box xMin]}]]]
    puts $lrpt [format "%s_height_um = %.2f" $key [ord::dbu_to_microns [expr {[$box yMax] - [$box yMin]}]]]
  }
  close $lrpt
}
puts "sta.tcl: $corner done"
