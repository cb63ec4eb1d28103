# Metal2 takes the tech LEF's pitch and offset, 0.48 um from 0, on which
# every pin of the project's cells stands. The platform lays Metal2 at
# 0.42 um, so its line for that layer is left out and the others kept.
set platform [open $::env(PLATFORM_DIR)/make_tracks.tcl]
foreach line [split [read $platform] "\n"] {
  if {[lindex $line 1] ne "Metal2"} {
    eval $line
  }
}
close $platform

# with no pitch or offset given, make_tracks reads them from the tech LEF
make_tracks Metal2
