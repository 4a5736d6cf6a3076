# check: drc
# magic: diff/tap.3
# klayout: difftap.3
# MV diffusion to MV tap spacing one 5 nm grid step under the 0.27 um rule (diff/tap.3 /
# difftap.3), where no other rule binds: a p+ diffusion and an n+ tap in one n-well, 0.265 um
# apart, in free space beside the layout. Each deck must report the rule.
ntap_pair 53
