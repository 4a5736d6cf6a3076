* tb_second_offset: input offset of @CELL@ (@TOPO@) by mismatch Monte Carlo, second measurement,
* section @SECTION@, @TEMP@ C. Rendered and run by scripts/run_bench.sh (docs/bench-conventions.md);
* own key: SEEDS = the seeds to measure, space separated, given as one argument:
*   scripts/run_bench.sh second_offset comparator_dt tt_mm 27 "SEEDS=1 2 3 4 5 6 7 8"
*
* What it measures: the offset row of the specification table (input offset sigma by mismatch MC,
* CM mid-range (cm_low + cm_high)/2), seed by seed, on the same mismatch draws as the offset bench:
* `setseed k` then `mc_source` on the same cell instance and kit section draws the same per-instance
* values (checked: the trip points agree seed by seed). Sign as in the offset bench: offset > 0
* when the cell needs INP above INN to decide INP > INN.
*
* How it differs from the offset bench (which bisects on Q read after the falling edge):
* - Read: the cell's own outputs during evaluation, d(t) = v(OUTP) - v(OUTN) (INP > INN gives OUTP
*   high, Q = 1). Final decision f = sign of d at the end of the evaluation half period. Race: the
*   sign r of d when |d| first reaches V1, and the time t2 when |d| first reaches V2.
* - Search, phase 1 (race secant): near the trip point the latch grows vd - trip as exp(t/tau),
*   so |vd - trip| ~ exp(-t2/tau) and u = r exp(-t2/tau) is close to linear in vd (tau from the
*   same waveform, (t2 - t1)/ln 2). Start at vd = 0, second point H toward the side the race
*   points to, then the zero of u through the last two points, until a step is below TOL1 or N1
*   transients. ST and DT: this alone lands within ~20 uV of the trip point.
* - Phase 2 (bracket of the final decision): the DTC's outputs can decide one way and then reverse
*   (its output latch can resolve before the first stage has; measured: a full-swing wrong
*   excursion for vd up to ~0.1 mV (schematic) and ~0.6 mV (C-extracted layout) beyond the trip
*   point on one side), so the race's zero is not the decision's. Every transient's final decision
*   narrows a bracket [lo, hi]; the next point closes it at the race's estimate +- DEL, else widens
*   from the known end by doubling steps from S0, else halves it; stops when hi - lo <= 2 DEL.
* - Trip point: the race's estimate if the final decisions bracket it, else the bracket's middle;
*   either way inside the final bracket, hi - lo <= 2 DEL = 60 uV.
* About 4.5 transients per seed for ST and DT, 7 to 9 for the DTC (bisection-like near its reversal).
* A seed fails (NaN, and the sigma is NaN) when the final decisions are not monotonic in vd, when
* the bracket is not closed within NMAX transients, or when the trip point lies beyond VR.
* Each transient starts from the operating point with CLK low (cell fully reset), one rising edge
* at 2 ns and the whole evaluation half period 1/(2 FCLK); the decision is complete by then.
*
* Results (@OUT@): `@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset <sample sigma of the trip points, V>
*   mean=<V> n=<seeds> seeds=<k1,k2,...> method=second`; data (@DATA@), one line per seed:
*   `seed trip_V ntran lo_V hi_V race_trip_V nrev` (lo/hi: the final bracket; race_trip: phase 1's
*   estimate; nrev: transients whose race and final decision differ).
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
* Accuracy: gear, reltol=1e-5, step free below 1 ns; reltol=1e-6 moved the trip points by <= 5 uV
* (DTC, C-extracted netlist, tt_mm 27 C, seeds 1-4), far inside the bracket.
.option method=gear reltol=1e-5 noinit

* IDEAL SOURCES: bench only (supply, clock, DC inputs); the cell holds none.
* Clock @FCLK@ Hz, 50 % duty, 100 ps edges, first rising edge at 2 ns; high = evaluation.
.param vdd=@VDD@ tper={1/@FCLK@} tclk=2n tedge=100p
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {tper/2-tedge} {tper})
* inputs: INP = CM + vd/2, INN = CM - vd/2; the halves are set by alter on their own sources, so
* the printed value carries vd to 6 digits (CM + vd/2 printed to 6 digits would round vd to 10 uV)
VCM cm 0 DC {(@CM_LOW@ + @CM_HIGH@) / 2}
VDP inp cm DC 0
VDN inn cm DC 0
* outputs carry no extra load: the cell's own output stage and SR latch
X1 vdd vss clk inp inn outp outn q qb @CELL@
* the output SR latch holds its state through the reset phase, so the operating point with CLK low
* has three solutions for Q/QB: both rail states and the latch's balanced point (Q near VDD/2,
* which ngspice's operating point lands on for some inputs); from the balanced point the latch
* resolves during evaluation and kicks OUTP/OUTN (measured: DTC C-extracted, tt_mm 27 C, seed 4:
* 0.09 mV below the trip point decided INP > INN; DT at 85 C: trip points moved by up to 0.29 mV).
* Q/QB start from a rail state (the operating point holds them there, the transient releases them);
* the other rail state moved the trip points by <= 13 uV (DTC C-extracted, seeds 1-8).
.ic v(q)=0 v(qb)=@VDD@
.control
* one thread per run (ngspice takes num_threads when it sets up the first analysis)
set num_threads=1
set noaskquit
let cmv   = (@CM_LOW@ + @CM_HIGH@) / 2
let tclk  = 2e-9
let tend  = tclk + 1 / (2 * @FCLK@)
let tmax  = 1e-9
* race levels |d| = V1, V2 = 2 V1: inside the exponential part of the regeneration (DT: d grows
* x2.07 per 50 ps from a few mV to about 0.4 V)
let v1    = 0.1
let v2    = 0.2
* H: second point's distance; TOL1: the race secant's last step; N1: its transients at most;
* DEL: the final bracket's half width; S0: first widening step; NMAX: transients per seed at most;
* VR: largest trip point accepted
let h     = 3e-3
let tol1  = 20e-6
let n1    = 4
let del   = 30e-6
let s0    = 120e-6
let nmax  = 20
let vr    = 120e-3
let ns = 0
foreach s @SEEDS@
  let ns = ns + 1
end
let trips = vector(ns)
let nbad  = 0
let ntot  = 0
let k     = 0
set comma = ","
set sl = ""
echo "# @TOPO@ @CORNER@ @TEMP@ offset, race secant + bracket of the final OUTP/OUTN decision, CM $&cmv V; columns: seed trip_V ntran lo_V hi_V race_trip_V nrev" > @DATA@
foreach s @SEEDS@
  if k = 0
    set sl = "$s"
  else
    set sl = "$sl$comma$s"
  end
  setseed $s
  mc_source
  setplot const
* race pair: a = older, b = newer transient (vd, race side, race time at V2, growth time constant)
  let va = 0
  let vb = 0
  let ra = 0
  let rb = 0
  let ta = 0
  let tb = 0
  let taua = 0
  let taub = 0
* final bracket: lo = highest vd decided INP < INN, hi = lowest vd decided INP > INN
  let lo = 0
  let hi = 0
  let haslo = 0
  let hashi = 0
  let est = 0
  let race = 0
  let cp = 0
  let cm = 0
  let sw = s0
  let vnext = 0
  let nt = 0
  let nrev = 0
  let phase = 1
  let done = 0
  let bad = 0
  while done = 0
    let vdh = vnext / 2
    let vdl = -vnext / 2
    alter vdp dc = $&vdh
    alter vdn dc = $&vdl
    tran 20p $&tend 0 $&tmax
    let dd = v(outp) - v(outn)
    let ad = abs(dd)
    let dend = dd[length(dd) - 1]
    set dends = "$&dend"
    set r1s = 0
    set t1s = 0
    set t2s = 0
    if abs(dend) >= 2 * v2
* the race: the first time |d| reaches V1 (d is ~0 in reset, so that is in evaluation), the sign
* of d then, and the first time |d| reaches V2
      meas tran r1 find dd when ad=$&v1 cross=1
      meas tran t1 when ad=$&v1 cross=1
      meas tran t2 when ad=$&v2 cross=1
      set r1s = "$&r1"
      set t1s = "$&t1"
      set t2s = "$&t2"
    end
    destroy all
    setplot const
    let x = vnext
    let dnw = $dends
    let r1 = $r1s
    let nt = nt + 1
    if abs(dnw) < 2 * v2
* not resolved at the end of the half period: x is the trip point to far below any step
      let done = 1
      let est = x
      let race = x
      let lo = x
      let hi = x
    else
* f: the final decision, read at the end of evaluation; r: the race's side
      let f = (dnw gt 0) - (dnw lt 0)
      let r = (r1 gt 0) - (r1 lt 0)
      if r <> f
        let nrev = nrev + 1
      end
* the final decisions must be monotonic in vd
      if f > 0
        if haslo > 0
          if x <= lo
            let bad = 1
          end
        end
        if hashi = 0
          let hi = x + 1
        end
        if x < hi
          let hi = x
        end
        let hashi = 1
      else
        if hashi > 0
          if x >= hi
            let bad = 1
          end
        end
        if haslo = 0
          let lo = x - 1
        end
        if x > lo
          let lo = x
        end
        let haslo = 1
      end
      let va = vb
      let ra = rb
      let ta = tb
      let taua = taub
      let vb = x
      let rb = r
      let tb = $t2s
      let taub = ($t2s - $t1s) / ln(2)
      echo "RACE seed=$s n=$&nt vd=$&x race=$&r final=$&f t2=$&tb tau=$&taub"
      if phase = 1
        if nt = 1
* second point: H toward the side the race points to (d > 0: trip point below)
          let vnext = x - h * r
        else
* |vd - trip| ~ exp(-t2/tau) near the trip point: u = race side * exp(-(t2 - t2b)/tau) is linear
* in vd; its zero through the pair is the race's trip point
          let tau = (taua + taub) / 2
          let ua = ra * exp(-(ta - tb) / tau)
          let ub = rb
          let est = vb
          if ua <> ub
            let est = vb - ub * (vb - va) / (ub - ua)
          end
          if abs(est - vb) > 4 * h
            let est = vb + 4 * h * ((est gt vb) - (est lt vb))
          end
          let race = est
          let vnext = est
          if abs(est - vb) < tol1
            let phase = 2
          end
          if nt >= n1
            let phase = 2
          end
        end
      end
      if phase = 2
        let both = haslo * hashi
        let w = 2 * del + 1
        if both > 0
          let w = hi - lo
        end
        if w <= 2 * del
          let done = 1
        else
* is the race's estimate inside the final bracket (an unknown end is open)?
          let inside = 1
          let dlo = 1
          let dhi = 1
          if haslo > 0
            let dlo = est - lo
            if est <= lo
              let inside = 0
            end
          end
          if hashi > 0
            let dhi = hi - est
            if est >= hi
              let inside = 0
            end
          end
          let pick = 0
          if inside > 0
* close the bracket at est +- DEL, first on the side away from the nearer known end
            if dlo <= dhi
              if cp = 0
                let vnext = est + del
                let cp = 1
                let pick = 1
              end
            end
            if pick = 0
              if cm = 0
                let vnext = est - del
                let cm = 1
                let pick = 1
              end
            end
            if pick = 0
              if cp = 0
                let vnext = est + del
                let cp = 1
                let pick = 1
              end
            end
          end
          if pick = 0
* widen from the known end toward the trip point (doubling steps), or halve the bracket
            if haslo = 0
              let vnext = hi - sw
              let sw = 2 * sw
            else
              if hashi = 0
                let vnext = lo + sw
                let sw = 2 * sw
              else
                let vnext = (lo + hi) / 2
                if sw < w / 2
                  if est >= hi
                    let vnext = hi - sw
                    let sw = 2 * sw
                  end
                  if est <= lo
                    let vnext = lo + sw
                    let sw = 2 * sw
                  end
                end
              end
            end
          end
        end
      end
      if abs(vnext) > vr
        let bad = 1
      end
      if nt >= nmax
        if done = 0
          let bad = 1
        end
      end
      if bad > 0
        let done = 1
      end
    end
  end
  let ntot = ntot + nt
* the trip point: the race's estimate when the final decisions bracket it, else the bracket's middle
  let trip = (lo + hi) / 2
  if est >= lo
    if est <= hi
      let trip = est
    end
  end
  if bad > 0
    let nbad = nbad + 1
    echo "$s NaN $&nt $&lo $&hi $&race $&nrev" >> @DATA@
    echo "MCRUN2 seed=$s offset=NaN ntran=$&nt"
  else
    let trips[k] = trip
    echo "$s $&trip $&nt $&lo $&hi $&race $&nrev" >> @DATA@
    echo "MCRUN2 seed=$s offset=$&trip ntran=$&nt lo=$&lo hi=$&hi race=$&race nrev=$&nrev"
  end
  let k = k + 1
end
echo "MCRUN2 transients=$&ntot"
if nbad > 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset NaN mean=NaN n=$&ns seeds=$sl method=second" > @OUT@
else
  let mu = mean(trips)
  let sg = sqrt(mean((trips - mu)^2) * ns / (ns - 1))
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset $&sg mean=$&mu n=$&ns seeds=$sl method=second" > @OUT@
end
.endc
.end
