# ==============================================================================
# timing.tcl   worst slack of the routed block at each corner
# ==============================================================================

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# The report is renamed into place only once every corner has been timed,
# so that a crash leaves none behind.
set report $::env(FLOW_TIMING_REPORT)
set part $report.part
file delete -force $report $part

proc note {path text} {
    set handle [open $path a]
    puts $handle $text
    close $handle
}

# ---------------------------------------------------------------- slack
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        note $part "corner $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $part
    }
}

# ---------------------------------------------------------------- size
set cells 0
set area 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
note $part "cells $cells"
note $part [format "area_um2 %.1f" [expr {double($area) / $units / $units}]]

file rename $part $report
