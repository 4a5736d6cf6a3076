#!/bin/bash
# After the test run: no committed file may have changed. The checks sign off the committed views
# (mag/, the schematics, the tables) as committed; a target that rewrote one during the run would
# have signed off its own copy instead.
# usage: scripts/tree_unchanged.sh [DIR]   (a git work tree, default .)
# Prints "TREE PASS ..." and exits 0, or "TREE FAIL ..." with the changed files and exits 1.
set -uo pipefail
cd "${1:-.}" 2>/dev/null || { echo "TREE FAIL: no folder '${1:-.}'"; exit 1; }
# the tree may belong to another user than the one running CI (root): git must still read it
if ! out=$(git -c safe.directory='*' status --porcelain --untracked-files=no 2>&1); then
  echo "TREE FAIL: git status could not run here: $out"; exit 1
fi
if [ -n "$out" ]; then
  echo "TREE FAIL: the run changed $(echo "$out" | wc -l) committed file(s):"
  echo "$out" | sed 's/^/  /'
  exit 1
fi
echo "TREE PASS: no committed file changed"
