# check: drc
# magic: none
# klayout: none
# the p+ diffusion and n+ tap of ntap_gap_0p265 0.27 um apart: at the rule, both decks clean.
ntap_pair 54
