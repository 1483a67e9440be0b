# Routed generator at one Liberty corner, in its own OpenSTA session

set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIB)
read_verilog $results/6_final.v
link_design chopgen
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# We read the final netlist with OpenSTA rather than 6_final.odb with OpenROAD, because
# OpenROAD misses the SPEF's escaped names of the clock buffers and leaves those nets bare.
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every register and port must be timed
if {![check_setup -verbose]} {
    puts "check_setup found untimed paths"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $corner setup [format %.4f [worst_slack -max]] hold [format %.4f [worst_slack -min]]"
