# ============================================================================
# sta.tcl  Per-corner timing of the routed calibration logic
# ============================================================================

# The kit has one extraction rule set, so each library corner reads the same
# typical SPEF under its own name. The flow's final report reads it without
# -corner and leaves the fast corner on estimated wire loads.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

set spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $spef
}

set out [open $::env(FLOW_STA_REPORT) w]

proc captured {command} {
  sta::redirect_string_begin
  uplevel 1 $command
  return [sta::redirect_string_end]
}

# ----------------------------------------------------------------------------
# Worst slack per corner and path group
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set table [captured [list report_checks -scenes $corner \
      -path_delay $delay -format slack_only]]
    foreach line [split $table "\n"] {
      if {[llength $line] == 2 && [string is double [lindex $line 1]]} {
        puts $out "slack $corner $check [lindex $line 0] [lindex $line 1]"
      }
    }
  }
}

# ----------------------------------------------------------------------------
# Worst path per corner and path group
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -scenes $corner \
                    -group_path_count 1] {
      set start [get_full_name [get_property $path startpoint]]
      set end   [get_full_name [get_property $path endpoint]]
      puts $out "path $corner $check [get_property $path slack] $start $end"
    }
  }
}

# Register to register alone, since the worst path of a clock's group can
# run from a port
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -scenes $corner \
                    -from [all_registers -clock_pins] \
                    -to [all_registers -data_pins] -group_path_count 1] {
      set start [get_full_name [get_property $path startpoint]]
      set end   [get_full_name [get_property $path endpoint]]
      puts $out "internal $corner $check [get_property $path slack] $start $end"
    }
  }
}

# ----------------------------------------------------------------------------
# Instances by kind
# ----------------------------------------------------------------------------

array set kinds {all 0 tie 0 tap 0 filler 0}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  incr kinds(all)
  if {[string match TIE* $master]} {
    incr kinds(tie)
  } elseif {[string match TAPCELL* $master]} {
    incr kinds(tap)
  } elseif {[string match FILLER* $master] || [string match DECAP* $master]} {
    incr kinds(filler)
  }
}
foreach kind {all tie tap filler} {
  puts $out "instances $kind $kinds($kind)"
}

# ----------------------------------------------------------------------------
# Registers per clock
# ----------------------------------------------------------------------------

puts $out "registers all [llength [all_registers]]"
foreach clock [all_clocks] {
  set name [get_name $clock]
  puts $out "registers $name [llength [all_registers -clock $name]]"
}

# ----------------------------------------------------------------------------
# Endpoints without a check
# ----------------------------------------------------------------------------

# A register pin with no setup check is accepted only where a tie cell
# drives it (the unused set pins and a constant D), since no path can start
# at a constant.
set tied 0
set registers [all_registers]
foreach pin [get_pins -of_objects $registers -filter "direction == input"] {
  if {[get_property $pin is_register_clock]} {
    continue
  }
  if {[get_property $pin slack_max] ne "INF"} {
    continue
  }
  set drivers [get_pins -quiet -of_objects [get_nets -of_objects $pin] \
                 -filter "direction == output"]
  set masters {}
  foreach driver $drivers {
    lappend masters [get_property [get_cells -of_objects $driver] ref_name]
  }
  if {[llength $masters] == 1 && [string match TIE* [lindex $masters 0]]} {
    incr tied
  } else {
    foreach port [get_ports -quiet -of_objects [get_nets -of_objects $pin]] {
      lappend masters port:[get_full_name $port]
    }
    puts $out "untimed pin [get_full_name $pin] [join $masters ,]"
  }
}
puts $out "tied $tied"

foreach port [all_outputs] {
  if {[get_property $port slack_max] eq "INF"} {
    puts $out "untimed port [get_full_name $port]"
  }
}

set listed [captured {check_setup -verbose -unconstrained_endpoints}]
foreach line [split [string trim $listed] "\n"] {
  if {$line ne ""} {
    puts $out "check_setup $line"
  }
}

puts $out "end"
close $out
