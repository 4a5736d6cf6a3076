#!/usr/bin/env bash
# make release: a tag and the datasheet bundle, refused while the unmet list holds a row that may not
# stand at a release: a measured miss not marked out of reach, or a part not built. A row marked out
# of reach passes only with its record (analysis and three attempts, each with its schematic and best
# figure): the checker's own validation decides (scripts/check_spec.tcl --gate), so the gate and CI
# read the list alike.
# usage: scripts/release.sh [--unmet FILE] [--root DIR] [--dry-run] [VERSION]
#   --dry-run: check the gate and say what would be made, make nothing (tests use it)
#   --root DIR: where the list's paths (records, schematics) resolve (default: this checkout)
# The bundle (build/release/ubtailsizer-VERSION.tar.gz) holds the table, the unmet list, the checker's
# tables of the last CI set and typical datasheet (build/results/*.check) and docs/.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
LIST=$ROOT/spec/unmet.txt; DRY=0; VERSION=""; LROOT=$ROOT
while [ $# -gt 0 ]; do
  case $1 in
    --unmet) LIST=${2:?--unmet needs a file}; shift 2 ;;
    --root) LROOT=${2:?--root needs a folder}; shift 2 ;;
    --dry-run) DRY=1; shift ;;
    -*) echo "release: unknown option $1" >&2; exit 2 ;;
    *) VERSION=$1; shift ;;
  esac
done
[ -r "$LIST" ] || { echo "release: cannot read the unmet list $LIST" >&2; exit 2; }
out=$(tclsh "$ROOT/scripts/check_spec.tcl" --gate --unmet "$LIST" --root "$LROOT" 2>&1); rc=$?
case $rc in
  0) ;;
  1) nblock=$(grep -c '^gate: blocks:' <<< "$out")
     echo "release: refused: $LIST holds $nblock row(s) that block a release (a miss not recorded out of reach, a sizer point outside its band, a planted fault not caught, a figure its second measure does not bear out, or a part not built):" >&2
     grep '^gate: blocks:' <<< "$out" | sed 's/^gate: blocks: /  /' >&2
     exit 1 ;;
  *) echo "release: refused: the gate cannot read the list:" >&2; sed 's/^/  /' <<< "$out" >&2; exit 2 ;;
esac
nreach=$(grep -c '^gate: may stand' <<< "$out")
standing="every row of spec/comparator.spec met"
[ "$nreach" -gt 0 ] && standing="every row of spec/comparator.spec met but $nreach recorded out of reach (spec/unmet.txt)"
VERSION=${VERSION:-$(date +%Y.%m.%d)}
BUNDLE=$ROOT/build/release/ubtailsizer-$VERSION.tar.gz
if [ $DRY = 1 ]; then
  grep '^gate: may stand' <<< "$out" | sed 's/^gate: /release: /'
  echo "release: the gate is open ($standing): would tag v$VERSION and write $BUNDLE"; exit 0
fi
for f in "$ROOT"/build/results/short.check "$ROOT"/build/results/typical.check; do
  [ -s "$f" ] || { echo "release: $f missing: run make test and make first" >&2; exit 1; }
done
mkdir -p "$(dirname "$BUNDLE")"
tar -czf "$BUNDLE" -C "$ROOT" spec docs build/results/short.check build/results/typical.check README.md
git -C "$ROOT" tag -a "v$VERSION" -m "UbTailSizer $VERSION: $standing"
echo "release: tagged v$VERSION, bundle $BUNDLE"
