# Antennas and cell count of the routed design

read_db $env(ODB)

# check every routed net against the antenna rules
check_antennas -report_file $env(ANTENNA_REPORT)

# count the logic cells, leaving out taps, fill and decaps
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [regexp {__(tapvpwrvgnd|decap|fill)} [$master getName]] } {
        continue
    }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
}
puts "cells: $cells"
puts [format "cell_area_um2: %.2f" $area]
