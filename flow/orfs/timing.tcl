# CORNERS AND DESIGN
define_corners slow fast
foreach corner {slow fast} {
  foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $liberty
  }
}
read_db $::env(BUGWAKE_ODB)
read_sdc $::env(BUGWAKE_SDC)

# PARASITICS
# OpenRCX extracts the detailed routes with the flow's rules, and both corners read the same SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set reports $::env(BUGWAKE_REPORTS)
write_spef $reports/wurx_ctrl.spef
foreach corner {slow fast} {
  read_spef -corner $corner $reports/wurx_ctrl.spef
}

# REPORT CAPTURE
proc to_file {name script} {
  set out [open $name w]
  puts $out [uplevel 1 [list capture $script]]
  close $out
}
proc capture {script} {
  set file [file join $::reports tmp.rpt]
  # The report commands print to stdout, so their output is redirected to a file and read back.
  sta::redirect_file_begin $file
  if {[catch {uplevel 1 $script} error]} {
    sta::redirect_file_end
    error $error
  }
  sta::redirect_file_end
  set in [open $file]
  set text [read $in]
  close $in
  file delete $file
  return $text
}

# TIMING REPORTS
foreach corner {slow fast} {
  foreach {side name} {max setup min hold} {
    to_file $reports/${name}_${corner}.rpt {
      report_checks -corner $corner -path_delay $side -group_path_count 1000 -endpoint_path_count 1 -digits 4
    }
    to_file $reports/${name}_${corner}_end.rpt {
      report_checks -corner $corner -path_delay $side -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
        -format end
    }
  }
}
to_file $reports/check_setup.rpt { check_setup -verbose }

# ROUTED NETLIST
set out [open $reports/netlist.txt w]
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set line [list inst [$instance getName] [[$instance getMaster] getName]]
  foreach iterm [$instance getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
    lappend line "[[$iterm getMTerm] getName]=[$net getName]"
  }
  puts $out [join $line " "]
}
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net getSigType] in {POWER GROUND}} continue
  puts $out "port [$bterm getName] [$net getName]"
}
close $out
puts "bugwake: timing reports written"
