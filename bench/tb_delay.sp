* tb_delay: decision delay of @CELL@ (@TOPO@) against input overdrive, @CORNER@ @TEMP@ C.
* Rendered and run by scripts/run_bench.sh (docs/bench-conventions.md); own key:
*   SHORT=1: only 1 mV, both polarities, at the three CMs (CI); SHORT=0: the full sweep.
* Delay = CLK pin 50 % rising edge -> the FIRST of OUTP/OUTN to cross VDD/2:
*   ST: outputs rest high, the falling one (OUTN when INP > INN);
*   DT/DTC: outputs rest low, the rising one (OUTP when INP > INN).
* Each point is one transient: cycle 1 decides the opposite polarity (start-up; it also leaves
* the latch and Q in the other state), cycle 2 is measured.
* A decision is correct when, in cycle 2: the right output crosses VDD/2 and the other has not
* crossed it before; at the end of the evaluation phase the outputs sit at the rails (10 %/90 %);
* Q/QB hold the right value 4 ns into the next reset phase (the outputs have reset by then; the
* run stops there to save time, full reset before the next evaluation is checked by tb_energy).
* A wrong decision gives delay NaN.
* Outputs carry no extra load: only the cell's own output inverters and SR latch.
* Results: row delay = worst (max) delay at 1 mV over both polarities and the three CMs
*   (NaN if any 1 mV decision was wrong; the keys then name the first wrong point).
* Data: one line per point "cm dvin polarity delay_s correct" (polarity 1: INP > INN, -1: INP < INN).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ tclk={1/@FCLK@} tdel=1n

* IDEAL SOURCES: bench only (supply, clock, inputs); the cell holds none.
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock @FCLK@ Hz, 50 % duty at the 50 % level, 50 ps edges; high = evaluation
Vclk clk 0 pulse(0 {vdd} {tdel} 50p 50p {tclk/2-50p} {tclk})
* inputs: INP/INN = CM +/- gain*sw; sw steps -1 -> +1 in the middle of cycle 1's reset phase.
* The control loop sets the CM (Vcm dc) and gain = polarity*overdrive/2 with alter.
Vcm cm 0 1.65
Vsw sw 0 pulse(-1 1 {tdel+0.75*tclk} 50p 50p 1 2)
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
let tstop = 1n + 1.5*tclk + 4.5n
* ST outputs rest high and the winner falls; DT/DTC rest low and the winner rises
strcmp notst "@TOPO@" "ST"
if @SHORT@ = 1
  set dvs = ( @VOD@ )
else
  set dvs = ( @VOD@ 2m 5m 10m 20m 50m 100m )
end
let cmmid = (@CM_LOW@ + @CM_HIGH@)/2
set cmmid = "$&cmmid"
* worst 1 mV point (delay, CM, polarity); nbad = number of wrong 1 mV decisions
set worst = -1
set wcm = none
set wpol = none
set nbad = 0
* per-CM worst 1 mV delay (NaN: a wrong decision there), keys d_low / d_mid / d_high of the results
* line: a planted fault is judged at a CM where the sound cell meets the row (scripts/sim_faults.sh)
set dlo = NaN
set dmid = NaN
set dhi = NaN
foreach cm @CM_LOW@ $cmmid @CM_HIGH@
  alter vcm dc = $cm
  set cw = 0
  set cbad = 0
  foreach dv $dvs
    foreach pol 1 -1
      let g = $pol*$dv/2
      let gn = -g
      alter @einp[gain] = $&g
      alter @einn[gain] = $&gn
      * 15 ps max step: delays within 1 ps of a 5 ps max step, 2.5x faster
      * (25 ps was 6 ps off; 20 ps hit ngspice 45 "timestep too small" at a breakpoint)
      tran 5p $&tstop 0 15p
      meas tran tc2 when v(clk)=$&vh rise=2
      * win/lose: the output that should move / stay, seen as a signal that falls when it moves
      * (DT/DTC mirrored about VDD); qhi/qlo: the latch output that should be high / low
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
      let tev = tc2 + tclk/2 - 1n
      let tq = tc2 + tclk/2 + 4n
      meas tran wend find win at=$&tev
      meas tran lend find lose at=$&tev
      meas tran qh find qhi at=$&tq
      meas tran ql find qlo at=$&tq
      * a winner that ends low has crossed VDD/2 (no failing meas): did the loser cross first?
      let lmin = 0
      if wend < 0.1*vsup
        meas tran tx when win=$&vh fall=1 td=$&tc2
        meas tran lmin min lose from=$&tc2 to=$&tx
      end
      if wend < 0.1*vsup & lend > 0.9*vsup & lmin > vh & qh > 0.9*vsup & ql < 0.1*vsup
        let d = tx - tc2
        echo "$cm $dv $pol $&d 1" >> @DATA@
        if $dv = @VOD@
          if $&d > $cw
            set cw = "$&d"
          end
        end
        if $dv = @VOD@ & $nbad = 0
          if $&d > $worst
            set worst = "$&d"
            set wcm = $cm
            set wpol = $pol
          end
        end
      else
        echo "$cm $dv $pol NaN 0" >> @DATA@
        if $dv = @VOD@
          set cbad = 1
          if $nbad = 0
            set wcm = $cm
            set wpol = $pol
          end
          let nb = $nbad + 1
          set nbad = "$&nb"
        end
      end
      destroy all
    end
  end
  if $cbad = 1
    set cw = NaN
  end
  if $cm = @CM_LOW@
    set dlo = "$cw"
  end
  if $cm = $cmmid
    set dmid = "$cw"
  end
  if $cm = @CM_HIGH@
    set dhi = "$cw"
  end
end
set dkeys = "d_low=$dlo d_mid=$dmid d_high=$dhi"
if $nbad = 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ delay $worst cm=$wcm pol=$wpol dvin=@VOD@ $dkeys" >> @OUT@
else
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ delay NaN cm=$wcm pol=$wpol dvin=@VOD@ wrong=$nbad $dkeys" >> @OUT@
end
.endc
.end
