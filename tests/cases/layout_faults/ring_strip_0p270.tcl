# check: drc
# magic: diff/tap.15b
# klayout: none
# The taken ring_strip_0p265 one grid step further out, 0.27 um from the dummy's n+ diffusion: at
# the KLayout deck's rule (difftap.3, 0.27 um), which passes. Magic holds n+ diffusion to p+ tap
# to 0.37 um (diff/tap.15b, which the KLayout deck has not) and still reports it.
ring_strip 54
