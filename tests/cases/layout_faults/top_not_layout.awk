# file: comparator_dtc.mag
# check: drc-refused
# The top cell's file replaced by a line that is no layout (Magic reads it as an empty cell and
# finds no error in it): the DRC must refuse to report a count.
BEGIN { print "not a layout" } { next }
