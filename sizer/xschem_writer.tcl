# xschem_writer: read and rewrite transistor sizes (W L nf mult) in an xschem .sch file,
# leaving every other byte of the file untouched.
#
#   xschem_writer::instances text ?file?      -> dict name -> {line N first F last L sym S attrs A}
#   xschem_writer::set_attrs attrs updates    -> attrs with the values of the keys in updates replaced
#   xschem_writer::apply text sizes ?file?    -> new text (sizes: dict name -> dict of W/L/nf/mult)
#   xschem_writer::write file sizes           -> rewrites file atomically, returns the changed instances
#   xschem_writer::read_sizes file names      -> dict name -> dict {W .. L .. nf .. mult ..}
namespace eval xschem_writer {
    variable keys {W L nf mult}
}

# Scan an attribute string into {key vstart vend} triples: the value of key is the
# character range vstart..vend (inclusive, quotes included; vend = vstart-1 when empty).
# xschem attributes are key=value tokens separated by white space; a value may be a
# "..."-quoted string with backslash escapes, which can hold spaces and '='.
proc xschem_writer::tokens {attrs} {
    set out {}
    set n [string length $attrs]
    set i 0
    while {$i < $n} {
        if {[string is space [string index $attrs $i]]} { incr i; continue }
        set eq [string first = $attrs $i]
        set sp $i
        while {$sp < $n && ![string is space [string index $attrs $sp]]} { incr sp }
        if {$eq < 0 || $eq > $sp} { set i $sp; continue }  ;# a word without '=': skip it
        set key [string range $attrs $i [expr {$eq - 1}]]
        set j [expr {$eq + 1}]
        if {[string index $attrs $j] eq "\""} {
            incr j
            while {$j < $n && [string index $attrs $j] ne "\""} {
                if {[string index $attrs $j] eq "\\"} { incr j }
                incr j
            }
            incr j  ;# past the closing quote
        } else {
            while {$j < $n && ![string is space [string index $attrs $j]]} { incr j }
        }
        lappend out $key [expr {$eq + 1}] [expr {$j - 1}]
        set i $j
    }
    return $out
}

# Value of key in attrs, or the default when absent (quotes are left on).
proc xschem_writer::get {attrs key {default {}}} {
    foreach {k s e} [tokens $attrs] {
        if {$k eq $key} { return [string range $attrs $s $e] }
    }
    return $default
}

proc xschem_writer::set_attrs {attrs updates} {
    set at {}
    foreach {k s e} [tokens $attrs] {
        if {![dict exists $at $k]} { dict set at $k [list $s $e] }
    }
    set edits {}
    set tail {}
    dict for {k v} $updates {
        if {[dict exists $at $k]} {
            lappend edits [list {*}[dict get $at $k] $v]
        } else {
            append tail " $k=$v"
        }
    }
    # replace from the back so earlier offsets stay valid
    foreach ed [lsort -integer -decreasing -index 0 $edits] {
        lassign $ed s e v
        set attrs [string replace $attrs $s $e $v]
    }
    # appended keys go after the last token, before any trailing white space
    set body [string trimright $attrs]
    return $body$tail[string range $attrs [string length $body] end]
}

# Walk the records of a .sch text. A record starts at a line start and runs until
# its braces balance (info complete); a C record is the Tcl list
# C {sym} x y rot flip {attrs}. For each named C record we keep the character range
# of the attribute block's contents within text, so it can be replaced in place.
proc xschem_writer::instances {text {file <text>}} {
    set res {}
    set pos 0       ;# offset of the current line in text
    set start 0     ;# offset of the record being accumulated
    set line 0
    set rec {}
    foreach l [split $text \n] {
        incr line
        if {$rec eq {}} { set start $pos; set recline $line }
        append rec $l
        set pos [expr {$pos + [string length $l] + 1}]
        if {![info complete $rec]} { append rec \n; continue }
        set r $rec
        set rec {}
        if {[string index $r 0] ne "C" || [catch {llength $r} len] || $len != 7} continue
        set attrs [lindex $r 6]
        # the raw block ends just before the record's last close brace (lindex leaves braced text as is)
        set raw [string trimright $r]
        set last [expr {$start + [string length $raw] - 2}]
        set first [expr {$last - [string length $attrs] + 1}]
        if {[string range $text $first $last] ne $attrs} {
            error "xschem_writer: cannot locate attributes of the record at line $recline of $file"
        }
        set name [get $attrs name]
        if {$name eq {}} continue
        if {[dict exists $res $name]} {
            error "xschem_writer: instance $name appears twice in $file (lines [dict get $res $name line] and $recline)"
        }
        dict set res $name [dict create line $recline first $first last $last \
            sym [lindex $r 1] attrs $attrs]
    }
    if {$rec ne {}} { error "xschem_writer: unbalanced braces in the record at line $recline of $file" }
    return $res
}

proc xschem_writer::apply {text sizes {file <text>}} {
    variable keys
    set insts [instances $text $file]
    set edits {}
    dict for {name upd} $sizes {
        if {![dict exists $insts $name]} { error "xschem_writer: instance $name not found in $file" }
        dict for {k v} $upd {
            if {$k ni $keys} { error "xschem_writer: $name: unknown size key '$k' (expected one of $keys)" }
            if {![string is double -strict $v] || $v <= 0} {
                error "xschem_writer: $name: $k=$v is not a positive number"
            }
            if {$k in {nf mult} && ![string is entier -strict $v]} {
                error "xschem_writer: $name: $k=$v is not an integer"
            }
        }
        set i [dict get $insts $name]
        lappend edits [list [dict get $i first] [dict get $i last] [set_attrs [dict get $i attrs] $upd]]
    }
    foreach ed [lsort -integer -decreasing -index 0 $edits] {
        lassign $ed s e a
        set text [string replace $text $s $e $a]
    }
    return $text
}

# Read and write in binary-safe form: no encoding or end-of-line translation, so the
# bytes we do not touch come back exactly as they were.
proc xschem_writer::slurp {file} {
    set fh [open $file r]
    fconfigure $fh -translation binary
    set t [read $fh]
    close $fh
    return $t
}

proc xschem_writer::write {file sizes} {
    set old [slurp $file]
    set new [apply $old $sizes $file]
    set tmp $file.[pid].[clock microseconds].tmp  ;# same directory, so the rename is atomic
    if {[catch {
        set fh [open $tmp w]
        fconfigure $fh -translation binary
        puts -nonewline $fh $new
        close $fh
        file rename -force $tmp $file
    } msg opts]} {
        catch {close $fh}
        file delete -force $tmp
        return -options $opts $msg
    }
    # report the instances whose attribute block actually changed
    set a [instances $old $file]
    set b [instances $new $file]
    set changed {}
    foreach name [dict keys $sizes] {
        if {[dict get $a $name attrs] ne [dict get $b $name attrs]} { lappend changed $name }
    }
    return $changed
}

proc xschem_writer::read_sizes {file names} {
    variable keys
    set insts [instances [slurp $file] $file]
    set res {}
    foreach name $names {
        if {![dict exists $insts $name]} { error "xschem_writer: instance $name not found in $file" }
        set attrs [dict get $insts $name attrs]
        foreach k $keys {
            set v [get $attrs $k]
            if {$v ne {}} { dict set res $name $k $v }
        }
    }
    return $res
}
