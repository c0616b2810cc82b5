# ----------------------------------------------------------------------------
# report.tcl  Derated slack and antennas of the routed sequencer
# ----------------------------------------------------------------------------

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# one corner, routed parasitics
read_liberty $lib_dir/[dict get $libs $::env(CORNER)]
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# logic cells, without taps and fill
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight] / 1.0e6}]
    }
}

# antenna rule, after the router's repair
set antennas [check_antennas]

puts "corner = $::env(CORNER)"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"
puts "antenna_violations = $antennas"
