* tb_second_kickback: kickback of @CELL@ (@TOPO@) onto a @CSRC@ F sampled node, measured from the
* charge the cell draws from it; section @SECTION@, @TEMP@ C.
* Rendered by scripts/run_bench.sh (no bench keys):
*   scripts/run_bench.sh second_kickback comparator_dtc tt 27
*
* The row (spec table, row kickback: "Kickback onto a 200 fF source (worse of diff / CM peak)", 200 fF
* sampled input node) measured a second way, sharing no code with the kickback bench:
*  - each input pin is fed from its own CSRC capacitor to ground through a 0 V ammeter; the
*    capacitor is held by a track-and-hold of its own: a gated conductance GTRK from the DC source
*    (an ideal B-source, tau = CSRC/GTRK = 2 ps) that ramps to exactly zero over 100 ps and is
*    fully off THOLD = 1 ns before the rising CLK edge that starts the evaluation; from then on the
*    capacitor's only connection is the ammeter, so every charge the cell kicks back stays on it;
*  - the held node's deviation is not read as a voltage: it is the running integral of the
*    ammeter current from THOLD, per input, q(t) = integral of i(pin), and dv(t) = -q(t) / CSRC;
*    diff(t) = dv(INP) - dv(INN), cm(t) = (dv(INP) + dv(INN)) / 2; the peaks are max |.| over one
*    clock period from THOLD (the evaluating edge, the decision, the reset edge, the reset phase);
*  - two full clock cycles with the inputs driven before the hold (the first rising edge at
*    TDC = 2 ns), so the cell enters the measured cycle in its periodic state;
*  - four copies of the cell in one transient, one per overdrive (+VOD, -VOD, +100 mV, -100 mV;
*    INP = CM + od/2, INN = CM - od/2), one transient per CM (CM_LOW, mid, CM_HIGH); every supply
*    and source is ideal, so the copies do not interact.
* The row is the largest of the diff and CM peaks over the twelve points, found here.
* Results (@OUT@): `@TOPO@ @CORNER@ @TEMP@ @SOURCE@ kickback <max(diff, cm) peak, V> diff=<worst diff
*   peak> cm=<worst CM peak> cm_at=<CM of the row's value> od_at=<its overdrive> csrc=@CSRC@
*   dvin=@VOD@ method=deck`; NaN if a transient stopped short of the window's end.
* Data (@DATA@): one line per point, columns in its header.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5 noinit

.param vdd=@VDD@ fclk=@FCLK@ tper={1/fclk} tdc=2n tr=100p csrc=@CSRC@ vod=@VOD@ odbig=100m gtrk=0.1
.param thold={tdc + 2*tper - 1n}
* ---- bench-only ideal elements (never inside a cell): supply, clock, CM and overdrive sources,
* ---- track-and-hold conductances, ammeters ----
VDD vdd 0 {vdd}
VSS vss 0 0
* 20 MHz, 50 % duty at the 50 % level (high from tdc + tr/2 to tdc + tper/2 + tr/2)
VCLK clk 0 PULSE(0 {vdd} {tdc} {tr} {tr} {tper/2-tr} {tper})
VCM cm 0 DC 1.65
* track gate: 1 (tracking) until thold - 100 ps, exactly 0 (holding) from thold on
VTRK trk 0 PWL(0 1 {thold-100p} 1 {thold} 0)
* the operating point's first iteration starts from trk = 1, else the held nodes have no DC path yet
.nodeset v(trk)=1
* copy 1: od = +vod
VP1 sp1 cm DC {vod/2}
VN1 cm sn1 DC {vod/2}
* copy 2: od = -vod
VP2 sp2 cm DC {-vod/2}
VN2 cm sn2 DC {-vod/2}
* copy 3: od = +100 mV
VP3 sp3 cm DC {odbig/2}
VN3 cm sn3 DC {odbig/2}
* copy 4: od = -100 mV
VP4 sp4 cm DC {-odbig/2}
VN4 cm sn4 DC {-odbig/2}
* per input: held capacitor hp/hn, its track conductance (injects gtrk*(src - node) into the node
* while trk = 1), and the ammeter into the pin (current + from the capacitor into the cell)
BTP1 0 hp1 I = {gtrk} * v(trk) * (v(sp1) - v(hp1))
BTN1 0 hn1 I = {gtrk} * v(trk) * (v(sn1) - v(hn1))
CHP1 hp1 0 {csrc}
CHN1 hn1 0 {csrc}
VAP1 hp1 inp1 DC 0
VAN1 hn1 inn1 DC 0
X1 vdd vss clk inp1 inn1 outp1 outn1 q1 qb1 @CELL@
BTP2 0 hp2 I = {gtrk} * v(trk) * (v(sp2) - v(hp2))
BTN2 0 hn2 I = {gtrk} * v(trk) * (v(sn2) - v(hn2))
CHP2 hp2 0 {csrc}
CHN2 hn2 0 {csrc}
VAP2 hp2 inp2 DC 0
VAN2 hn2 inn2 DC 0
X2 vdd vss clk inp2 inn2 outp2 outn2 q2 qb2 @CELL@
BTP3 0 hp3 I = {gtrk} * v(trk) * (v(sp3) - v(hp3))
BTN3 0 hn3 I = {gtrk} * v(trk) * (v(sn3) - v(hn3))
CHP3 hp3 0 {csrc}
CHN3 hn3 0 {csrc}
VAP3 hp3 inp3 DC 0
VAN3 hn3 inn3 DC 0
X3 vdd vss clk inp3 inn3 outp3 outn3 q3 qb3 @CELL@
BTP4 0 hp4 I = {gtrk} * v(trk) * (v(sp4) - v(hp4))
BTN4 0 hn4 I = {gtrk} * v(trk) * (v(sn4) - v(hn4))
CHP4 hp4 0 {csrc}
CHN4 hn4 0 {csrc}
VAP4 hp4 inp4 DC 0
VAN4 hn4 inn4 DC 0
X4 vdd vss clk inp4 inn4 outp4 outn4 q4 qb4 @CELL@
.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
set noaskquit
let csrc  = @CSRC@
let tper  = 1 / @FCLK@
let tedge = 2e-9 + 2 * tper
let th    = tedge - 1e-9
let tend  = th + tper
let cmv   = vector(3)
let cmv[0] = @CM_LOW@
let cmv[1] = (@CM_LOW@ + @CM_HIGH@) / 2
let cmv[2] = @CM_HIGH@
let odv   = vector(4)
let odv[0] = @VOD@
let odv[1] = -@VOD@
let odv[2] = 100e-3
let odv[3] = -100e-3
* worst so far, kept in one vector of the constants plot and written element by element (a plain
* let inside a transient's plot would make a new vector there, lost with the plot):
* st = [row, diff, CM, CM of the row, overdrive of the row, 1 if a transient stopped short]
let st = vector(6)
let st[0] = -1
let st[1] = -1
let st[2] = -1
let st[3] = 0
let st[4] = 0
let st[5] = 0
echo "# @TOPO@ @CORNER@ @TEMP@ kickback (charge method), C=@CSRC@ F, hold from $&th s (evaluating edge $&tedge s) to $&tend s; dv = -integral(i(pin))/C per input; peaks are max |dv_diff| and |dv_cm| over the window, signed value at the peak; t_* = time of the peak after the evaluating edge; q = v(Q) at window end" > @DATA@
echo "# cm_V od_V diff_pk_V cm_pk_V diff_at_pk_V cm_at_pk_V t_diff_s t_cm_s qinp_pk_C qinn_pk_C q_V" >> @DATA@
let ic = 0
while ic < 3
  let cmx = cmv[ic]
  alter vcm dc = $&cmx
  tran 20p $&tend 0 100p
  * window mask: 1 from the hold on (the track conductance is exactly zero there)
  let win = time ge th
  let tlast = vecmax(time)
  if tlast < tend - 1e-12
    let st[5] = 1
  end
  let k = 1
  while k < 5
    let odx = odv[k - 1]
    set kk = "$&k"
    let qp = integ(i(vap$kk) * win)
    let qn = integ(i(van$kk) * win)
    let dvd = -(qp - qn) / csrc
    let dvc = -(qp + qn) / (2 * csrc)
    let ad = abs(dvd) * win
    let ac = abs(dvc) * win
    let pkd = vecmax(ad)
    let pkc = vecmax(ac)
    let mkd = ad ge pkd
    let mkc = ac ge pkc
    let sgd = vecmax(dvd * mkd) + vecmin(dvd * mkd)
    let sgc = vecmax(dvc * mkc) + vecmin(dvc * mkc)
    let tpd = vecmax(time * mkd) - tedge
    let tpc = vecmax(time * mkc) - tedge
    let qpp = vecmax(abs(qp))
    let qnp = vecmax(abs(qn))
    let qfin = v(q$kk)[length(time) - 1]
    echo "$&cmx $&odx $&pkd $&pkc $&sgd $&sgc $&tpd $&tpc $&qpp $&qnp $&qfin" >> @DATA@
    echo "KICK2 $&cmx $&odx diff=$&pkd cm=$&pkc t_diff=$&tpd t_cm=$&tpc"
    if pkd > st[1]
      let st[1] = pkd
    end
    if pkc > st[2]
      let st[2] = pkc
    end
    let rowv = pkd
    if pkc > rowv
      let rowv = pkc
    end
    if rowv > st[0]
      let st[0] = rowv
      let st[3] = cmx
      let st[4] = odx
    end
    let k = k + 1
  end
  * drop the transient's plot (the constants plot keeps st)
  destroy all
  setplot const
  let ic = ic + 1
end
let bestrow = st[0]
let bestd = st[1]
let bestc = st[2]
let atcm = st[3]
let atod = st[4]
if st[5] > 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ kickback NaN diff=NaN cm=NaN cm_at=NaN od_at=NaN csrc=@CSRC@ dvin=@VOD@ method=deck" > @OUT@
else
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ kickback $&bestrow diff=$&bestd cm=$&bestc cm_at=$&atcm od_at=$&atod csrc=@CSRC@ dvin=@VOD@ method=deck" > @OUT@
end
.endc
.end
