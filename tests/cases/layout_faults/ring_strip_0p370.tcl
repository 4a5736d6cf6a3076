# check: drc
# magic: none
# klayout: none
# The ring strip 0.37 um from the dummy's n+ diffusion, at Magic's diff/tap.15b: both decks clean.
ring_strip 74
