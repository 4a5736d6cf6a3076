# Hand-written devtable for tests/devtable.test: 4 vgs points; only nfet L0.5 carries
# distinct values per temperature (the hand-computed checks use it), the rest is filler.
dict set ::devtable corner tt
dict set ::devtable kit_section tt
dict set ::devtable vds 1.65
dict set ::devtable nfet avt 0.0082
dict set ::devtable nfet avt_source {hand-written}
dict set ::devtable pfet avt 0.012
dict set ::devtable pfet avt_source {hand-written}

dict set ::devtable nfet L0.5 T0 vgs {0.50 1.00 1.50 2.00}
dict set ::devtable nfet L0.5 T0 id_w {1e-8 1e-5 5e-5 1e-4}
dict set ::devtable nfet L0.5 T0 gm_id {24 12 5 2.5}
dict set ::devtable nfet L0.5 T0 gds_id {0.5 0.2 0.1 0.08}
dict set ::devtable nfet L0.5 T0 vth {0.85 0.85 0.85 0.85}
dict set ::devtable nfet L0.5 T0 vdsat {0.05 0.15 0.4 0.6}
dict set ::devtable nfet L0.5 T0 cgg_w {1e-15 1.4e-15 1.5e-15 1.5e-15}
dict set ::devtable nfet L0.5 T0 gamma_vgs {1.0 2.0}
dict set ::devtable nfet L0.5 T0 gamma {0.9 1.9}
dict set ::devtable nfet L0.5 T0 cdb_w0 4e-16
dict set ::devtable nfet L0.5 T0 cdb_w165 3e-16
dict set ::devtable nfet L0.5 T0 vth_sb1 1.06
dict set ::devtable nfet L0.5 T0 vth_sb2 1.20
dict set ::devtable nfet L0.5 T0 ron_w 1800

dict set ::devtable nfet L0.5 T27 vgs {0.50 1.00 1.50 2.00}
dict set ::devtable nfet L0.5 T27 id_w {1e-8 1e-5 5e-5 1e-4}
dict set ::devtable nfet L0.5 T27 gm_id {20 10 4 2}
dict set ::devtable nfet L0.5 T27 gds_id {0.5 0.2 0.1 0.08}
dict set ::devtable nfet L0.5 T27 vth {0.84 0.84 0.84 0.84}
dict set ::devtable nfet L0.5 T27 vdsat {0.05 0.15 0.4 0.6}
dict set ::devtable nfet L0.5 T27 cgg_w {1e-15 1.4e-15 1.5e-15 1.5e-15}
dict set ::devtable nfet L0.5 T27 gamma_vgs {1.0 2.0}
dict set ::devtable nfet L0.5 T27 gamma {1.0 2.0}
dict set ::devtable nfet L0.5 T27 cdb_w0 4e-16
dict set ::devtable nfet L0.5 T27 cdb_w165 3e-16
dict set ::devtable nfet L0.5 T27 vth_sb1 1.04
dict set ::devtable nfet L0.5 T27 vth_sb2 1.18
dict set ::devtable nfet L0.5 T27 ron_w 2000

dict set ::devtable nfet L0.5 T85 vgs {0.50 1.00 1.50 2.00}
dict set ::devtable nfet L0.5 T85 id_w {1e-8 1e-5 5e-5 1e-4}
dict set ::devtable nfet L0.5 T85 gm_id {16 8 3 1.5}
dict set ::devtable nfet L0.5 T85 gds_id {0.5 0.2 0.1 0.08}
dict set ::devtable nfet L0.5 T85 vth {0.80 0.80 0.80 0.80}
dict set ::devtable nfet L0.5 T85 vdsat {0.05 0.15 0.4 0.6}
dict set ::devtable nfet L0.5 T85 cgg_w {1e-15 1.4e-15 1.5e-15 1.5e-15}
dict set ::devtable nfet L0.5 T85 gamma_vgs {1.0 2.0}
dict set ::devtable nfet L0.5 T85 gamma {1.2 2.4}
dict set ::devtable nfet L0.5 T85 cdb_w0 4e-16
dict set ::devtable nfet L0.5 T85 cdb_w165 3e-16
dict set ::devtable nfet L0.5 T85 vth_sb1 0.98
dict set ::devtable nfet L0.5 T85 vth_sb2 1.12
dict set ::devtable nfet L0.5 T85 ron_w 2600

# filler blocks: nfet L1.0 and pfet, identical at every temperature (2 points each)
dict set ::devtable nfet L1.0 T0 {vgs {0.5 2.0} id_w {1e-9 5e-5} gm_id {20 3} gds_id {0.1 0.05} vth {0.82 0.82} vdsat {0.05 0.5} cgg_w {2e-15 3e-15} gamma_vgs {1.0} gamma {1.3} cdb_w0 4.5e-16 cdb_w165 3e-16 ron_w 4000 vth_sb1 1.12 vth_sb2 1.35}
dict set ::devtable nfet L1.0 T27 [dict get $::devtable nfet L1.0 T0]
dict set ::devtable nfet L1.0 T85 [dict get $::devtable nfet L1.0 T0]
dict set ::devtable pfet L0.5 T0 {vgs {0.5 2.0} id_w {1e-11 3e-5} gm_id {22 1.4} gds_id {0.6 0.14} vth {0.93 0.93} vdsat {0.04 0.6} cgg_w {8e-16 1.3e-15} gamma_vgs {1.0} gamma {0.5} cdb_w0 4.8e-16 cdb_w165 3.3e-16 ron_w 6900 vth_sb1 1.17 vth_sb2 1.35}
dict set ::devtable pfet L0.5 T27 [dict get $::devtable pfet L0.5 T0]
dict set ::devtable pfet L0.5 T85 [dict get $::devtable pfet L0.5 T0]
dict set ::devtable pfet L1.0 T0 [dict get $::devtable pfet L0.5 T0]
dict set ::devtable pfet L1.0 T27 [dict get $::devtable pfet L0.5 T0]
dict set ::devtable pfet L1.0 T85 [dict get $::devtable pfet L0.5 T0]
