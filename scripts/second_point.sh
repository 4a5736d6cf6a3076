#!/usr/bin/env bash
# The second measure of one CI point (README, "Second measures"): the same figures as the point's
# bench reported, measured another way, as records with method=METHOD for scripts/second_check.tcl.
# usage: scripts/second_point.sh MODE CELL BENCH CORNER TEMP FIRST_RESULTS
#   MODE, CELL, BENCH, CORNER, TEMP: the CI point (scripts/sim_point.sh); FIRST_RESULTS: its records
#   (build/pts/MODE/CELL/BENCH/CORNER_TEMP.txt), read only where the second measure must know where
#   the first one looked (the CM range's ends; the seeds of the mismatch MC).
# Second measures (method=deck: an independent ngspice deck, bench/tb_second_*.sp, on the same
# netlist, corner and temperature; its own stimulus, measurement and worst case):
#   delay      delay at the table's three CMs, both polarities (tb_second_delay)
#   cm         the CM range's ends: the first measure's cm_low and cm_high must decide right within
#              the delay limit and the grid CM beyond each must not (tb_second_delay at those CMs)
#   energy     energy and supply (tb_second_energy), and fclk: every decision right at the table's
#              clock at the three CMs (tb_second_delay)
#   kickback   kickback onto the 200 fF source (tb_second_kickback)
#   offset_mc  the per-seed trip points of the first seeds found again (tb_second_offset)
#   noise*     no simulation: the .noise-derived rms the noise bench computes beside its decisions
#              (method=noise_analysis; its key sigma_noise_analysis)
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MODE=${1:?mode}; CELL=${2:?cell}; BENCH=${3:?bench}; CORNER=${4:?corner}; TEMP=${5:?temp}; FIRST=${6:?first results}
[ -s "$FIRST" ] || { echo "second_point: no first results $FIRST" >&2; exit 1; }
eval "$(tclsh "$ROOT/scripts/spec_env.tcl")"
case $MODE in
  short) ;;
  pex) export NETLIST=$ROOT/build/pex/${CELL}_pex_c.spice SOURCE=pex
       [ -s "$NETLIST" ] || { echo "second_point: no extracted netlist $NETLIST" >&2; exit 1; } ;;
  *) echo "second_point: mode short|pex" >&2; exit 1 ;;
esac
tag() { local t=second${1:+_$1}; [ "$MODE" = pex ] && t=${t}_pex; echo "$t"; }
# the value of the first record of ROW in FIRST
first() { awk -v r="$1" '$5 == r { print $6; exit }' "$FIRST"; }
run() { TAG=$(tag "$1") bash "$ROOT/scripts/run_bench.sh" "${@:2}"; }
MID=$(awk "BEGIN { print ($SPEC_CM_LOW + $SPEC_CM_HIGH) / 2 }")
case $BENCH in
  delay)
    run "" second_delay "$CELL" "$CORNER" "$TEMP" "CMS=$SPEC_CM_LOW $MID $SPEC_CM_HIGH" DELAY_LIMIT=$SPEC_DELAY | awk '$5 == "delay"' ;;
  cm)
    # each end and the grid CM (0.1 V) beyond it, inside the window the CM bench's short form searches
    # (bench/tb_cm.sp, SHORT=1: up to CM_HIGH + 0.2 V, down to CM_LOW - 0.2 V; an end at the window's
    # edge is that bound, and nothing beyond it is tried)
    lo=$(first cm_low); hi=$(first cm_high)
    cms=$(awk -v lo="$lo" -v hi="$hi" -v f="$SPEC_CM_LOW" -v c="$SPEC_CM_HIGH" 'BEGIN {
      if (lo == "NaN" || hi == "NaN") exit; s = lo; if (lo - 0.1 >= f - 0.2 - 1e-9) s = sprintf("%.2f %s", lo - 0.1, s)
      s = s " " hi; if (hi + 0.1 <= c + 0.2 + 1e-9) s = sprintf("%s %.2f", s, hi + 0.1); print s }')
    if [ -z "$cms" ]; then
      awk '$5 == "cm_low" || $5 == "cm_high" { print $1, $2, $3, $4, $5, "NaN method=deck why=first_NaN" }' "$FIRST"; exit 0
    fi
    run cmedge second_delay "$CELL" "$CORNER" "$TEMP" "CMS=$cms" DELAY_LIMIT=$SPEC_DELAY >/dev/null
    d=$ROOT/build/sim/$CELL/second_delay/${CORNER}_${TEMP}_$(tag cmedge)/data.txt
    # a CM is good when both polarities are (data: cm polarity delay correct good)
    pt=$(awk '$5 == "cm_low" { print $1, $2, $3, $4; exit }' "$FIRST")
    awk -v lo="$lo" -v hi="$hi" -v pt="$pt" '
      !/^#/ && NF >= 5 { c = sprintf("%.2f", $1); n[c]++; g[c] += ($5 == 1) }
      END {
        # the end the second deck finds: the first measure'"'"'s end if it is good and the CM beyond it is not
        clo = sprintf("%.2f", lo); cb = sprintf("%.2f", lo - 0.1)
        vlo = (n[clo] && g[clo] == n[clo] && !(n[cb] && g[cb] == n[cb])) ? lo : "NaN"
        chi = sprintf("%.2f", hi); cb = sprintf("%.2f", hi + 0.1)
        vhi = (n[chi] && g[chi] == n[chi] && !(n[cb] && g[cb] == n[cb])) ? hi : "NaN"
        printf "%s cm_low %s method=deck\n", pt, vlo
        printf "%s cm_high %s method=deck\n", pt, vhi }' "$d" ;;
  energy)
    run "" second_energy "$CELL" "$CORNER" "$TEMP" | awk '$5 == "energy" || $5 == "supply"'
    run fclk second_delay "$CELL" "$CORNER" "$TEMP" "CMS=$SPEC_CM_LOW $MID $SPEC_CM_HIGH" DELAY_LIMIT=$SPEC_DELAY | awk '$5 == "fclk"' ;;
  kickback)
    run "" second_kickback "$CELL" "$CORNER" "$TEMP" ;;
  offset_mc)
    # the first eight seeds found again by an independent search (tb_second_offset: the outputs' race,
    # then a bracket of the final decision). The figure held against the reported sigma: the sample
    # sigma of the first bench's per-seed trip points (its data file, recomputed here), times the
    # slope of the re-found trip points against the first bench's on those seeds (least squares
    # through 0): 1 when the two agree seed by seed; a scale or sign slip in either bench, or a
    # reported sigma that is not its data's, moves the two figures apart.
    d=$ROOT/build/sim/$CELL/offset_mc/${CORNER}_${TEMP}$([ "$MODE" = pex ] && echo _pex || true)/data.txt
    [ -s "$d" ] || { echo "second_point: no first MC data $d" >&2; exit 1; }
    seeds=$(awk '!/^#/ && NF >= 2 { print $1 }' "$d" | head -8 | tr '\n' ' ')
    pt=$(run "" second_offset "$CELL" "$CORNER" "$TEMP" "SEEDS=${seeds% }" | awk '$5 == "offset" { print $1, $2, $3, $4 }')
    d2=$ROOT/build/sim/$CELL/second_offset/${CORNER}_${TEMP}_$(tag "")/data.txt
    awk -v pt="$pt" 'FNR == 1 { f++ } /^#/ || NF < 2 { next }
      f == 1 { n++; v[$1] = $2; if ($2 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) nan = 1; else { s += $2; q += $2 * $2 } }
      f == 2 { m++; if (!($1 in v) || $2 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) nan = 1; else { sfs += v[$1] * $2; sff += v[$1] * v[$1] }; sl = sl (sl == "" ? "" : ",") $1 }
      END { if (nan || n < 2 || m < 2 || sff == 0) { printf "%s offset NaN method=deck seeds=%s\n", pt, sl; exit }
        sg = sqrt((q - s * s / n) / (n - 1)); k = sfs / sff
        printf "%s offset %.6g method=deck sigma_first_data=%.6g n_first=%d slope=%.5f seeds=%s\n", pt, sg * k, sg, n, k, sl }' "$d" "$d2" ;;
  noise|noise_cmhi|noise_cmlo)
    awk '$5 == "noise" { v = "NaN"
      for (i = 7; i <= NF; i++) if ($i ~ /^sigma_noise_analysis=/) { v = substr($i, 22); if (v + 0 <= 0) v = "NaN" }
      print $1, $2, $3, $4, "noise", v, "method=noise_analysis" }' "$FIRST" ;;
  *) echo "second_point: unknown bench $BENCH" >&2; exit 1 ;;
esac
