# check: drc
# magic: diff/tap.15b
# klayout: none
# The ring strip 0.365 um from the dummy's n+ diffusion, one grid step under Magic's n+ diffusion
# to p+ tap spacing (diff/tap.15b, 0.37 um): Magic must report it; KLayout, whose deck stops at
# difftap.3 (0.27 um), passes.
ring_strip 73
