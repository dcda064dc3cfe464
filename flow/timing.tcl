# Routed timing of the calibration logic at one library corner
set corner $::env(FINAL_CORNER)
set key [string toupper $corner]
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

read_db $results/6_final.odb
foreach library $::env(${key}_LIB_FILES) {
    read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(${key}_RCX_RULES)
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef
report_parasitic_annotation -report_unannotated

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose]} {
    error "check_setup found constraint problems at the $corner corner"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    > $reports/final_setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    > $reports/final_hold_$corner.rpt

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "worst slack '$value' at the $corner corner is not a finite number"
    }
}

set handle [open $reports/final_timing_$corner.txt w]
puts $handle "setup_slack_ns = [format %.4f $setup]"
puts $handle "hold_slack_ns = [format %.4f $hold]"
close $handle
