# timing and size of the routed block, with the constraints read afresh
read_db $::env(CTRL_ODB)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# an unconstrained path would read as no slack at all, so the section must stay empty
puts "section check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "section end"

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "section $check $corner"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
        puts "section end"
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4
    }
}

puts "section electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "section end"

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "area die [expr {[$die dx] * [$die dy] / $unit / $unit}]"
puts "area core [expr {[$core dx] * [$core dy] / $unit / $unit}]"

# logic cells, without fill and taps
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $unit / $unit}]
}
puts "cells $cells $cell_area"
