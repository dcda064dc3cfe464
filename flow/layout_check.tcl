# Routing and antenna violations of the finished calibration layout
package require json

proc count_markers {path} {
    if {![file exists $path]} {
        error "no DRC report $path"
    }
    set handle [open $path]
    set count [regexp -all -line {^violation type:} [read $handle]]
    close $handle
    return $count
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# router's own count
set handle [open $::env(LOG_DIR)/5_2_route.json]
set metrics [json::json2dict [read $handle]]
close $handle
set route_drc [dict get $metrics detailedroute__route__drc_errors]
set route_markers [count_markers $reports/5_route_drc.rpt]
if {$route_markers != $route_drc} {
    error "route DRC report lists $route_markers violations, its metric $route_drc"
}

read_db $results/6_final.odb

# Recount on the filled layout in a session of its own. After extract_parasitics,
# check_drc reads the extracted wires as shorts (159 markers on a clean layout).
drt::check_drc -output_file $reports/final_drc.rpt
set final_drc [count_markers $reports/final_drc.rpt]

set antenna [check_antennas -report_file $reports/final_antenna.rpt]

foreach value [list $route_drc $final_drc $antenna] {
    if {![string is integer -strict $value]} {
        error "violation count '$value' is not a number"
    }
}

set handle [open $reports/final_layout.txt w]
puts $handle "route_drc = $route_drc"
puts $handle "final_drc = $final_drc"
puts $handle "antenna = $antenna"
close $handle
