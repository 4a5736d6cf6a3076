# check: drc
# magic: met1.2
# klayout: m1.2
# metal1 spacing one 5 nm grid step under the 0.14 um rule (met1.2 / m1.2): two tied-off metal1
# squares 0.135 um apart, in free space beside the layout. Each deck must report the rule.
met1_pair 27
