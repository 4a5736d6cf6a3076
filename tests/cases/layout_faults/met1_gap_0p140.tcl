# check: drc
# magic: none
# klayout: none
# the same two metal1 squares as met1_gap_0p135, 0.14 um apart: at the rule, both decks clean.
met1_pair 28
