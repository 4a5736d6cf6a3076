# tcltest suite: project files cite the reference documents by title and section, never by file
# name, and speak of the project, not of how the work was organised. The names come from the
# reference folder itself (../shared/reference/), so a document added there is covered at once.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set refdir [file normalize [file join $root .. shared reference]]

# The tracked files of a git work tree (or every file under a plain folder) holding any of the
# fixed strings; returns {file ...}.
proc files_naming {dir strings} {
    set args {}
    foreach s $strings { lappend args -e $s }
    if {[file exists [file join $dir .git]]} {
        set rc [catch {exec git -C $dir grep -l -I -F -i {*}$args} out]
    } else {
        set rc [catch {exec grep -r -l -I -F -i {*}$args $dir} out]
    }
    if {$rc} { return {} }
    lsort [split [string trim $out] \n]
}
# the reference documents' file names (INDEX.md gives titles; it is the only name a file may use)
proc reference_names {refdir} {
    lmap f [glob -nocomplain -tails -directory $refdir *] { if {$f eq "INDEX.md"} continue; set f }
}
# words that tell how the work was organised, not what the project is; assembled here so that
# this file and its planted case (written at run time) hold none of them as written
set organisation_words [lmap w {{ses sion} {bri ef} {hel per} {the l ead} {l ead's}} { join $w "" }]

test citations-1 {the reference folder is beside the project and names its documents} -body {
    expr {[llength [reference_names $refdir]] >= 2}
} -result 1

test citations-2 {no tracked project file names a reference document by its file name} -body {
    files_naming $root [reference_names $refdir]
} -result {}

test citations-3 {planted: a file naming a reference by file name is found; one citing by title is not} -body {
    set hits [files_naming [file join $here cases citations] {made-up-reference-42.txt}]
    lmap f $hits { file tail $f }
} -result {cites_file.md}

test citations-4 {no tracked project file speaks of how the work was organised} -body {
    files_naming $root $organisation_words
} -result {}

test citations-5 {planted: the organisation words are found in a file that uses them, not in one that cites by title} -setup {
    set dir [makeDirectory citations_planted]
    file copy -force [file join $here cases citations cites_title.md] $dir
    set fh [open [file join $dir speaks_of_work.md] w]
    puts $fh "Measured in the third [lindex $organisation_words 0], as the [lindex $organisation_words 1] asked."
    close $fh
} -body {
    lmap f [files_naming $dir $organisation_words] { file tail $f }
} -cleanup { removeDirectory citations_planted } -result {speaks_of_work.md}

cleanupTests
