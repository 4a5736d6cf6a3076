# check: lvs
# fn shorted to fp: a metal2 bridge from the FN label to the FP label of the latch cell (the
# labels sit on the tracks' left ends; FN and FP share a row in its gate channel, mirrored about
# the axis).
load dtc_latch
set a [labelbox dtc_latch FN]
set b [labelbox dtc_latch FP]
if {[lindex $a 1] != [lindex $b 1]} { error "FN and FP are not in one row of dtc_latch" }
box values [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
           [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]
paint metal2
save dtc_latch
