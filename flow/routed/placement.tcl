# ==============================================================================
# placement.tcl  instance table of the routed block
# ==============================================================================

read_db $::env(ODB)

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set out   [open $::env(OUT) w]

puts $out [format "core %.3f %.3f %.3f %.3f" \
    [expr {double([$core xMin]) / $dbu}] [expr {double([$core yMin]) / $dbu}] \
    [expr {double([$core xMax]) / $dbu}] [expr {double([$core yMax]) / $dbu}]]

foreach inst [$block getInsts] {
    set master [$inst getMaster]
    puts $out [format "inst %s %s %s %.3f %.3f %s" \
        [$inst getName] [$master getName] [$inst getOrient] \
        [expr {double([$master getWidth]) / $dbu}] [expr {double([$master getHeight]) / $dbu}] \
        [$master getType]]
}
close $out
