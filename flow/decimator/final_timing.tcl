# Routed decimator timing at the slow and fast corners

set results $::env(DECIMATOR_RESULTS)

# Routed design and both corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(DECIMATOR_SLOW_LIB)
read_liberty -corner fast $::env(DECIMATOR_FAST_LIB)
read_sdc $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]

# Extracted parasitics at both corners
# The flow extracts one set of parasitics, so both corners read the same SPEF.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

puts "section annotation"
report_parasitic_annotation
puts "section checks"
check_setup -verbose

# Worst slack at each corner
foreach corner {slow fast} {
    puts "slack setup $corner [format %.4f [worst_slack -max -corner $corner]]"
    puts "slack hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}

# Worst paths for the log
foreach corner {slow fast} {
    puts "section path $corner"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
puts "section end"
