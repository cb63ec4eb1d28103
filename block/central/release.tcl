# repair_clock_inverters, the clock tree step's first command, stops with
# ODB-0370 on the clock pin of a held flip-flop, so the hold ends here.
set held {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $::env(CENTRAL_CELLS) [[$inst getMaster] getName]] >= 0} {
    lappend held [$inst getName]
  }
}
unset_dont_touch [get_cells $held]
puts "released [llength $held] instances of the project's cells"
