# Read the kit's technology LEF and a macro LEF into OpenROAD and print what it
# made of the macro, one line, for the caller to compare with its own figures:
#   MACRO <name> DBU <per um> SIZE <w> <h> PINS <n> PINBOXES <n> OBS <n>
# Usage: TLEF=<tech.tlef> LEF=<macro.lef> MACRO=<name> openroad -no_init -exit openroad_read.tcl
# OpenROAD only warns about a shape on an undefined layer and drops it, so the
# caller must also fail on any [WARNING or [ERROR line, and compare the counts.
read_lef $::env(TLEF)
read_lef $::env(LEF)
set m [[ord::get_db] findMaster $::env(MACRO)]
if {$m == "NULL"} {
  puts "MISSING $::env(MACRO)"
  exit 1
}
set boxes 0
foreach t [$m getMTerms] {
  foreach p [$t getMPins] { incr boxes [llength [$p getGeometry]] }
}
puts "MACRO $::env(MACRO) DBU [[[ord::get_db] getTech] getDbUnitsPerMicron] SIZE [$m getWidth] [$m getHeight] PINS [llength [$m getMTerms]] PINBOXES $boxes OBS [llength [$m getObstructions]]"
