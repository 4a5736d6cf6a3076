# file: dtc_latch.mag
# check: drc-refused
# One rectangle line of the latch cell garbled (Magic stops reading the cell there and goes on
# with what it has): the DRC must refuse to report a count.
/^rect / && !done { print "rect 12 zz 40"; done = 1; next } { print }
