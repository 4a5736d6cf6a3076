# Second-measure cases

Inputs of `tests/second.test` for `scripts/second_check.tcl`: reported figures (`--first`), second
measures (method=...) and unmet lists with `second` rows. Most records are written by the suite
itself around one base figure per band (just inside and just past each end); the files here are
the cases that need a whole file: the taken area slip (`area_slip.txt`, from
`tests/fixtures/area_second/`) and the unmet lists.
