# Sasra's flow report: run by ORFS after its final report (POST_FINAL_REPORT_TCL), in the session that holds
# the routed design, both corners (slow: SS Liberty, fast: FF), the SDC as the flow wrote it and the parasitics
# extracted from the routed layout. Writes REPORTS_DIR/sasra_flow.rpt, one "name = value" a line (times in ps,
# power in mW, area in um2, derates as factors), which benches/flow.py reads. Any figure that can't be found
# stops the script with an error, so that the stage fails and no line is written for it.

set out_name $::env(REPORTS_DIR)/sasra_flow.rpt
set lines {}
proc figure {name value} {
  upvar 1 lines lines
  lappend lines "$name = $value"
}
proc ps {seconds} { return [format %.2f [expr {$seconds * 1e12}]] }

set corners $::env(CORNERS)
if {[llength $corners] != 2} { error "sasra report: CORNERS is '$corners', not the slow and fast corners" }

# Worst setup and hold slack at each corner over every check (registers, ports, the crossings' bounds,
# recovery and removal).
foreach corner $corners {
  set scene [sta::find_scene $corner]
  figure setup_slack_ps_$corner [ps [sta::worst_slack_scene $scene max]]
  figure hold_slack_ps_$corner [ps [sta::worst_slack_scene $scene min]]
}

# DR-5: early's capture flop times against the falling edge of clk.
foreach corner $corners {
  foreach side {max min} name {early_setup_ps early_hold_ps} {
    set ends [find_timing_paths -from [get_ports early] -path_delay $side -corner $corner]
    if {[llength $ends] != 1} { error "sasra report: [llength $ends] timed paths from early at $corner ($side)" }
    figure ${name}_$corner [format %.2f [get_property [lindex $ends 0] slack]]
  }
}
sta::redirect_string_begin
report_checks -from [get_ports early] -path_delay max -format full_clock
set early_report [sta::redirect_string_end]
if {![regexp {clock clk \(fall edge\)\s+[0-9.]+\s+([0-9.]+)} $early_report -> early_edge_ps]} {
  error "sasra report: early's capture is not timed on a falling edge of clk"
}
figure early_capture_edge_ps [format %.1f $early_edge_ps]

# The Gray crossing: the cnt -> clk endpoints (one a Gray bit), their bound's slack, and the bits' spread at
# the synchroniser's first flops: for each bit its data arrival (earliest and latest, rise and fall, from the
# cnt edge through the cnt tree) less its own capture flop's clock arrival; the spread is the latest of the
# one less the earliest of the other. It must stay below one cnt period.
proc arrivals {pin clock scene side} {
  set found {}
  foreach vertex [$pin vertices] {
    foreach edge {rise fall} {
      set paths [$vertex path_iterator $edge $side]
      while {[$paths has_next]} {
        set path [$paths next]
        if {[regexp {^\S+ (\S+) [v^](?:min|max) (\S+) } [$path tag] -> sc ck] && $sc eq $scene && $ck eq $clock} {
          lappend found [$path arrival]
        }
      }
      $paths finish
    }
  }
  return $found
}
foreach corner $corners {
  set ends [find_timing_paths -from [get_clocks cnt] -to [get_clocks clk] -path_delay max -corner $corner \
              -group_path_count 100 -endpoint_path_count 1]
  set slack {}
  set early_edge {}
  set late_edge {}
  foreach end $ends {
    lappend slack [get_property $end slack]
    set d [get_property $end endpoint]
    set ck [get_pins -of_objects [get_cells -of_objects $d] -filter "direction == input && is_clock"]
    if {[llength $ck] != 1} { error "sasra report: no single clock pin beside [get_full_name $d]" }
    set data_min [arrivals $d cnt $corner min]
    set data_max [arrivals $d cnt $corner max]
    set clock [concat [arrivals $ck clk $corner min] [arrivals $ck clk $corner max]]
    if {$data_min eq {} || $data_max eq {} || $clock eq {}} {
      error "sasra report: no arrival at [get_full_name $d] or its clock pin at $corner"
    }
    set lat [expr {([tcl::mathfunc::min {*}$clock] + [tcl::mathfunc::max {*}$clock]) / 2}]
    lappend early_edge [expr {[tcl::mathfunc::min {*}$data_min] - $lat}]
    lappend late_edge [expr {[tcl::mathfunc::max {*}$data_max] - $lat}]
  }
  if {$ends eq {}} { error "sasra report: no path from cnt to clk at $corner" }
  figure gray_bits_$corner [llength $ends]
  figure gray_slack_ps_$corner [format %.2f [tcl::mathfunc::min {*}$slack]]
  figure gray_skew_ps_$corner [ps [expr {[tcl::mathfunc::max {*}$late_edge] - [tcl::mathfunc::min {*}$early_edge]}]]
}

# Area and cells: standard cells with a function (not fillers, decaps, taps), and the core.
set block [ord::get_db_block]
set cells 0
set physical 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set mname [$master getName]
  if {[$master getType] ne "CORE" || [regexp {^(FILLER|DECAP|TAPCELL)} $mname]} {
    incr physical
    continue
  }
  incr cells
}
figure cells $cells
figure physical_cells $physical
figure area_um2 [format %.2f [expr {[rsz::design_area] * 1e12}]]
set core [$block getCoreArea]
figure core_area_um2 [format %.2f [expr {[$core dx] * [$core dy] / pow([$block getDbUnitsPerMicron], 2)}]]

# Power at each corner (OpenSTA, vectorless: its default activity on inputs, clocks at their SDC frequency,
# so cnt at 2.05 GHz): total, and the clock tree's part.
foreach corner $corners {
  set p [sta::design_power [sta::find_scene $corner]]
  if {[llength $p] < 16} { error "sasra report: no power figures at $corner" }
  figure power_mw_$corner [format %.4f [expr {[lindex $p 3] * 1e3}]]
  figure power_clock_mw_$corner [format %.4f [expr {[lindex $p 15] * 1e3}]]
}

# The derate in force (the specification's 5 %: early 0.95, late 1.05), measured, not read back: at each corner
# the worst path from a register of clk's rising edge to a register (launched at time 0 with no port's delay,
# so that its arrival is clock tree and data path only, every delay derated), max and min; then the same path
# with the derate removed. The ratio of the arrivals is the derate that the figures above were timed with.
# Last: it leaves the session without the derate.
proc arrival_of {end} { return [get_property [lindex [get_property $end points] end] arrival] }
set launch [all_registers -clock_pins -rise_clock clk]
set measured {}
foreach corner $corners {
  foreach side {max min} {
    set ends [find_timing_paths -path_delay $side -corner $corner -from $launch \
                -to [all_registers -data_pins -clock clk]]
    if {[llength $ends] != 1} { error "sasra report: no register-to-register path of clk at $corner ($side)" }
    set end [lindex $ends 0]
    lappend measured [list $corner $side [get_property $end startpoint] [get_property $end endpoint] \
                        [arrival_of $end]]
  }
}
unset_timing_derate
foreach m $measured {
  lassign $m corner side from to derated
  set ends [find_timing_paths -path_delay $side -corner $corner -from $launch -through $from -to $to]
  if {[llength $ends] != 1} { error "sasra report: the derate's path at $corner ($side) is gone" }
  set plain [arrival_of [lindex $ends 0]]
  if {!($plain > 0)} { error "sasra report: the derate's path at $corner ($side) has arrival $plain" }
  figure derate_[expr {$side eq "max" ? "late" : "early"}]_$corner [format %.4f [expr {$derated / $plain}]]
}

set fh [open $out_name w]
puts $fh [join $lines "\n"]
close $fh
puts "sasra report: $out_name"
puts [join $lines "\n"]
# The session ends here: what ORFS's final report does next (its images) no row reads
exit
