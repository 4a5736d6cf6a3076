* tb_noise: input-referred noise of one comparator cell by error probability against input.
* Rendered and run by scripts/run_bench.sh (docs/bench-conventions.md); method in docs/noise-bench.md.
*   scripts/run_bench.sh noise CELL CORNER TEMP SHORT=0|1
* SHORT=1 (CI): mid common mode VDD/2 only. SHORT=0: VDD/2, CM_LOW and CM_HIGH.
* NDEC decisions a point (scripts/sim_point.sh: 200; the fit's standard error is then about 4 % of
* the sigma, where 40 gave 9 %, too coarse to judge a cell within 10 % of the limit;
* docs/noise-bench.md, precision).
*
* Statement of work: "Noise is modelled by trnoise sources sized from .noise on a static, unclocked
* bias point, and that sizing is checked against .noise" and "noise by error probability against input".
*
* Every transient is clocked at FCLK and runs two clock periods: a PREVIOUS decision at the first
* rising edge (input +-10 mV on Vseq, noiseless), the reset half-period 1/(2 FCLK), then the
* MEASURED decision at the second edge (50.21 ns at 20 MHz), Q read 4.8 ns after that edge
* (the SR latch's Q = 1 means INP > INN). Starting the measured decision from a DC reset state
* instead is wrong for these cells: after a real decision and 25 ns of reset the DTC's pair drains
* sit 0.33 V lower than at DC, and the integration window is 4-9 % shorter.
*
* Per common mode the control block does, in this order:
*  1. T_INT, the integration window (noiseless, previous decision a 1, input 0): from the internal
*     clock x1.clki crossing VDD/2 (the tail switches on) to the latch outputs' common mode having
*     moved VDD/10 from its reset level (ST: OUTP/OUTN fall from VDD; DT/DTC: they rise from 0),
*     i.e. until the latch takes over and the input no longer matters. The noise that decides is
*     the input noise integrated over T_INT: a window of noise bandwidth F_HI = 1/(2 T_INT).
*  2. .noise on a static, unclocked bias point. A clocked comparator has none in evaluation:
*     its DC solution with CLK high is the end of evaluation (DT: the first-stage nodes discharge to
*     0 V and the input pair carries no current; ST/DTC: a balanced latch with the pair in triode),
*     not the point where the input is sampled. The bias point used is the START of evaluation,
*     frozen: CLK held at VDD (tail on), INP = INN = CM, and the nodes the input pair drives held at
*     their precharge level VDD by bench-only DC holds (ST: x1.xn/x1.xp, DT/DTC: x1.fn/x1.fp) made of
*     1 kH in series with 1 mohm (noiseless): a short at DC, open (> 6 Gohm) above 1 MHz, so the
*     small-signal circuit is the one that integrates. A hold on a node a cell does not have only
*     makes a dangling bench node (no current, no AC signal). Output v(o) = v(x1.xn,x1.xp) +
*     v(x1.fn,x1.fp); input Vd (differential, AC 1): inoise_spectrum = differential input-referred
*     noise of all devices (pair thermal + flicker, loads, cascodes). The pair's current is the
*     largest it carries in the evaluation (it falls as its drains discharge): the quietest point.
*     S_EQ = mean of the input PSD over FCLK..F_HI (flicker included in that band; noise slower than
*     the clock is a drifting offset, not decision noise, and is left out);
*     SIGMA_NA = sqrt(S_EQ * (F_HI - FCLK)) = the .noise-derived rms (key sigma_noise_analysis).
*  3. Sizing: one differential noise source Vnz in series with the input, Gaussian samples of rms
*     NA every TS = 20 ps, white up to 1/(2 TS) = 25 GHz (5x F_HI): one-sided PSD 2 NA^2 TS, so
*     NA = sqrt(S_EQ / (2 TS)). TS must be well below T_INT (about 100 ps in these cells); the
*     sample-and-hold shape sinc^2(f TS) is 0.97 at 5 GHz. The source starts at TD = 50 ns, just
*     before the measured decision (before TD it holds one random value, a DC offset of the previous
*     decision, which +-10 mV overrides), so the breakpoints every TS fall in the measured
*     evaluation only; TD and TS are multiples of 20 ps and the clock edges odd multiples of 10 ps
*     (coinciding breakpoints stop ngspice with "timestep too small").
*     SOURCE: ngspice-45 TRNOISE draws from a Wallace pool seeded from the process id at start-up;
*     'setseed' does not reach it, so a TRNOISE run cannot repeat (measured: two runs, two results).
*     The bench uses TRRANDOM type 2 (Gaussian, held for TS), ngspice's other transient-noise source,
*     which 'setseed' does seed: the run repeats. Same sizing rule; see docs/noise-bench.md.
*  4. Check of the sizing (end of run, a separate bench-only circuit, circbyline): the source alone,
*     2 us: (a) its rms against NA; (b) its PSD through an RC low-pass (fc = 500 MHz): the output
*     variance of a held Gaussian sequence through RC is NA^2 (1 - (tau/TS)(1 - exp(-TS/tau))),
*     so the measured variance gives the source's PSD 2 NA^2 TS, compared with S_EQ (from .noise).
*     Keys check_rms_pct, check_psd_pct (deviation in %; statistical error about 1-2 %).
*  5. Offset and memory, noiseless, by bisection on the measured decision: TH0 its threshold after
*     a previous 0 (-10 mV), TH1 after a previous 1 (+10 mV), over -1..1 mV (SHORT: 8 steps, 8 uV;
*     full: 11 steps, 1 uV). MU0 = (TH0 + TH1)/2 the systematic offset; memory_v = (TH0 - TH1)/2:
*     > 0 the cell tends to repeat its last decision (hysteresis), < 0 to alternate.
*  6. Error probability: at VIN = MU0 + k SIGMA_NA, NDEC decisions each (full: k = -2..2 step 0.5;
*     SHORT: k = +-1, +-1.5, +-2, the points that carry 91 % of the nine points' information on sigma
*     in two thirds of the decisions: a probit point at k informs sigma in proportion to
*     phi(k)^2 k^2 / (Phi(k)(1-Phi(k))), zero at k = 0; docs/noise-bench.md, short form), noise
*     on, the previous decision alternating 1, 0, 1, ... (so memory_v widens the curve only to
*     sqrt(sigma^2 + memory_v^2) and does not bias mu). A decision with |Q - QB| < 0.8 VDD at the
*     read time is counted as read and reported (n_unresolved).
*     'setseed SEED' before each common mode's decisions: the run repeats.
*     ngspice transient analysis has no device noise: the devices are noiseless here and the noise
*     source is the only noise (its size comes from the devices' .noise in step 2).
*  7. Data (@DATA@): 'vin fraction_of_ones n cm' a point, '#!' lines with each CM's figures;
*     scripts/fit_cdf.tcl fits Phi((vin - mu)/sigma) per CM (maximum likelihood, probit) and writes
*     the row 'noise' = the largest fitted sigma over the common modes, with that CM's figures.
*
* Ideal elements below are bench-only (sources, the .noise holds, the E sources that split the
* differential input around CM, the check circuit's R and C); the cell holds none.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @SECTION@
.include @NETLIST@
.temp @TEMP@

* bench-only ideal supply and clock (edges at odd multiples of 10 ps: between the 20 ps noise samples;
* this needs 1/FCLK a multiple of 20 ps, as 50 ns is)
Vdd vdd 0 @VDD@
Vclk clk 0 PULSE(0 @VDD@ 210p 100p 100p {0.5/@FCLK@ - 100p} {1/@FCLK@})
* bench-only ideal input: INP/INN = CM +- (Vd + Vnz + Vseq)/2
Vcm cm 0 {@VDD@ / 2}
Vd d0 0 DC 0 AC 1
Vnz d1 d0 DC 0 TRRANDOM(2 20p 0 0 0)
* the previous decision's input (+-10 mV up to 25 ns, set per run by 'alter')
Vseq d d1 PWL(0 0 1 0)
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
X1 vdd 0 clk inp inn outp outn q qb @CELL@

* bench-only .noise holds (step 2); Rh set to 1e12 (open) outside the .noise step
Vh hold 0 @VDD@
Lh1 hold h1 1k
Lh2 hold h2 1k
Lh3 hold h3 1k
Lh4 hold h4 1k
Rh1 h1 x1.xn 1e12 noisy=0
Rh2 h2 x1.xp 1e12 noisy=0
Rh3 h3 x1.fn 1e12 noisy=0
Rh4 h4 x1.fp 1e12 noisy=0
* bench-only noiseless output of .noise: the held pair-drain difference of either cell type
Eo1 o1 0 x1.xn x1.xp 1
Eo2 o o1 x1.fn x1.fp 1
Ro o 0 1e9 noisy=0

.control
* one thread per run: ngspice takes num_threads (default 2; OMP_NUM_THREADS is ignored) when it sets up the first analysis
set num_threads=1
set noaskquit
let vdd = @VDD@
let fclk = @FCLK@
let short = @SHORT@
let ts = 20e-12
* the measured decision: second rising edge; Q read 4.8 ns after it (3.2 x the 1.5 ns delay
* limit: near zero input a decision takes longer than at 1 mV); noise from TD
let tread = 5.01e-9 + 1 / fclk
let td = 1 / fclk
let pw = 0.5 / fclk - 100e-12
let per = 1 / fclk
let cms = vector(3)
* the first (SHORT: the only) CM: NOISE_CM, VDD/2 unless the runner asks for another
let cms[0] = @NOISE_CM@
let cms[1] = @CM_LOW@
let cms[2] = @CM_HIGH@
if short > 0
  let ncm = 1
  let ndec = @NDEC@
  let nbis = 8
else
  let ncm = 3
  let ndec = @NDEC@
  let nbis = 11
end
if short > 0
  let ks = vector(6)
  let ks[0] = -2
  let ks[1] = -1.5
  let ks[2] = -1
  let ks[3] = 1
  let ks[4] = 1.5
  let ks[5] = 2
else
  let ks = vector(9)
  let ks = (ks - 4) / 2
end
* per-CM figures, kept for the '#!' lines at the end
* (length 3 in both modes: ngspice cannot index a length-1 vector)
foreach rv r_tint r_fhi r_seq r_pfhi r_sna r_na r_mu0 r_mem r_unres r_seed r_gm r_id r_crms r_cpsd r_nodec
  let $rv = vector(3)
end
* scalars used after an analysis must exist before it (here, in the const plot): a vector that
* 'let' creates while an analysis plot is current dies with that plot at 'destroy all'
foreach sc pv th0 th1 cmv ocm0 tck tend tint fhi nd gq gqb ihold gm1 id1 tot seq pfhi sna na lo hi it mid mu0 mem seed unres ip vin ones k frac qend qbend rms varb tau shape smeas
  let $sc = 0
end
echo "# tb_noise @CELL@ @CORNER@ @TEMP@: vin fraction_of_ones n cm (vin = differential DC input, V)" > @DATA@

let icm = 0
while icm < ncm
  let cmv = cms[icm]
  alter @vcm[dc] = $&cmv
  alter @vd[dc] = 0
  * --- 1. integration window: noiseless, previous decision a 1, on the 20 ps grid, 5 ps steps
  alter @vnz[trrandom] = [ 2 20p 0 0 0 ]
  alter @vseq[pwl] = [ 0 10e-3 25.01n 10e-3 26.01n 0 ]
  tran 5p $&tread 0 5p
  let ocm = (v(outp) + v(outn)) / 2
  let ocm0 = ocm[0]
  if ocm0 > vdd / 2
    let moved = ocm lt (ocm0 - 0.1 * vdd)
  else
    let moved = ocm gt (ocm0 + 0.1 * vdd)
  end
  let late = time gt (td - 5e-9)
  let tck = vecmin(time + 1 - (v(x1.clki) gt vdd / 2) * late)
  let tend = vecmin(time + 1 - moved * late)
  let tint = tend - tck
  let r_tint[icm] = tint
  destroy all
  let fhi = 1 / (2 * tint)
  let r_fhi[icm] = fhi
  * --- 1b. decision gate: at +-1 mV (the delay row's overdrive, the span of step 5's bisection),
  * each after the opposite previous decision, Q must be right and resolved at the read time.
  * A cell that does not decide 1 mV by then (an nMOS pair near its threshold at the low end of
  * the CM range) has no decision whose noise this bench can measure: steps 2-6 are skipped at
  * this CM, and the fit reports noise NaN (fit=fail_no_decision) instead of fitting its memory.
  let nd = 0
  let pv = -10e-3
  while pv < 11e-3
    alter @vseq[pwl] = [ 0 $&pv 25.01n $&pv 26.01n 0 ]
    let gq = -pv / abs(pv) * @VOD@
    alter @vd[dc] = $&gq
    tran 200p $&tread 0 200p
    let gq = v(q)[length(v(q)) - 1]
    let gqb = v(qb)[length(v(qb)) - 1]
    if abs(gq - gqb) lt 0.8 * vdd
      let nd = 1
    end
    if (pv < 0) & (gq lt vdd / 2)
      let nd = 1
    end
    if (pv > 0) & (gq gt vdd / 2)
      let nd = 1
    end
    destroy all
    let pv = pv + 20e-3
  end
  alter @vd[dc] = 0
  let r_nodec[icm] = nd
  if nd > 0
    echo "noise-bench: cm $&cmv no decision of +-1 mV at the read time: noise not measurable here (NaN)"
  end
  if nd = 0
  * --- 2. .noise at the frozen start-of-evaluation point
  alter @vclk[pulse] = [ @VDD@ @VDD@ 0 100p 100p 1 2 ]
  alter @vseq[pwl] = [ 0 0 1 0 ]
  alter rh1 = 1e-3
  alter rh2 = 1e-3
  alter rh3 = 1e-3
  alter rh4 = 1e-3
  op
  let ihold = abs(i(vh))
  let gm1 = @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let id1 = @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
  let r_gm[icm] = gm1
  let r_id[icm] = id1
  echo "noise-bench: cm $&cmv hold current $&ihold A (0 = no pair-drain node held), pair M1 gm $&gm1 S id $&id1 A"
  noise v(o) vd dec 40 $&fclk $&fhi
  setplot noise1
  let s2 = inoise_spectrum * inoise_spectrum
  let nf = length(frequency)
  let fl = frequency[0,nf-2]
  let fh = frequency[1,nf-1]
  let sl = s2[0,nf-2]
  let sh = s2[1,nf-1]
  let tot = mean((fh - fl) * (sl + sh) / 2) * (nf - 1)
  let seq = tot / (frequency[nf-1] - frequency[0])
  let pfhi = s2[nf-1]
  if ihold < 1e-6
    let seq = 0
  end
  let r_seq[icm] = seq
  let r_pfhi[icm] = pfhi
  let sna = sqrt(tot)
  let r_sna[icm] = sna
  echo "noise-bench: cm $&cmv t_int $&tint s f_hi $&fhi Hz S_eq $&seq V^2/Hz S(f_hi) $&pfhi V^2/Hz sigma_na $&sna V"
  destroy all
  alter rh1 = 1e12
  alter rh2 = 1e12
  alter rh3 = 1e12
  alter rh4 = 1e12
  alter @vclk[pulse] = [ 0 @VDD@ 210p 100p 100p $&pw $&per ]
  * --- 3. sizing
  let na = sqrt(seq / (2 * ts))
  let r_na[icm] = na
  * --- 5. offset and memory: noiseless, the measured decision on the same grid as in step 6
  alter @vnz[trrandom] = [ 2 20p $&td 0 0 ]
  let pv = -10e-3
  while pv < 11e-3
    alter @vseq[pwl] = [ 0 $&pv 25.01n $&pv 26.01n 0 ]
    let lo = -@VOD@
    let hi = @VOD@
    let it = 0
    while it < nbis
      let mid = (lo + hi) / 2
      alter @vd[dc] = $&mid
      tran 200p $&tread 0 200p
      let qend = v(q)[length(v(q)) - 1]
      if qend gt vdd / 2
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let it = it + 1
    end
    if pv < 0
      let th0 = (lo + hi) / 2
    else
      let th1 = (lo + hi) / 2
    end
    let pv = pv + 20e-3
  end
  let mu0 = (th0 + th1) / 2
  let mem = (th0 - th1) / 2
  let r_mu0[icm] = mu0
  let r_mem[icm] = mem
  echo "noise-bench: cm $&cmv threshold after a 0: $&th0 V, after a 1: $&th1 V; mu0 $&mu0 V, memory_v $&mem V (> 0: repeats the last decision)"
  * --- 6. error probability, noise on, previous decision alternating
  let seed = 101 + icm
  let r_seed[icm] = seed
  setseed $&seed
  alter @vnz[trrandom] = [ 2 20p $&td $&na 0 ]
  let unres = 0
  let ip = 0
  while ip < length(ks)
    let vin = mu0 + ks[ip] * r_sna[icm]
    alter @vd[dc] = $&vin
    let ones = 0
    let k = 0
    while k < ndec
      if k - 2 * floor(k / 2) = 0
        alter @vseq[pwl] = [ 0 10e-3 25.01n 10e-3 26.01n 0 ]
      else
        alter @vseq[pwl] = [ 0 -10e-3 25.01n -10e-3 26.01n 0 ]
      end
      tran 200p $&tread 0 200p
      let qend = v(q)[length(v(q)) - 1]
      let qbend = v(qb)[length(v(qb)) - 1]
      if qend gt vdd / 2
        let ones = ones + 1
      end
      if abs(qend - qbend) lt 0.8 * vdd
        let unres = unres + 1
      end
      destroy all
      let k = k + 1
    end
    let frac = ones / ndec
    echo "$&vin $&frac $&ndec $&cmv" >> @DATA@
    let ip = ip + 1
  end
  let r_unres[icm] = unres
  end
  let icm = icm + 1
end
* --- 4. check of the sizing: the source alone in a bench-only circuit (R, C ideal), per CM
let icm = 0
while icm < ncm
  let na = r_na[icm]
  let nd = r_nodec[icm]
  let seed = 201 + icm
  if nd = 0
  circbyline * tb_noise sizing check: the noise source alone, 2 us, RC low-pass 500 MHz
  circbyline Vnzc a 0 DC 0 TRRANDOM(2 20p 0 $&na 0)
  circbyline Rc a b 1k noisy=0
  circbyline Cc b 0 318.31f
  circbyline .end
  setseed $&seed
  tran 10p 2u 0 10p
  linearize v(a) v(b)
  let rms = sqrt(mean(v(a) * v(a)) - mean(v(a)) ^ 2)
  let varb = mean(v(b) * v(b)) - mean(v(b)) ^ 2
  let tau = 1e3 * 318.31e-15
  let shape = 1 - (tau / ts) * (1 - exp(-ts / tau))
  let smeas = 2 * ts * varb / shape
  let r_crms[icm] = 100 * (rms / na - 1)
  let r_cpsd[icm] = 100 * (smeas / r_seq[icm] - 1)
  destroy all
  end
  let icm = icm + 1
end
* --- 7. each CM's figures as '#!' lines, then the fit writes the results row
let icm = 0
while icm < ncm
  let cmv = cms[icm]
  let m1 = r_sna[icm]
  let m2 = r_seq[icm]
  let m3 = r_pfhi[icm]
  let m4 = r_tint[icm]
  let m5 = r_na[icm]
  let m6 = r_crms[icm]
  let m7 = r_cpsd[icm]
  let m8 = r_mu0[icm]
  let m9 = r_mem[icm]
  let m10 = r_unres[icm]
  let m11 = r_seed[icm]
  let m12 = r_gm[icm]
  let m13 = r_id[icm]
  let m14 = r_nodec[icm]
  echo "#! cm=$&cmv no_decision=$&m14 sigma_noise_analysis=$&m1 seed=$&m11 psd_eq=$&m2 psd_fhi=$&m3 t_int=$&m4 ts=$&ts na=$&m5 check_rms_pct=$&m6 check_psd_pct=$&m7 mu0=$&m8 memory_v=$&m9 n_unresolved=$&m10 gm_m1=$&m12 id_m1=$&m13" >> @DATA@
  echo "noise-bench: cm $&cmv sizing check: rms $&m6 %, PSD $&m7 % against .noise"
  let icm = icm + 1
end
* the run directory is build/sim/CELL/noise/CORNER_TEMP (docs/bench-conventions.md)
shell tclsh @ROOT@/scripts/fit_cdf.tcl --prefix "@TOPO@ @CORNER@ @TEMP@ @SOURCE@" --out @OUT@ @DATA@
quit
.endc
.end
