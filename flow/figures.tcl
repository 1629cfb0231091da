proc fail { message } {
  puts stderr "flow: $message"
  exit 1
}

proc readable { path } {
  if { ![file readable $path] } {
    fail "missing $path"
  }
  return $path
}

# DESIGN AND CORNERS
# The typical corner is loaded for power only. The one SPEF from OpenRCX serves every corner.
define_corners slow fast typical
foreach corner { slow fast } {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner [readable $library]
  }
}
foreach library $::env(LIB_FILES) {
  read_liberty -corner typical [readable $library]
}
read_db [readable $::env(RESULTS_DIR)/6_final.odb]
read_sdc [readable $::env(SDC_FILE)]
set_propagated_clock [all_clocks]
read_spef [readable $::env(RESULTS_DIR)/6_final.spef]

# SLACK
foreach corner { slow fast } {
  set scene [sta::find_scene $corner]
  foreach { kind min_max } { setup max hold min } {
    set slack [sta::worst_slack_scene $scene $min_max]
    if { ![string is double -strict $slack] || abs($slack) > 1e-6 } {
      fail "no $kind path at the $corner corner (worst slack $slack)"
    }
    set figure(${kind}_slack_${corner}_ns) [format %.4f [expr { $slack * 1e9 }]]
  }
}

# ROUTING VIOLATIONS
# Every marker in the detailed router's report starts with a violation type line.
set report [open [readable $::env(REPORTS_DIR)/5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} [read $report]]
close $report
set antenna [check_antennas]
if { ![string is integer -strict $antenna] } {
  fail "check_antennas returned '$antenna'"
}
set figure(violations) [expr { $drc + $antenna }]

# POWER
# Activity per cycle: 0.1 on every net, 0.5 on comp, 0 on rst_n, pwr_en, test and lut_sel, clk by its period.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports {rst_n pwr_en} -activity 0 -duty 1
set_power_activity -input_ports comp -activity 0.5 -duty 0.5
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
if { ![string is double -strict $power] || $power <= 0 } {
  fail "no power at the typical corner ($power)"
}
set figure(logic_power_uw) [format %.2f [expr { $power * 1e6 }]]

# CELLS
# Fill and tap cells are left out.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [$master getType] in { CORE_WELLTAP ENDCAP } } {
    continue
  }
  if { ![$instance isPlaced] } {
    fail "[$instance getName] is not placed"
  }
  incr cells
}
set figure(cells) $cells

# FIGURES
set names { violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
  logic_power_uw cells }
set output [open $::env(FIGURES_FILE) w]
foreach name $names {
  puts $output "$name = $figure($name)"
}
close $output
