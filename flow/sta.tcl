# Decoder timing of the routed isa_logic at the kit's slow and fast libraries, in OpenSTA

set results build/flow/results/ihp-sg13g2/isa_logic/base
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Routed design. The flow extracts one set of parasitics, which both corners share.
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $results/6_final.v
link_design isa_logic
read_spef $results/6_final.spef
read_sdc flow/isa_logic.sdc
set_propagated_clock [all_clocks]
check_setup -verbose

# Decoder paths, from the input register to the thermometer lines of the output register
set input_register [get_cells {code_q\[*}]
set thermometer_register [get_cells {therm\[*}]
if {[llength $input_register] != 10 || [llength $thermometer_register] != 63} {
    error "found [llength $input_register] input and [llength $thermometer_register] thermometer registers, not 10 and 63"
}

foreach corner {slow fast} {
    puts "\nWorst setup and recovery slack at the $corner corner"
    report_checks -scenes $corner -path_delay max -format slack_only -digits 3
    puts "Worst hold and removal slack at the $corner corner"
    report_checks -scenes $corner -path_delay min -format slack_only -digits 3

    puts "Worst decoder paths at the $corner corner"
    foreach check {max min} {
        report_checks -scenes $corner -path_delay $check -from $input_register \
            -to $thermometer_register -fields {slew cap fanout} -digits 3
    }
}
