# Noise bench (`bench/tb_noise.sp`)

The statement of work asks for the input-referred noise "by error probability against input", with
"noise modelled by trnoise sources sized from .noise on a static, unclocked bias point, and that
sizing checked against .noise". This page says how the bench does each part and why. The deck's
header comments give the same steps in more detail.

    scripts/run_bench.sh noise CELL CORNER TEMP SHORT=1   # CI: one CM (NOISE_CM), 6 x 200 decisions
    scripts/run_bench.sh noise CELL CORNER TEMP SHORT=0   # CM 1.65 V, CM_LOW, CM_HIGH; 9 x 100 each

Results row `noise` = the fitted sigma (V), the largest over the common modes that were run. Its keys
give that CM's figures: `sigma_noise_analysis` (the rms that .noise predicts), `n_decisions` (over all
CMs), `seed`, `mu`, `se_sigma`, the sizing and its check, `memory_v`, and every CM's own
`sigma_cm*`/`mu_cm*`. `data.txt` holds `vin fraction_of_ones n cm` a point, for plots.

## 1. No device noise in a transient

ngspice's transient analysis simulates no device noise. Only the bench's noise source is noisy.
That source stands in for all the cell's devices. Its size comes from a `.noise` analysis of the
devices, referred to the input.

## 1b. The decision gate (2026-12-17)

The bench reads the decision 4.8 ns after the clock edge (3.2 times the delay row's 1.5 ns). At the
bottom of the CM range (0.8 V) the nMOS input pairs of all three cells sit near their threshold and
take longer than that, or do not decide at all: Q then still holds the previous decision, the
bisection of step 5 ends at its ±1 mV bounds and a fit would measure the cell's memory, not its
noise. So after step 1 each CM gets two noiseless decisions, +1 mV after a 0 and −1 mV after a 1
(the delay row's overdrive, the span of the bisection): if either is wrong or unresolved
(|Q − QB| < 0.8 VDD) at the read time, steps 2-6 are skipped at that CM, its `#!` line carries
`no_decision=1` and `scripts/fit_cdf.tcl` writes noise NaN (`fit=fail_no_decision`), whatever the
other CMs give. The gate costs two transients of 200 ps steps; a CM that fails it costs about
20 s instead of 5-20 minutes. Measured 2026-12-17 at CM 0.8 V (short form, schematic): NaN for
all three cells at snfp/0, snfp/85 and ss/0, and for the ST at ss/85; the DT and DTC pass the gate
at ss/85 (1 mV decisions in 4.0 and 3.8 ns).

## 2. The static bias point and `.noise`

A clocked comparator has no static operating point during evaluation. With CLK held high, the DC
solution is the **end** of evaluation, not the moment the input is sampled:
- DT: the first-stage nodes discharge to 0 V and the input pair carries no current (Id = 3 pA at
  the DC point with CLK high).
- ST and DTC: the latch is balanced and the pair sits in triode. ST has gm/Id 1.3, against 3.4
  at the start of evaluation.

That point says nothing about the noise that matters. The bench therefore freezes the **start of
evaluation**:
- CLK is held at VDD, so the tail is on.
- INP = INN = CM.
- The nodes the pair drives are held at their precharge level, VDD (ST: `x1.xn/x1.xp`; DT, DTC:
  `x1.fn/x1.fp`). The bench reaches them by their hierarchical names.

Each hold is 1 kH in series with a noiseless 1 mΩ. It is a short at DC and more than 6 GΩ above
1 MHz. So the small-signal circuit is the one that integrates the pair's current on those nodes. A
hold on a node that a cell does not have only adds a dangling bench node.

The bench checks that the holds carry the pair's current, and prints that current in the log. If
a cell's nodes are ever renamed, the current is 0 and the row comes out NaN (the fit fails).

`.noise v(o) Vd` then gives the differential input-referred PSD of every device: the pair's thermal
and flicker noise, loads and cascodes. Here o = v(xn,xp) + v(fn,fp), and Vd is the differential
input. At this point the pair carries the most current it has in the evaluation (the current falls
as the drains discharge), so this is the quietest bias. The thick-oxide devices have a high flicker
corner: S(f) is still about 20 % above its thermal floor at 1 GHz.

**Band.** The input matters for the integration window T_INT. It runs from the internal clock
`x1.clki` crossing VDD/2 (the tail switches on) to the latch outputs' common mode having moved VDD/10.
T_INT is measured in a noiseless clocked transient. A box window of length T has noise bandwidth
F_HI = 1/(2 T). The bench takes:
- S_EQ = the mean of the input PSD over FCLK..F_HI (flicker included in that band; noise slower than
  the clock is a drifting offset, not decision noise);
- SIGMA_NA = sqrt(S_EQ (F_HI − FCLK)), the key `sigma_noise_analysis`.

## 3. The noise source and its sizing

One differential source sits in series with the DC input. INP/INN = CM ± (Vd + Vnz + Vseq)/2, split
by ideal E sources in the bench. The source gives Gaussian samples of rms NA every TS = 20 ps.
- Its one-sided PSD is 2 NA² TS, white up to 1/(2 TS) = 25 GHz. Held samples add a sinc²(f TS)
  shape, 0.97 at 5 GHz.
- So **NA = sqrt(S_EQ / (2 TS))**.
- TS must be well below T_INT (90–110 ps in the committed cells).

**Why TRRANDOM and not TRNOISE.** In ngspice-45, TRNOISE draws from a Wallace pool that `initw()`
seeds from the process id at start-up. `setseed` does not reseed that pool (later ngspice versions
do). So a TRNOISE run cannot repeat: measured, two runs of one deck after `setseed 3` gave rms 1.005
and 0.861 mV. TRRANDOM type 2 is ngspice's other transient-noise source: Gaussian, held for TS. It
draws from the generator that `setseed` seeds, so the bench repeats bit for bit (checked: two runs,
identical `data.txt` and results). The sizing rule is the same. TRNOISE interpolates linearly
between samples, which makes its shape sinc⁴ instead of sinc². The bench needs a changed deck only
if literal TRNOISE is wanted.

**Where the noise runs.** The source starts at TD = 1/FCLK, just before the measured decision. Every
transient runs two clock periods:
- a **previous decision** at the first edge: ±10 mV on Vseq, noiseless;
- the reset half-period 1/(2 FCLK);
- the **measured decision** at the second edge, with Q read 4.8 ns later (Q = 1 means INP > INN; 2.3 ns until 2026-12-16, too short for the extracted DTC, whose decisions near zero input were still unresolved).

The source puts a breakpoint every TS. Confined to the measured evaluation, a decision costs about
0.15 s instead of about 1.2 s for a noisy 50 ns period. Before TD, TRRANDOM holds one random value,
a DC offset during the previous decision that the ±10 mV overrides. TD and TS are multiples of
20 ps, and the clock edges fall on odd multiples of 10 ps. Coinciding breakpoints stop ngspice with
"timestep too small".

The previous decision is needed, and a start from a DC reset state is wrong. After a real decision
and 25 ns of reset, the DTC's pair drains sit 0.33 V lower than at DC. Its integration window is
9 % shorter (ST 4 %, DT 3 %).

## 4. The check of the sizing

At the end of the run, a separate bench-only circuit (built with `circbyline`) holds the sized
source alone, for 2 µs.
- (a) The rms of the source against NA: key `check_rms_pct`.
- (b) Its PSD, through an ideal RC low-pass with fc = 500 MHz. For a held Gaussian sequence the
  output variance is exactly NA² (1 − (τ/TS)(1 − e^(−TS/τ))). From the measured variance the check
  infers the source's PSD and compares it with S_EQ from `.noise`: key `check_psd_pct`.

Statistical error: about 0.2 % on (a) and 1–2 % on (b). Measured: −0.004 % and +2.1 %. The fixed
seed gives the same normalised sequence in every cell, so these two figures barely change from cell
to cell.

## 5. Offset and memory

Both are measured noiselessly, by bisection on the measured decision, using the same time grid as
the noisy decisions:
- TH0 = the threshold after a previous 0; TH1 = the threshold after a previous 1.
- MU0 = (TH0 + TH1)/2 is the systematic offset (≈ 0 for these symmetric cells).
- `memory_v` = (TH0 − TH1)/2. If > 0, the cell tends to repeat its last decision (hysteresis); if
  < 0, it tends to alternate.

Measured on the committed cells: DT −65 µV, DTC +67 µV in steady clocking, ST ±3 µV. These are
deterministic errors, not noise, and are reported apart from sigma.

The measured decisions alternate their previous decision: 1, 0, 1, … So memory only widens the
fitted curve to sqrt(σ² + memory_v²) (+1 % here) and does not shift mu.
That holds for memory_v ≪ σ. Where they are alike (the redesigned DTC at ss/85, CM 2.5 V, a 112 µm
pair: memory_v −137 µV) the curve is a mixture of two probits at ±memory_v, and the fit over the
short form's points gives more: 1.13 σ at memory_v = 0.5 σ, 1.53 σ at memory_v = σ, where
sqrt(σ² + memory_v²) is 1.12 and 1.41 σ (`model::bench_sigma`, docs/sizer-derivation.md section 6a).

A clocked run with a random history would instead follow a Markov chain. Its apparent sigma would
be lower for hysteresis and higher for alternation (probit fit of the stationary curve):

| memory_v / σ | −0.30 | −0.15 | −0.10 | 0 | +0.10 | +0.15 | +0.30 |
|---|---|---|---|---|---|---|---|
| apparent σ / σ | 1.20 | 1.10 | 1.06 | 1 | 0.94 | 0.92 | 0.84 |

**Numerical offset.** With 100 ps steps, a noiseless DTC decision showed a 150 µV offset that is
purely numerical. On the 20 ps grid, its offset agrees with a 2 ps fixed-step reference within
4 µV. The noiseless runs therefore keep the noise source's breakpoints (rms 0).

## 6. Error probability and the fit

- Points: VIN = MU0 + k·SIGMA_NA, with k = −2 … 2 in steps of 0.5.
- NDEC decisions each: 40 with SHORT=1, 100 otherwise.
- `setseed 101 + CM index` is set before each CM's decisions.
- A decision with |Q − QB| < 0.8 VDD at the read time is counted by its Q and reported
  (`n_unresolved`).

`scripts/fit_cdf.tcl` fits P(1) = Φ((vin − μ)/σ) per CM by maximum likelihood (binomial counts,
probit IRLS). It gives standard errors from the Fisher information. Its tcltest suite is
`tests/fit_cdf.test`, with cases in `tests/cases/fit_cdf/`.

It refuses, with a reason:
- all ones or all zeros;
- perfectly separated data (σ below the point spacing);
- a falling curve;
- fewer than two levels;
- malformed lines.

A refused CM makes the row NaN with `fit=fail_<reason>`.

**What sigma means, and how it differs from SIGMA_NA.** The fitted sigma is the measurement.
SIGMA_NA is the box-window estimate from T_INT. Their ratio shows how well "integration until the
outputs move by VDD/10" describes the cell's real noise bandwidth. Fitted ≈ SIGMA_NA means the box
window fits. Fitted < SIGMA_NA means the cell integrates longer than T_INT, or its regeneration
still filters. The source's full-band rms NA (2.2× SIGMA_NA) is not what a decision sees: the
comparator filters the source just as it filters device noise.

## 7. Cost

Measured on a loaded shared machine, one process per run, OMP_NUM_THREADS=1:
- SHORT=1: (before 2026-12-16, 40 a point) about 60–70 s for each (cell, corner, temp): 360 decisions plus 16 bisection runs, the
  `.noise`, T_INT and the check.
- SHORT=0: 3 × 9 × 100 = 2700 decisions: about 7 min on an idle machine (0.15 s a decision);
  1–2 h on the loaded shared machine (1.5–2.5 s a decision).

## Precision: 200 decisions a point (2026-12-16)

The fit's standard error (key `se_sigma`) with 9 x 40 decisions was about 9 % of the sigma: 18 µV
on the DTC at ss/85 °C. Two runs of that point that differ only in the transient's length (Q read
at 2.3 or 4.8 ns after the edge, every decision resolved in both) gave 179.4 and 203.8 µV: the
decisions near threshold follow the time steps, and 40 a point cannot tell 180 from 200 µV. The
same point with 9 x 100 decisions: 206.4 ± 12 µV; with 9 x 200: 190.2 ± 7.5 µV; the three together
(weighted by 1/se²) 195.5 ± 6 µV. The DTC there is within 2-3 % of the 200 µV limit, inside any
40-decision run's scatter; the bench now takes 200 decisions a point in both forms (CI: about
5x the time, 5-9 min a point on one core). This is the measurement's precision, not a limit:
the table's 200 µV stands, and the DTC's lack of the 10 % design margin is written in
`docs/dtc-feasibility.md`.

Since 2026-12-17 CI takes 200 decisions a point only where the row binds (the ends of the CM
range, schematic) and 50 (about 8 % standard error) at the typical CM VDD/2 and on the extracted
netlist, where no verdict is near the limit (`docs/ci-corners.md`, the short forms); `make full`
keeps 200.

## Short form: six input points (2026-12-16)

CI now also runs the DTC's extracted netlist, whose noise points cost about 2.5 times the
schematic's (686 s for 9 x 200 decisions at tt/27 on one idle core, against about 270 s for the
schematic's 6 x 200). To stay inside the 60-minute budget the short form (SHORT=1) places its
200-decision points at k = ±1, ±1.5, ±2 (in units of the `.noise`-sized sigma) and leaves out
k = 0 and ±0.5. For a probit fit a point at k carries information on sigma in proportion to
φ(k)² k² / (Φ(k)(1 − Φ(k))): 0 at k = 0, 0.15 at ±0.5, 0.44 at ±1, 0.61 at ±1.5, 0.52 at ±2. The six
points keep 91 % of the nine points' information in two thirds of the decisions, so the fit's
standard error grows by about 5 % (4.0 → 4.2 % of sigma), where halving the decisions of all nine
would have grown it by 41 %.

What the short form loses: the centre of the curve (k = 0, ±0.5), which carries the offset mu but
almost nothing on sigma; mu is measured separately by the noiseless bisection (step 5). Where the
`.noise`-sized sigma is far below the true one (the DTC at CM 2.5 V: 140 against about 250 µV), the
points sit at about ±0.6 … ±1.1 true sigma, still inside the curve's informative part. The full form
(SHORT=0, `make full`) keeps the nine points. Check at one point (DTC schematic, tt/27, CM 1.65 V,
seed 101): short form 175.3 ± 7.4 µV, the nine-point figure of the same cell 163.3 µV (measured
earlier on 2026-12-16): 1.6 standard errors apart, two different draws of the same source.
