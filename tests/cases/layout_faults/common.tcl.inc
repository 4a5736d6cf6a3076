# Procedures shared by the layout fault scripts (sourced before each fault, in the copy's mag/ folder).
# labelbox CELL NAME: the box (internal units) of label NAME in CELL.mag. Read from the file
# because Magic's findlabel needs a window, which -dnull has not.
proc labelbox {cell name} {
  set f [open $cell.mag]; set t [read $f]; close $f
  foreach line [split $t \n] {
    if {[regexp {^[fr]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c e n] && $n eq $name} {
      return [list $a $b $c $e]
    }
  }
  error "no label $name in $cell"
}
