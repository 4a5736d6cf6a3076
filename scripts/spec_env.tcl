#!/usr/bin/env tclsh
# Print the table's bench conditions as shell assignments (SI units), for scripts/run_bench.sh.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
set s [spec::read]
foreach {var row} {SPEC_VDD supply SPEC_FCLK fclk SPEC_CM_LOW cm_low SPEC_CM_HIGH cm_high SPEC_DELAY delay} {
    puts "$var=[format %g [spec::limit_si [dict get $s $row]]]"
}
# the kickback row's source capacitance is part of its condition
puts "SPEC_CSRC=[dict get $s kickback source_cap]"
