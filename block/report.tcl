# One-corner timing and clock report of the routed ixo_slice
#
# Loads one corner only, because a divided clock mixes the corners' latencies when several are loaded.
# Reads BLOCK_ODB, BLOCK_SDC, BLOCK_SPEF, BLOCK_LIBS and BLOCK_CORNER, and writes BLOCK_REPORT.

read_db $::env(BLOCK_ODB)
foreach lib $::env(BLOCK_LIBS) {
  read_liberty $lib
}
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)
set_propagated_clock [all_clocks]

set out [open $::env(BLOCK_REPORT) w]
puts $out "corner $::env(BLOCK_CORNER)"

# Write the die, the core and every instance
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc area {box dbu} {
  return [expr {double([$box dx]) * [$box dy] / $dbu / $dbu}]
}
puts $out [format "die_um2 %.4f" [area [$block getDieArea] $dbu]]
puts $out [format "core_um2 %.4f" [area [$block getCoreArea] $dbu]]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set size [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  puts $out [format "instance %s %s %.4f" [$inst getName] [$master getName] $size]
}

# Write the worst slacks in ns
foreach {check sense} {setup max hold min} {
  puts $out [format "slack %s %.4f" $check [expr {[sta::worst_slack_cmd $sense] * 1e9}]]
}

# Write the slew and arrival at the root of every generated clock
foreach clock [all_clocks] {
  if {![get_property $clock is_generated]} {
    continue
  }
  foreach pin [get_property $clock sources] {
    set values {}
    foreach property {slew_max_rise slew_max_fall arrival_max_rise arrival_min_rise} {
      lappend values [format %.4f [get_property $pin $property]]
    }
    puts $out "clock_root [get_property $clock full_name] [get_full_name $pin] [join $values]"
  }
}

# Write the slew and clock arrival at every ixolap clock pin
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match ixo_* $master]} {
    continue
  }
  set pin [get_pins [$inst getName]/CLK]
  set values {}
  foreach property {slew_max_rise slew_max_fall arrival_max_rise arrival_min_rise} {
    lappend values [format %.4f [get_property $pin $property]]
  }
  puts $out "clock_pin [$inst getName] $master [join $values]"
}
puts $out "end"
close $out
