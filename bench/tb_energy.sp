* tb_energy: energy per decision, supply and checked clock of @CELL@ (@TOPO@), @CORNER@ @TEMP@ C.
* Rendered and run by scripts/run_bench.sh (docs/bench-conventions.md); no own keys.
* Stimulus: clock @FCLK@ Hz, 50 % duty, 50 ps edges; 1 mV overdrive whose polarity alternates
* every cycle (cycles 1 and 3 have the run's polarity, cycle 2 the other), so every decision
* flips the outputs' winner and the SR latch: the energy includes the latch toggling.
* One run per CM (@CM_LOW@, mid, @CM_HIGH@) and polarity (INP > INN, INP < INN).
* Measured period: cycle 3, from its CLK 50 % rising edge to the next one (steady state).
*   e_vdd      = integral of v(VDD)*I(Vdd) (cell, including its clock buffer and SR latch);
*   e_clk_net  = integral of v(CLK)*I(Vclk): the net energy the ideal clock source delivers into
*                the CLK pin; near zero, since a capacitive pin hands back on the falling edge
*                what it took on the rising one;
*   e_clk_drv  = VDD * (charge into the CLK pin while it charges): what a CMOS driver on the same
*                supply draws to drive the pin, i.e. the clock load. energy = e_vdd + e_clk_drv.
* Results: row energy = the worst CM's mean over both polarities (keys: that CM, the larger of
*   the two polarities, and the means of the parts); row supply = v(VDD) averaged over the measured period;
*   row fclk = @FCLK@ only if every decision at it was correct, i.e. fclk is "the clock at which
*   the decisions were checked correct": right output crosses VDD/2 first, outputs at the rails
*   at the end of evaluation, Q/QB right and both outputs back at their rest level (within 2 % of
*   VDD) just before the next evaluation, in cycle 3 of every run; else NaN.
* Data: one line per run "cm polarity energy_J e_vdd_J e_clk_drv_J e_clk_net_J correct".
* Outputs carry no extra load (the cell's own output inverters and SR latch only).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ tclk={1/@FCLK@} tdel=1n

* IDEAL SOURCES: bench only (supply, clock, inputs); the cell holds none.
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock @FCLK@ Hz, 50 % duty at the 50 % level, 50 ps edges; high = evaluation
Vclk clk 0 pulse(0 {vdd} {tdel} 50p 50p {tclk/2-50p} {tclk})
* inputs: INP/INN = CM +/- gain*sw; sw is +1 in odd cycles, -1 in even ones, switching in the
* middle of each reset phase. The control loop sets the CM and gain = polarity*overdrive/2 (the delay row's, @VOD@ V) with alter.
Vcm cm 0 1.65
Vsw sw 0 pulse(1 -1 {tdel+0.75*tclk} 50p 50p {tclk-50p} {2*tclk})
Einp inp cm sw 0 {@VOD@/2}
Einn inn cm sw 0 {-@VOD@/2}

X1 vdd vss clk inp inn outp outn q qb @CELL@

.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
* the supply as vsup, not vdd: after a tran, 'vdd' names the node voltage vector v(vdd)
let vsup = @VDD@
let vh = vsup/2
let tclk = 1/@FCLK@
let tstop = 1n + 3*tclk + 0.5n
* ST outputs rest high and the winner falls; DT/DTC rest low and the winner rises
strcmp notst "@TOPO@" "ST"
let cmmid = (@CM_LOW@ + @CM_HIGH@)/2
set cmmid = "$&cmmid"
set ework = -1
set nbad = 0
foreach cm @CM_LOW@ $cmmid @CM_HIGH@
  alter vcm dc = $cm
  set esum = 0
  set svdd = 0
  set sdrv = 0
  set snet = 0
  set emax = 0
  foreach pol 1 -1
    let g = $pol*@VOD@/2
    let gn = -g
    alter @einp[gain] = $&g
    alter @einn[gain] = $&gn
    * 5 ps max step: the clock-pin charge needs the 50 ps edges resolved (15 ps: e_clk_drv +30 %,
    * e_vdd within 0.2 %)
    tran 5p $&tstop 0 5p
    meas tran tc3 when v(clk)=$&vh rise=3
    let te = tc3 + tclk
    * supply and clock-pin energies over cycle 3; ip = current from the clock source into CLK
    let pvdd = v(vdd)*(-i(vdd))
    let ip = -i(vclk)
    let pclk = v(clk)*ip
    let ipos = (ip gt 0)*ip
    meas tran evdd integ pvdd from=$&tc3 to=$&te
    meas tran eclk integ pclk from=$&tc3 to=$&te
    meas tran qclk integ ipos from=$&tc3 to=$&te
    meas tran vmeas avg v(vdd) from=$&tc3 to=$&te
    let edrv = vsup*qclk
    let e = evdd + edrv
    * correctness of cycle 3 (as tb_delay); win/lose seen as signals that fall when they move
    if $pol > 0
      let win = v(outn)
      let lose = v(outp)
      let qhi = v(q)
      let qlo = v(qb)
    else
      let win = v(outp)
      let lose = v(outn)
      let qhi = v(qb)
      let qlo = v(q)
    end
    if $notst <> 0
      let tmp = win
      let win = vsup - lose
      let lose = vsup - tmp
    end
    let tev = tc3 + tclk/2 - 1n
    let tr = te - 0.5n
    meas tran wend find win at=$&tev
    meas tran lend find lose at=$&tev
    meas tran qh find qhi at=$&tr
    meas tran ql find qlo at=$&tr
    * in the mirrored view both outputs rest high: reset means both back near VDD
    meas tran wrst find win at=$&tr
    meas tran lrst find lose at=$&tr
    let lmin = 0
    if wend < 0.1*vsup
      meas tran tx when win=$&vh fall=1 td=$&tc3
      meas tran lmin min lose from=$&tc3 to=$&tx
    end
    * nested: ngspice 45 failed to parse all seven conditions in one if ("memory exhausted")
    set ok = 0
    if wend < 0.1*vsup & lend > 0.9*vsup & lmin > vh
      if qh > 0.9*vsup & ql < 0.1*vsup
        if wrst > 0.98*vsup & lrst > 0.98*vsup
          set ok = 1
        end
      end
    end
    if $ok = 0
      let nb = $nbad + 1
      set nbad = "$&nb"
    end
    echo "$cm $pol $&e $&evdd $&edrv $&eclk $ok" >> @DATA@
    let es = $esum + e
    set esum = "$&es"
    let es = $svdd + evdd
    set svdd = "$&es"
    let es = $sdrv + edrv
    set sdrv = "$&es"
    let es = $snet + eclk
    set snet = "$&es"
    if $&e > $emax
      set emax = "$&e"
    end
    set vs = "$&vmeas"
    destroy all
  end
  let em = $esum/2
  if $&em > $ework
    set ework = "$&em"
    set wcm = $cm
    set wmax = $emax
    let es = $svdd/2
    set wvdd = "$&es"
    let es = $sdrv/2
    set wdrv = "$&es"
    let es = $snet/2
    set wnet = "$&es"
  end
end
echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ energy $ework cm=$wcm e_max=$wmax e_vdd=$wvdd e_clk_drv=$wdrv e_clk_net=$wnet fclk=@FCLK@ dvin=@VOD@" >> @OUT@
echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ supply $vs" >> @OUT@
if $nbad = 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ fclk @FCLK@ checked=6 dvin=@VOD@" >> @OUT@
else
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ fclk NaN wrong=$nbad checked=6 dvin=@VOD@" >> @OUT@
end
.endc
.end
