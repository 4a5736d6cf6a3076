* tb_kickback: kickback of @CELL@ (@TOPO@) onto a @CSRC@ F source, section @SECTION@, @TEMP@ C.
* Rendered by scripts/run_bench.sh (no bench keys):
*   scripts/run_bench.sh kickback comparator_dt tt 27
*
* Source models (two copies of the cell in one transient; every supply and source is ideal, so the
* copies do not interact):
*  X1, sampled node (the row): each input is a CSRC capacitor to ground, charged to its DC value
*    through a switch (RON 10 Ohm, tau 2 ps) that opens TOPEN = 1 ns before the rising CLK edge that
*    starts an evaluation; afterwards the node holds only its charge, like a sample-and-hold
*    capacitor, and every charge the cell kicks back stays on it.
*  X2, Thevenin (comparison only, key thevenin=): each input is a CSRC capacitor to ground driven
*    from the DC source through RTH = 10 kOhm (tau 2 ns); the kicked charge decays.
* Timing: t = 0 operating point with CLK low (reset) and the switches closed; one full clock cycle
* with the inputs driven (rising edge at TD = 5 ns) so the cell runs in its periodic state; the
* switches open at TD + T - 1 ns; the window is one full clock period from there (it holds the
* evaluation edge, the decision, the falling (reset) edge and the reset phase).
* Measured in the window, relative to the values at the moment the switches open:
*   diff = max |(v(INP)-v(INN)) - held|,  cm = max |(v(INP)+v(INN))/2 - held|,
* at CM = CM_LOW, mid, CM_HIGH and overdrive +-1 mV and +-100 mV (INP = CM + od/2, INN = CM - od/2).
* Results (@OUT@): `@TOPO@ @CORNER@ @TEMP@ @SOURCE@ kickback <max(diff, cm) of the sampled node, V>
*   diff=<worst diff peak> cm=<worst CM peak> cm_at=<CM of the row's value> od_at=<its overdrive>
*   thevenin=<max(diff, cm) of the Thevenin source>`.
* Data (@DATA@): one line per point, columns in its header.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5 noinit

.param vdd=@VDD@ fclk=@FCLK@ tper={1/fclk} td=5n tr=100p csrc=@CSRC@ rth=10k
.param topen={td + tper - 1n}
* ---- bench-only ideal elements (never inside a cell): supply, clock, DC inputs, sampling switches ----
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {td} {tr} {tr} {tper/2-tr} {tper})
VSP sp 0 DC 1.65
VSN sn 0 DC 1.65
* sampling switch control: 1 (closed) until topen, 0 (open) 50 ps later
VSW sw 0 PWL(0 1 {topen} 1 {topen+50p} 0)
.model swm sw vt=0.5 vh=0 ron=10 roff=1e13
* X1: sampled node
S1 sp inp1 sw 0 swm
S2 sn inn1 sw 0 swm
C1 inp1 0 {csrc}
C2 inn1 0 {csrc}
X1 vdd vss clk inp1 inn1 outp1 outn1 q1 qb1 @CELL@
* X2: Thevenin source
R3 sp inp2 {rth}
R4 sn inn2 {rth}
C3 inp2 0 {csrc}
C4 inn2 0 {csrc}
X2 vdd vss clk inp2 inn2 outp2 outn2 q2 qb2 @CELL@
.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
set noaskquit
let tper  = 1 / @FCLK@
let t0    = 5e-9 + tper - 1e-9
let t1    = t0 + tper
let cms   = vector(3)
let cms[0] = @CM_LOW@
let cms[1] = (@CM_LOW@ + @CM_HIGH@) / 2
let cms[2] = @CM_HIGH@
let ods   = vector(4)
let ods[0] = @VOD@
let ods[1] = -@VOD@
let ods[2] = 100e-3
let ods[3] = -100e-3
let wdiff = 0
let wcm   = 0
let wrow  = -1
let wcmat = 0
let wodat = 0
let wthev = 0
echo "# @TOPO@ @CORNER@ @TEMP@ kickback, C=@CSRC@ F, window $&t0 .. $&t1 s; sampled node (samp_*) and Thevenin 10k (thev_*); peaks are max |deviation| from the value at switch opening; *_end = deviation at window end; q = v(Q) at window end" > @DATA@
echo "# cm_V od_V samp_diff_V samp_cm_V samp_diff_end_V samp_cm_end_V thev_diff_V thev_cm_V q_V" >> @DATA@
let ic = 0
while ic < 3
  let io = 0
  while io < 4
    let cm = cms[ic]
    let od = ods[io]
    let vp = cm + od/2
    let vn = cm - od/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran 20p $&t1 0 100p
    let vd1 = v(inp1) - v(inn1)
    let vc1 = (v(inp1) + v(inn1)) / 2
    let vd2 = v(inp2) - v(inn2)
    let vc2 = (v(inp2) + v(inn2)) / 2
    meas tran d10 find vd1 at=$&t0
    meas tran c10 find vc1 at=$&t0
    meas tran d1e find vd1 at=$&t1
    meas tran c1e find vc1 at=$&t1
    meas tran d1hi max vd1 from=$&t0 to=$&t1
    meas tran d1lo min vd1 from=$&t0 to=$&t1
    meas tran c1hi max vc1 from=$&t0 to=$&t1
    meas tran c1lo min vc1 from=$&t0 to=$&t1
    meas tran d20 find vd2 at=$&t0
    meas tran c20 find vc2 at=$&t0
    meas tran d2hi max vd2 from=$&t0 to=$&t1
    meas tran d2lo min vd2 from=$&t0 to=$&t1
    meas tran c2hi max vc2 from=$&t0 to=$&t1
    meas tran c2lo min vc2 from=$&t0 to=$&t1
    meas tran qe find v(q1) at=$&t1
    let pd1 = d1hi - d10
    let alt = d10 - d1lo
    if alt > pd1
      let pd1 = alt
    end
    let pc1 = c1hi - c10
    let alt = c10 - c1lo
    if alt > pc1
      let pc1 = alt
    end
    let pd2 = d2hi - d20
    let alt = d20 - d2lo
    if alt > pd2
      let pd2 = alt
    end
    let pc2 = c2hi - c20
    let alt = c20 - c2lo
    if alt > pc2
      let pc2 = alt
    end
    let ed1 = d1e - d10
    let ec1 = c1e - c10
    set line = "$&cm $&od $&pd1 $&pc1 $&ed1 $&ec1 $&pd2 $&pc2 $&qe"
    set spd1 = "$&pd1"
    set spc1 = "$&pc1"
    set spd2 = "$&pd2"
    set spc2 = "$&pc2"
    destroy all
    setplot const
    echo "$line" >> @DATA@
    echo "KICK $line"
    if $spd1 > wdiff
      let wdiff = $spd1
    end
    if $spc1 > wcm
      let wcm = $spc1
    end
    if $spd1 > wrow
      let wrow = $spd1
      let wcmat = cm
      let wodat = od
    end
    if $spc1 > wrow
      let wrow = $spc1
      let wcmat = cm
      let wodat = od
    end
    if $spd2 > wthev
      let wthev = $spd2
    end
    if $spc2 > wthev
      let wthev = $spc2
    end
    let io = io + 1
  end
  let ic = ic + 1
end
echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ kickback $&wrow diff=$&wdiff cm=$&wcm cm_at=$&wcmat od_at=$&wodat thevenin=$&wthev csrc=@CSRC@ dvin=@VOD@" > @OUT@
.endc
.end
