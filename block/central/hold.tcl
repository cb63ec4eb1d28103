# Resizing and dead-logic removal would change or drop the project's cells,
# so they are held with set_dont_touch until the clock tree step.
set held {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $::env(CENTRAL_CELLS) [[$inst getMaster] getName]] >= 0} {
    lappend held [$inst getName]
  }
}

# global_connect skips held instances (ODB-0383), so the supplies are joined
# first, by the platform's rules for its power grid.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells $held]
puts "held [llength $held] instances of the project's cells"

# The clock receivers stay held to the end. Otherwise repair_clock_inverters
# replaces each by clones beside its sinks and the trees start at the ports.
set_dont_touch [get_cells {receive_p receive_n}]
