# SIGN-OFF CORNERS
# The slow corner has two views, at 100 C and at -40 C
set corners {slow_hot slow_cold fast}
define_corners {*}$corners
foreach corner $corners {
    foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCKS
# Each section opens with a line of its own, so that python3 -m samref.slack can
# tell a missing or cut-off section from an empty one
puts "== clocks"
foreach clock [all_clocks] {
    puts "clock [get_property $clock name] period [format %.4f [get_property $clock period]]"
}

# WORST SLACK
puts "== slack"
foreach corner $corners {
    foreach {check min_max} {setup max hold min} {
        puts "${check}_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -$min_max]]"
    }
}

# UNCONSTRAINED ENDPOINTS
puts "== unconstrained endpoints"
check_setup -verbose -unconstrained_endpoints

# CELL AREA
puts "== area"
report_design_area
puts "== end"
