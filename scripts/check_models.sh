#!/usr/bin/env bash
# Every device of a cell's netlist must be accepted by the kit's models at every corner: the
# g5v0d10v5 models pick their bin by the total width W but evaluate the width terms at W/nf, and
# some fingerings leave the bin's fit (nfet 20/0.5 in 4 or 5 fingers, pfet 4/0.5 in 2: BSIM4 stops
# with "Pclm is not positive", and every bench of the cell yields nothing). One operating point per
# corner section names such a device before any bench runs.
# usage: scripts/check_models.sh NETLIST CELL     (CELL: the .subckt name; pins as scripts/netlist.sh)
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/check_kit.sh"; check_kit check_models || exit 1   # $PDK_ROOT/$PDK: sky130A only
NET=$(realpath "${1:?usage: check_models.sh NETLIST CELL}"); CELL=${2:?cell}
TMP=$(mktemp -d); trap 'rm -rf "$TMP"' EXIT
bad=0
for sec in tt ff ss sf fs; do
  cat > "$TMP/op.sp" <<DECK
* model check of $CELL at section $sec: supply, clock low, inputs at mid-supply
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice $sec
.include $NET
Vdd vdd 0 3.3
Vclk clk 0 0
Vinp inp 0 1.65
Vinn inn 0 1.65
X1 vdd 0 clk inp inn outp outn q qb $CELL
.control
* one thread per run (ngspice takes num_threads, default 2, when it sets up the analysis)
set num_threads=1
op
.endc
.end
DECK
  ( cd "$TMP" && OMP_NUM_THREADS=1 ngspice -b op.sp > "op_$sec.log" 2>&1 )
  # "Checking parameters for BSIM 4.5 model x1.xmsw1:nhv_model.14" precedes "Fatal: Pclm = ..."
  devs=$(grep -B2 '^Fatal' "$TMP/op_$sec.log" | sed -n 's/.*model x1\.x\([^:]*\):.*/\1/p' | sort -u | tr '\n' ' ')
  if grep -q '^Fatal' "$TMP/op_$sec.log"; then
    echo "check_models: $CELL at $sec: the kit's model refuses X${devs:-?}($(grep -m1 '^Fatal' "$TMP/op_$sec.log"))" >&2
    bad=1
  elif ! grep -q -i 'no. of data rows\|Operating point\|node' "$TMP/op_$sec.log"; then
    echo "check_models: $CELL at $sec: no operating point (see the deck's log)" >&2; cat "$TMP/op_$sec.log" >&2; bad=1
  fi
done
exit $bad
