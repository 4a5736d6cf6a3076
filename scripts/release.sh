#!/usr/bin/env bash
# make release: a tag and the datasheet bundle, refused while the unmet list holds a row.
# usage: scripts/release.sh [--unmet FILE] [--dry-run] [VERSION]
#   --dry-run: check the gate and say what would be made, make nothing (tests use it)
# The bundle (build/release/ubtailsizer-VERSION.tar.gz) holds the table, the unmet list, the checker's
# tables of the last CI set and typical datasheet (build/results/*.check) and docs/.
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
LIST=$ROOT/spec/unmet.txt; DRY=0; VERSION=""
while [ $# -gt 0 ]; do
  case $1 in
    --unmet) LIST=${2:?--unmet needs a file}; shift 2 ;;
    --dry-run) DRY=1; shift ;;
    -*) echo "release: unknown option $1" >&2; exit 2 ;;
    *) VERSION=$1; shift ;;
  esac
done
[ -r "$LIST" ] || { echo "release: cannot read the unmet list $LIST" >&2; exit 2; }
rows=$(grep -v '^[[:space:]]*\(#\|$\)' "$LIST" || true)
if [ -n "$rows" ]; then
  echo "release: refused: $LIST holds $(wc -l <<< "$rows") figure(s) not yet met:" >&2
  sed 's/^/  /' <<< "$rows" >&2
  exit 1
fi
VERSION=${VERSION:-$(date +%Y.%m.%d)}
BUNDLE=$ROOT/build/release/ubtailsizer-$VERSION.tar.gz
if [ $DRY = 1 ]; then echo "release: the list is empty: would tag v$VERSION and write $BUNDLE"; exit 0; fi
for f in "$ROOT"/build/results/short.check "$ROOT"/build/results/typical.check; do
  [ -s "$f" ] || { echo "release: $f missing: run make test and make first" >&2; exit 1; }
done
mkdir -p "$(dirname "$BUNDLE")"
tar -czf "$BUNDLE" -C "$ROOT" spec docs build/results/short.check build/results/typical.check README.md
git -C "$ROOT" tag -a "v$VERSION" -m "UbTailSizer $VERSION: every row of spec/comparator.spec met (spec/unmet.txt empty)"
echo "release: tagged v$VERSION, bundle $BUNDLE"
