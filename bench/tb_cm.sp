* tb_cm: input common-mode range of @CELL@ (@TOPO@), @CORNER@ @TEMP@ C.
* Rendered and run by scripts/run_bench.sh (docs/bench-conventions.md); own keys:
*   DELAY_LIMIT: the delay row's limit in s (read from the table by the caller, see the report);
*   SHORT=1 (CI): mid, the grid CMs within 0.2 V of @CM_HIGH@, and below mid every grid CM down
*   to the first bad one (at most 0.2 V under @CM_LOW@): the low end is found wherever it lies;
*   SHORT=0: the full grid (below mid it also stops at the first bad CM: the CMs under it cannot
*   change cm_low).
* Grid: 0.6 V to 2.8 V in 0.1 V steps (this bench's sweep span), plus mid = (cm_low+cm_high)/2
* of the table; 1 mV overdrive, both polarities at each CM.
* Stimulus, delay and correctness as tb_delay: cycle 1 decides the opposite polarity, cycle 2 is
* measured; delay = CLK 50 % rising -> first output crossing VDD/2 (ST: the falling one,
* DT/DTC: the rising one); correct = right output first, outputs at the rails at the end of the
* evaluation, Q/QB right 4 ns into the next reset phase. No extra output load.
* A CM is good when both decisions are correct and both delays <= DELAY_LIMIT.
* Results: cm_low  = lowest CM from which every grid CM up to mid is good;
*          cm_high = highest CM from which every grid CM down to mid is good;
*          NaN (both) if mid is not good. With SHORT=1 the CMs between the high window and mid
*          are not simulated and are taken as good (key short=1 says so); below mid nothing is
*          taken as good, and a low end under @CM_LOW@ - 0.2 V reads as that bound.
* Data: one line per point "cm polarity delay_s correct" (polarity 1: INP > INN), CMs descending.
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
* The control loop sets the CM (Vcm dc) and gain = polarity*overdrive/2 (the delay row's, @VOD@ V) with alter.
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
let dlim = @DELAY_LIMIT@
* ST outputs rest high and the winner falls; DT/DTC rest low and the winner rises
strcmp notst "@TOPO@" "ST"
let cmmid = (@CM_LOW@ + @CM_HIGH@)/2
* the CM list, descending, with mid in its place (SHORT=1: the high window, mid, the low walk)
set cms = ( )
set midin = 0
foreach g 2.8 2.7 2.6 2.5 2.4 2.3 2.2 2.1 2.0 1.9 1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6
  if $g < $&cmmid & $midin = 0
    set cms = ( $cms $&cmmid )
    set midin = 1
  end
  if @SHORT@ = 0 | ($g > @CM_LOW@ - 0.2001 & $g < $&cmmid) | abs($g - @CM_HIGH@) < 0.2001
    set cms = ( $cms $g )
  end
end
* One descending walk. Above mid: hi = the highest CM with no bad CM between it and mid
* (0 = none; reset by every bad CM). Below mid: lo follows the good CMs until the first bad one.
set hi = 0
set lo = 0
set midok = 0
set below = 0
foreach cm $cms
  * below mid, past the first bad CM: cm_low is decided, nothing left to simulate
  if $below = 1
    break
  end
  alter vcm dc = $cm
  set good = 1
  foreach pol 1 -1
    let g = $pol*@VOD@/2
    let gn = -g
    alter @einp[gain] = $&g
    alter @einn[gain] = $&gn
    * 15 ps max step: see tb_delay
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
    let lmin = 0
    if wend < 0.1*vsup
      meas tran tx when win=$&vh fall=1 td=$&tc2
      meas tran lmin min lose from=$&tc2 to=$&tx
    end
    if wend < 0.1*vsup & lend > 0.9*vsup & lmin > vh & qh > 0.9*vsup & ql < 0.1*vsup
      let d = tx - tc2
      echo "$cm $pol $&d 1" >> @DATA@
      if d > dlim
        set good = 0
      end
    else
      echo "$cm $pol NaN 0" >> @DATA@
      set good = 0
    end
    destroy all
  end
  if $cm > $&cmmid
    if $good = 0
      set hi = 0
    else
      if $hi = 0
        set hi = $cm
      end
    end
  end
  if $cm = $&cmmid
    set midok = $good
    if $hi = 0
      set hi = $cm
    end
    set lo = $cm
  end
  if $cm < $&cmmid & $below = 0
    if $good = 1
      set lo = $cm
    else
      set below = 1
    end
  end
end
* SHORT=1: a high walk that ends on mid found no CM of its window good: the limit lies somewhere
* in the unsimulated gap and is not known (NaN, key window_failed=1). The low walk skips nothing.
set keys = "dvin=@VOD@ delay_limit=@DELAY_LIMIT@ short=@SHORT@"
if $midok = 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ cm_low NaN mid_failed=$&cmmid $keys" >> @OUT@
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ cm_high NaN mid_failed=$&cmmid $keys" >> @OUT@
else
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ cm_low $lo $keys" >> @OUT@
  if @SHORT@ = 1 & $hi = $&cmmid
    echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ cm_high NaN window_failed=1 $keys" >> @OUT@
  else
    echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ cm_high $hi $keys" >> @OUT@
  end
end
.endc
.end
