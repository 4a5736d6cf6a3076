# A document whose marked figures are those of tests/cases/doc_figures/flow.txt

## Sign-off <!-- flow -->
- DRC <!--fig:drc.magic-->0 / <!--fig:drc.klayout-->0; dummies <!--fig:check.dummy.n-->4 x <!--fig:check.dummy.w-->2.4 um
  against <!--fig:sch.MD1.w-->4.8 + <!--fig:sch.MD2.w-->4.8 um; <!--fig:check.pair.units-->4+<!--fig:check.pair.units-->4 units
  (<!--fig:check.pair.fingers-->20+<!--fig:check.pair.fingers-->20 fingers of <!--fig:check.pair.fw-->4.8 um) in <!--fig:check.pair.rows-->2 rows.
- Pair <!--fig:sch.M1.w-->96/<!--fig:sch.M1.l-->0.5 in <!--fig:sch.M1.nf-->20 fingers; Mc1 <!--fig:sch.Mc1.w-->2 um (a continuation line).
- pair_missized: <!--fig:fault.pair_missized.w-->4.2 um against <!--fig:sch.M1.fw-->4.8 um, <!--fig:fault.pair_missized.err-->-12.5 %.
- Area <!--fig:layout.area-->1422 um2 (<!--fig:layout.w-->24.48 x <!--fig:layout.h-->58.10 um), <!--fig:layout.margin-->5.2 % under <!--fig:spec.area.limit-->1500 um2.
- Extracted: <!--fig:pex.area-->1422 um2, FN <!--fig:pex.cap.FN-->18.05 fF, TAIL <!--fig:pex.cap.TAIL-->53.03 fF, R+C <!--fig:pex.rc_over_c-->1.68x,
  <!--fig:pex.rc.resistors-->492 resistors.
- Delay at <!--fig:spec.delay.overdrive-->1 mV: <!--fig:ci.DTC.pex.delay.tt_27-->3.806 ns (CM <!--fig:ci.DTC.pex.delay.tt_27.cm-->0.8 V),
  ss/85 <!--fig:ci.DTC.pex.delay.ss_85-->NaN ns (<!--fig:ci.DTC.pex.delay.ss_85.d_high-->NaN ns at the top).
- Noise <!--fig:ci.DTC.pex.noise.tt_27-->290.2 µV, memory <!--fig:ci.DTC.pex.noise.tt_27.memory_v-->0.18 mV, mean <!--fig:ci.DTC.pex.noise.tt_27.mu0-->-0.26 mV.
- Offset <!--fig:ci.DTC.schematic.offset.tt_mm_27-->2.20 mV, kickback <!--fig:ci.DTC.schematic.kickback.tt_27-->732 mV,
  energy <!--fig:ci.DTC.schematic.energy.tt_27-->9.39 pJ, fclk <!--fig:ci.DTC.schematic.fclk.tt_27-->20 MHz,
  cm_low <!--fig:ci.DTC.schematic.cm_low.tt_27-->1.1 V, area <!--fig:ci.DTC.pex.area.tt_27-->1422 um2.
- CACE's datasheet: delay <!--fig:cace.DTC.delay-->3.851 ns, energy <!--fig:cace.DTC.energy-->9.391 pJ, kickback <!--fig:cace.DTC.kickback-->776.196 mV.
- A marker quoted in code, `<!--fig:NAME-->`, and a fenced block are text:
```
make check-docs     # 80 s, 1422 um2
```

## Measured once
2026-12-17, outside CI: 1.290 / 1.332 ns at 2 mV (not in a section of the flow's figures).
