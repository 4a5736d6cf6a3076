# file: comparator_dtc.mag
# check: drc-refused
# The top cell's file cut in half, as a broken copy or an interrupted write leaves it (Magic reads
# the part before the cut without a word): the DRC must refuse to report a count.
{ line[NR] = $0 } END { for (i = 1; i <= int(NR / 2); i++) print line[i] }
