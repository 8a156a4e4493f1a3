# SUPPLY PINS FIRST
# global_connect leaves a dont_touch instance alone, so the rails are joined before the chains are fixed
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# FIXED CHAINS
# Floorplan and placement repair would remove or resize the chains. The supply nets stay free for the PDN.
set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
  }
}
