#!/usr/bin/env tclsh
# Print the table's bench conditions as shell assignments (SI units), for scripts/run_bench.sh.
source [file join [file dirname [file normalize [info script]]] .. spec spec.tcl]
set s [spec::read]
foreach {var row} {SPEC_VDD supply SPEC_FCLK fclk SPEC_CM_LOW cm_low SPEC_CM_HIGH cm_high SPEC_DELAY delay} {
    puts "$var=[format %g [spec::limit_si [dict get $s $row]]]"
}
# conditions the statement writes with a figure: the kickback row's source capacitance, and the
# delay row's overdrive (every decision a bench judges is made at it)
puts "SPEC_CSRC=[spec::condition $s source_cap]"
puts "SPEC_VOD=[spec::condition $s overdrive]"
# the statement's Monte Carlo runs (fixed seeds 1..N): CI's set and make mc-full
puts "SPEC_MC_CI=[spec::mc_runs ci]"
puts "SPEC_MC_FULL=[spec::mc_runs full]"
