# check: drc
# magic: diff/tap.3
# klayout: difftap.3
# guard-ring spacing cut: the ring's left side grows inward to 0.1 um from the left dummy (XMD1)'s diffusion.
ring_strip 20
