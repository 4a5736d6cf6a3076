* tb_offset_mc: input offset of @CELL@ (@TOPO@) by mismatch Monte Carlo, section @SECTION@, @TEMP@ C.
* Rendered by scripts/run_bench.sh; bench keys: SEED0 (first seed), NRUNS (number of runs).
*   scripts/run_bench.sh offset_mc comparator_dt tt_mm 27 SEED0=1 NRUNS=40
*
* Method. Run k = SEED0 .. SEED0+NRUNS-1: `setseed k`, `mc_source` (new per-instance Vth draws of the
* kit's mismatch section), then a bisection on the DC differential input vd = v(INP)-v(INN) at the
* mid common mode (CM_LOW+CM_HIGH)/2. Each step is one short clocked transient started from the
* operating point with CLK low (the cell fully reset), one rising edge at TD, the evaluation half
* period 1/(2 FCLK), the falling edge; the decision is read on Q (the cell's own latched output,
* Q = 1 <=> the cell decided INP > INN) 1.5 ns after the falling edge. The offset is the vd at which
* the decision flips (Q = 1 for vd above it), so a cell that needs INP above INN has offset > 0.
* NSTEP = 10 halvings of the search interval [-VR, +VR] (VR = 30 mV) leave an interval of
* 2 VR / 2^10 = 59 uV whose centre is reported (error <= 29 uV). If the result lands within one
* final interval of either end, the search is repeated over a doubled range (up to 120 mV).
* A Q that is still between VDD/4 and 3 VDD/4 at the read time means the cell has not resolved in
* the half period: vd is then within far less than one interval of the trip point (metastable; seen
* on the mismatch-free ST and DT at vd = 0 exactly), and that vd is taken as the offset. A run whose
* offset lies beyond 120 mV is NaN. A failed transient leaves an error in the log (runner fails).
* Why bisection and not a ramp: the simulated cell is noise-free and every step starts from a fully
* reset operating point, so each step is an independent, hysteresis-free decision; bisection reaches
* 59 uV in 10 decisions, while a ramp read cycle by cycle would need ~1000 cycles for the same
* resolution and would carry the previous decision's memory into the next one.
*
* Results (@OUT@): `@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset <sample sigma, V> mean=<V> n=<runs>
*   seeds=<first>-<last>` written once at the end; data (@DATA@): `seed offset_V` per run.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@
* Accuracy: at the default reltol=1e-3 the found offset moved by up to 1.5 mV with the max step
* (10p vs 50p, DT); at reltol=1e-5 it agrees within one final interval (59 uV) with reltol=1e-6 and
* with 2 ps steps, whatever the max step, so the step is left free (1 ns cap) and reltol sets accuracy.
.option method=gear reltol=1e-5 noinit

* ---- bench-only ideal sources (never inside a cell): supply, clock, DC inputs ----
.param vdd=@VDD@ fclk=@FCLK@ tper={1/fclk} td=2n tr=100p
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {td} {tr} {tr} {tper/2-tr} {tper})
VINP inp 0 DC 1.65
VINN inn 0 DC 1.65
X1 vdd vss clk inp inn outp outn q qb @CELL@
* the output load of the cell's own output stage is its SR latch; no extra load
.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
set noaskquit
let vdd   = @VDD@
let cm    = (@CM_LOW@ + @CM_HIGH@) / 2
let tper  = 1 / @FCLK@
let tstop = 2e-9 + tper/2 + 1.5e-9
let tmax  = 1e-9
let seed0 = @SEED0@
let nruns = @NRUNS@
let nstep = 10
let vr0   = 30e-3
let offs  = vector(nruns)
let nbad  = 0
let k = 0
echo "# @TOPO@ @CORNER@ @TEMP@ offset by MC bisection, CM $&cm V; columns: seed offset_V" > @DATA@
while k < nruns
  let seed = seed0 + k
  setseed $&seed
  mc_source
  let vr = vr0
  let redo = 1
  let bad = 0
  while redo > 0
    let lo = -vr
    let hi = vr
    let i = 0
    while i < nstep
      let vd = (lo + hi) / 2
      let vp = cm + vd/2
      let vn = cm - vd/2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 20p $&tstop 0 $&tmax
      meas tran qv find v(q) at=$&tstop
      set qs = "$&qv"
      destroy all
      setplot const
      if abs($qs - vdd/2) < vdd/4
        let lo = vd
        let hi = vd
        let i = nstep
      else
        if $qs > vdd/2
          let hi = vd
        else
          let lo = vd
        end
        let i = i + 1
      end
    end
    let off = (lo + hi) / 2
    let lsb = 2 * vr / 2^nstep
    let redo = 0
    if abs(off) > vr - lsb
      if vr < 100e-3
        let vr = 2 * vr
        let redo = 1
      else
        let bad = 1
      end
    end
  end
  if bad > 0
    let nbad = nbad + 1
    echo "$&seed NaN" >> @DATA@
    echo "MCRUN seed=$&seed offset=NaN"
  else
    let offs[k] = off
    echo "$&seed $&off" >> @DATA@
    echo "MCRUN seed=$&seed offset=$&off"
  end
  let k = k + 1
end
let seedl = seed0 + nruns - 1
set dash = "-"
if nbad > 0
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset NaN mean=NaN n=$&nruns seeds=$&seed0$dash$&seedl" > @OUT@
else
  let mu = mean(offs)
  let sg = sqrt(mean((offs - mu)^2) * nruns / (nruns - 1))
  echo "@TOPO@ @CORNER@ @TEMP@ @SOURCE@ offset $&sg mean=$&mu n=$&nruns seeds=$&seed0$dash$&seedl" > @OUT@
end
.endc
.end
