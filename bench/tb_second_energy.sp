* tb_second_energy: energy per decision and supply of @CELL@ (@TOPO@), @CORNER@ @TEMP@ C, measured a
* second way (comparison with tb_energy; shares no measurement code with it). No own keys:
*   scripts/run_bench.sh second_energy comparator_dtc tt 27
* Conditions (the table's energy row): clock @FCLK@ Hz, 50 % duty at the 50 % level, 50 ps edges,
* VDD @VDD@ V, @VOD@ V overdrive whose sign flips every cycle (switching in the middle of the reset
* phase), so every decision flips the outputs' winner and the SR latch; no extra output load.
* One transient per CM (@CM_LOW@, mid, @CM_HIGH@); both polarities live in the same run.
* Window: from the CLK 50 % falling edge of cycle 2 to that of cycle 4 (steady state; two cycles
* holding the evaluations of cycles 3 and 4, one of each polarity, and two whole reset phases).
* Measured through two 0 V ammeters in series with the cell's pins:
*   e_vdd     = VDD * (average current into the VDD pin over the window) * clock period;
*   e_clk_drv = VDD * (charge into the CLK pin while it flows in) per cycle, i.e. what a CMOS
*               clock driver on the same supply draws; the inflowing charge is taken as
*               (integral of i + integral of |i|)/2 over the window, divided by the two cycles;
*   energy    = e_vdd + e_clk_drv for each CM; the row takes the largest of the three.
* Cross-checks kept in the data file: the energy of each cycle's slice of the window (fall to
* fall) averaged per polarity, the net charge into CLK over the high phases (rising edge in) as
* another reading of the clock load, and how many of the two latch states Q/QB were right.
* Results (@OUT@):
*   @TOPO@ @CORNER@ @TEMP@ @SOURCE@ energy <largest CM energy, J> cm=<its CM> fclk=@FCLK@ dvin=@VOD@ method=deck
*   @TOPO@ @CORNER@ @TEMP@ @SOURCE@ supply <v(VDD pin) averaged over the window, the CM farthest from @VDD@, V> method=deck
* Data (@DATA@): one line per CM
*   "cm energy_J e_vdd_J e_clk_drv_J e_inp_hi_J e_inp_lo_J q_clk_in_C q_clk_high_C q_clk_net_C vdd_avg_V latch_ok"
*   (e_inp_hi/lo: mean cycle slice whose evaluation has INP > INN / INP < INN; charges per cycle;
*   latch_ok: right Q/QB states out of 2).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
* gear integration: no trapezoidal ringing in the currents through the ammeters (with trap the
* CLK-pin current rings at the edges and its inflowing part reads 5 % above the high-phase net
* charge on ST at tt 27 C; with gear the two readings agree within 2 %)
.option method=gear

.param vdd=@VDD@ tclk={1/@FCLK@} tdel=2n vod=@VOD@

* IDEAL SOURCES: bench only (supply, clock, inputs, ammeters); the cell holds none.
Vsup vsup 0 {vdd}
Vamd vsup vddp 0
Vss vss 0 0
* clock: high = evaluation; cycle k rises at tdel + (k-1)*tclk
Vclk clks 0 pulse(0 {vdd} {tdel} 50p 50p {tclk/2-50p} {tclk})
Vamc clks clkp 0
* inputs: CM source plus two series differential sources; INP > INN in odd cycles, INP < INN in
* even ones; the sign flips at 3/4 of each cycle (middle of reset)
Vcm cm 0 1.65
Vdp inp cm pulse({vod/2} {-vod/2} {tdel+0.75*tclk} 50p 50p {tclk-50p} {2*tclk})
Vdn inn cm pulse({-vod/2} {vod/2} {tdel+0.75*tclk} 50p 50p {tclk-50p} {2*tclk})

X1 vddp vss clkp inp inn outp outn q qb @CELL@

.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
let vnom = @VDD@
let vmid = vnom/2
let per = 1/@FCLK@
* cycle 4 falls at tdel + 3.5 periods; 3 ns more for the last latch sample
let tend = 2n + 3.5*per + 3n
let cmmid = (@CM_LOW@ + @CM_HIGH@)/2
set cmmid = "$&cmmid"
set ebest = -1
set vdev = -1
foreach cm @CM_LOW@ $cmmid @CM_HIGH@
  alter vcm dc = $cm
  * 5 ps max step: the 50 ps clock edges resolved (2 ps moves the clock charge by 0.05 %); a 4 ps
  * max step ended at a source edge with "timestep too small" (ngspice 45)
  tran 5p $&tend 0 5p
  meas tran t0 when v(clkp)=$&vmid fall=2
  meas tran t1 when v(clkp)=$&vmid fall=4
  * currents into the pins: a source's current flows from its + to its - node inside it
  let idd = i(vamd)
  let ick = i(vamc)
  let ickabs = abs(ick)
  meas tran iavg avg idd from=$&t0 to=$&t1
  meas tran qnet integ ick from=$&t0 to=$&t1
  meas tran qabs integ ickabs from=$&t0 to=$&t1
  meas tran vpin avg v(vddp) from=$&t0 to=$&t1
  let evdd = vnom*iavg*per
  let qin = (qnet + qabs)/2/2
  let edrv = vnom*qin
  let e = evdd + edrv
  * per-cycle slices (fall k-1 to fall k holds evaluation k), clock charge over each high phase,
  * latch state 2 ns after each falling edge (odd cycles: Q high)
  let ehi = 0
  let elo = 0
  let qhigh = 0
  let nok = 0
  let k = 3
  while k <= 4
    let km = k - 1
    meas tran ta when v(clkp)=$&vmid fall=$&km
    meas tran tb when v(clkp)=$&vmid fall=$&k
    meas tran tr when v(clkp)=$&vmid rise=$&k
    let tra = tr - 1n
    let trb = tb - 1n
    let ts = tb + 2n
    meas tran ik avg idd from=$&ta to=$&tb
    meas tran qk integ ick from=$&tra to=$&trb
    meas tran qs find v(q) at=$&ts
    meas tran qbs find v(qb) at=$&ts
    let ek = vnom*ik*(tb - ta) + vnom*qk
    let qhigh = qhigh + qk/2
    if k % 2 = 1
      let ehi = ehi + ek
      if qs > 0.9*vnom & qbs < 0.1*vnom
        let nok = nok + 1
      end
    else
      let elo = elo + ek
      if qs < 0.1*vnom & qbs > 0.9*vnom
        let nok = nok + 1
      end
    end
    let k = k + 1
  end
  let qn2 = qnet/2
  echo "$cm $&e $&evdd $&edrv $&ehi $&elo $&qin $&qhigh $&qn2 $&vpin $&nok" >> @DATA@
  if $&e > $ebest
    set ebest = "$&e"
    set cmw = $cm
  end
  let dv = abs(vpin - vnom)
  if $&dv > $vdev
    set vdev = "$&dv"
    set vrep = "$&vpin"
  end
  destroy all
end
echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ energy $ebest cm=$cmw fclk=@FCLK@ dvin=@VOD@ method=deck" >> @OUT@
echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ supply $vrep method=deck" >> @OUT@
.endc
.end
