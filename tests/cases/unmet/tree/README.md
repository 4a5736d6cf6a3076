A project root planted for the unmet list's tests (check_spec.tcl --root, release.sh --root): the
file that a not-built probe finds (spec/flash4.spec), out-of-reach records under docs/out-of-reach/
(one complete record per row, and incomplete ones, each missing one piece), and the xschem files
their attempts name. Nothing here is a design.
