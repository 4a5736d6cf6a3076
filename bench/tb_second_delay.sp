* tb_second_delay: second measurement of the delay row, and of the fclk and CM-range verdicts,
* of @CELL@ (@TOPO@), @CORNER@ @TEMP@ C. Written apart from the delay, CM and energy benches and
* sharing no measurement code with them, so that a wrong edge, sense, worst case or unit in either
* shows as a disagreement. Rendered and run by the bench runner (Bench conventions, "Decks and runs").
* Own keys:
*   CMS         the input common modes to try, in V, space-separated (e.g. "0.8 1.65 2.5");
*   DELAY_LIMIT the delay row's limit in s (a point is good when correct and delay <= it).
* Conditions (specification table, rows delay and fclk): VDD @VDD@ V, ideal @FCLK@ Hz clock, 50 %
* duty at the 50 % level, 50 ps edges; INP = CM + @VOD@/2, INN = CM - @VOD@/2 (1 mV overdrive);
* no load on the outputs beyond the cell's own inverters and SR latch.
* Stimulus: one transient per CM, three clock cycles whose overdrive sign is -, +, - (switched in
* the middle of each reset phase). Cycle 2 is the INP > INN decision (polarity 1) after an
* INP < INN one, cycle 3 the INP < INN decision (polarity -1) after an INP > INN one: every
* measured decision must flip the latch and the SR latch.
* Delay: the 50 % crossing times of OUTP and OUTN after the CLK 50 % rising edge are measured each
* on its own (either direction); the earlier of the two is the decision, delay = it - CLK edge.
* Correct when all hold: both outputs at rest when the evaluation starts; the earlier crossing is
* the output that should move (ST: the falling one, OUTN for INP > INN; DT/DTC: the rising one,
* OUTP for INP > INN); at the end of the evaluation the mover sits within 10 % of VDD of its far
* rail and the other within 10 % of its rest rail; Q/QB hold the right value over the whole next
* reset phase (10 %/90 %); both outputs are back within 5 % of VDD of their rest rail just before
* the next evaluation. A wrong decision has delay NaN.
* Results: row delay = max over every CM of CMS and both polarities (NaN if any decision is wrong;
*   cm= then names the first wrong CM); row fclk = @FCLK@ if every decision is correct, else NaN.
* Data: one line per decision "cm polarity delay_s correct good" (polarity 1: INP > INN).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vsupply=@VDD@ per={1/@FCLK@} tstart=2n hod={@VOD@/2}

* IDEAL SOURCES: bench only (supply, clock, inputs); the cell holds none.
Vsup vdd 0 dc {vsupply}
Vgnd vss 0 dc 0
* clock: first rising edge after a 2 ns reset; high (evaluation) for half a period at the 50 % level
Vck clk 0 pulse(0 {vsupply} {tstart} 50p 50p {per/2-50p} {per})
* inputs: a CM source and two series overdrive sources, INP = CM + d(t), INN = CM - d(t), with
* d = -hod, +hod, -hod in cycles 1, 2, 3 (50 ps steps in the middle of the reset phases)
Vcm cm 0 dc 1.65
Vodp inp cm pwl(0 {-hod} {tstart+0.75*per} {-hod} {tstart+0.75*per+50p} {hod}
+ {tstart+1.75*per} {hod} {tstart+1.75*per+50p} {-hod})
Vodn cm inn pwl(0 {-hod} {tstart+0.75*per} {-hod} {tstart+0.75*per+50p} {hod}
+ {tstart+1.75*per} {hod} {tstart+1.75*per+50p} {-hod})

X1 vdd vss clk inp inn outp outn q qb @CELL@

.control
* one thread per run: ngspice takes num_threads (default 2) when it sets up the first analysis
set num_threads=1
* only the pins the checks read are kept (the extracted netlist has many internal nodes)
save clk outp outn q qb
* the supply as vs, not vdd: after a tran, 'vdd' would name the node
let vs = @VDD@
let half = vs/2
let per = 1/@FCLK@
let tend = 2n + 3*per + 0.2n
let dlim = @DELAY_LIMIT@
* rest rail of the outputs: ST precharges them high and the mover falls; DT/DTC rest low and
* the mover rises. Told by the cell's name, not the topology column, which a planted fault renames.
strcmp isst "@CELL@" "comparator_st"
if $isst = 0
  let rest = vs
else
  let rest = 0
end
let far = vs - rest
set dmax = -1
set dcm = none
set nwrong = 0
set nchk = 0
set firstbad = none
foreach cm @CMS@
  alter vcm dc = $cm
  * 10 ps max step throughout: 5 ps moved the DTC's delays by < 0.01 %; 20 ps stopped with
  * "timestep too small" (ngspice 45) at a clock edge
  tran 10p $&tend 0 10p
  foreach k 2 3
    if $k = 2
      set pol = 1
    else
      set pol = -1
    end
    meas tran tck when v(clk)=$&half rise=$k
    let tfe = tck + per/2
    let tnx = tck + per
    let tpre = tck - 0.1n
    let teo = tfe - 0.5n
    let tq1 = tfe + 0.5n
    let tq2 = tnx - 0.2n
    let tpost = tnx - 0.1n
    * each output's first 50 % crossing inside the evaluation window, if it has one
    meas tran phi max v(outp) from=$&tck to=$&tfe
    meas tran plo min v(outp) from=$&tck to=$&tfe
    meas tran nhi max v(outn) from=$&tck to=$&tfe
    meas tran nlo min v(outn) from=$&tck to=$&tfe
    * tp/tn: crossing times after the clock edge, -1 for none (kept relative to the edge: a shell
    * variable holds about five digits); first: 1 OUTP crossed first, 2 OUTN, 0 neither
    set tp = -1
    set tn = -1
    if phi > half & plo < half
      meas tran tcp when v(outp)=$&half cross=1 td=$&tck
      let dcp = tcp - tck
      set tp = "$&dcp"
    end
    if nhi > half & nlo < half
      meas tran tcn when v(outn)=$&half cross=1 td=$&tck
      let dcn = tcn - tck
      set tn = "$&dcn"
    end
    set first = 0
    if $tp > 0
      set first = 1
      set tfirst = "$tp"
    end
    if $tn > 0
      if $first = 0
        set first = 2
        set tfirst = "$tn"
      else
        if $tn < $tp
          set first = 2
          set tfirst = "$tn"
        end
      end
    end
    * the output that should move (1 OUTP, 2 OUTN): INP > INN drives OUTP up (DT/DTC) or
    * OUTN down (ST)
    if $isst = 0
      if $pol = 1
        set mover = 2
      else
        set mover = 1
      end
    else
      if $pol = 1
        set mover = 1
      else
        set mover = 2
      end
    end
    if $mover = 1
      let vmov = v(outp)
      let vstay = v(outn)
    else
      let vmov = v(outn)
      let vstay = v(outp)
    end
    if $pol = 1
      let vqh = v(q)
      let vql = v(qb)
    else
      let vqh = v(qb)
      let vql = v(q)
    end
    meas tran ppre find v(outp) at=$&tpre
    meas tran npre find v(outn) at=$&tpre
    meas tran mend find vmov at=$&teo
    meas tran send find vstay at=$&teo
    meas tran qhmin min vqh from=$&tq1 to=$&tq2
    meas tran qlmax max vql from=$&tq1 to=$&tq2
    meas tran ppost find v(outp) at=$&tpost
    meas tran npost find v(outn) at=$&tpost
    * every check may only clear ok; the reasons go to the log
    set ok = 1
    set why = ";"
    if abs(ppre - rest) > 0.05*vs | abs(npre - rest) > 0.05*vs
      set ok = 0
      set why = "$why not_at_rest_before"
    end
    if $first <> $mover
      set ok = 0
      set why = "$why first=$first"
    end
    if abs(mend - far) > 0.1*vs | abs(send - rest) > 0.1*vs
      set ok = 0
      set why = "$why not_at_rails"
    end
    if qhmin < 0.9*vs | qlmax > 0.1*vs
      set ok = 0
      set why = "$why latch"
    end
    if abs(ppost - rest) > 0.05*vs | abs(npost - rest) > 0.05*vs
      set ok = 0
      set why = "$why no_reset"
    end
    let nc = $nchk + 1
    set nchk = "$&nc"
    if $ok = 1
      let d = $tfirst
      set dly = "$tfirst"
      set good = 1
      if d > dlim
        set good = 0
      end
      if $dly > $dmax
        set dmax = $dly
        set dcm = $cm
      end
    else
      set dly = NaN
      set good = 0
      if $nwrong = 0
        set firstbad = $cm
      end
      let nw = $nwrong + 1
      set nwrong = "$&nw"
    end
    * NaN written out literally: a variable set to it reads back as "nan"
    if $ok = 1
      echo "$cm $pol $dly 1 $good" >> @DATA@
    else
      echo "$cm $pol NaN 0 0" >> @DATA@
    end
    echo "point cm=$cm pol=$pol t_outp=$tp t_outn=$tn first=$first mover=$mover delay=$dly ok=$ok good=$good$why"
  end
  destroy all
end
if $nwrong = 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ delay $dmax cm=$dcm dvin=@VOD@ method=deck" >> @OUT@
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ fclk @FCLK@ checked=$nchk dvin=@VOD@ method=deck" >> @OUT@
else
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ delay NaN cm=$firstbad dvin=@VOD@ method=deck" >> @OUT@
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ fclk NaN checked=$nchk dvin=@VOD@ method=deck" >> @OUT@
end
.endc
.end
