# Routed decoder at one library, with its extracted parasitics and a 5 % derate
set results $::env(RESULTS_DIR)
set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# OpenSTA takes -early and -late in separate commands
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    error "constraints leave part of the decoder untimed"
}

# the constraints as applied, derate included
write_sdc $::env(STA_DIR)/$corner.sdc

report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
