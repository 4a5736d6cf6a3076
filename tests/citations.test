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
# words that tell how the work was organised, not what the project is
set organisation_words {session brief helper {the lead} {lead's}}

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

test citations-4 {no tracked project file speaks of sessions, briefs, helpers or the lead} -body {
    files_naming $root $organisation_words
} -result {tests/cases/citations/speaks_of_work.md tests/citations.test}

test citations-5 {planted: the organisation words are found in a file that uses them, not in one that cites by title} -body {
    lmap f [files_naming [file join $here cases citations] $organisation_words] { file tail $f }
} -result {speaks_of_work.md}

cleanupTests
