# weights.tcl: the plain weights file of the behavioural loop, read strictly
# and written back. The format (model/README.md, "Weights file"):
#
#   # comment; a '#' after the fields starts a comment too; blank lines skipped
#   format uxbal-weights 1
#   bits 8                   integer 2..16
#   unit ns                  every time below is in ns (the only unit)
#   full_scale 1000          T, the full-scale range, for the done-edge row
#   interval S <k> <time>    bus S, capacitor Ck: start to threshold (> 0)
#   interval R <k> <time>    bus R, the same
#   overhead S <k> <time>    Ck on S: threshold to the next start on S (>= 0)
#   overhead R <k> <time>
#   edge_delay R <time>      leading edge of TIn to R's first start (>= 0)
#   edge_delay S <time>      trailing edge to S's first start (>= 0)
#
# Every line is required exactly once (interval and overhead for every
# k = 0 .. bits-1 on both buses); any other line, a duplicate, a missing line,
# a number that does not parse or a negative time is an error naming the file
# and line. Nothing is defaulted.

if {![namespace exists ::stb]} { source [file join [file dirname [file normalize [info script]]] stb.tcl] }
namespace eval weights {}

proc weights::fail {file lineno msg} {
    error "$file:[expr {$lineno ? $lineno : {}}] $msg"
}

proc weights::parse {text {file "weights"}} {
    set seen [dict create]
    set vals [dict create]
    set lineno 0
    foreach raw [split $text \n] {
        incr lineno
        set l [string trim [lindex [split $raw #] 0]]
        if {$l eq ""} { continue }
        set f [regexp -all -inline {\S+} $l]
        set key [lindex $f 0]
        switch -- $key {
            format {
                if {$f ne {format uxbal-weights 1}} { fail $file $lineno "unknown format line '$l' (expected 'format uxbal-weights 1')" }
                set id format
            }
            bits {
                if {[llength $f] != 2 || ![regexp {^[0-9]+$} [lindex $f 1]]} { fail $file $lineno "bits line of the wrong form: '$l'" }
                set b [::stb::dec_int [lindex $f 1]]
                if {$b < 2 || $b > 16} { fail $file $lineno "bits $b outside 2..16" }
                set id bits; dict set vals bits $b
            }
            unit {
                if {$f ne {unit ns}} { fail $file $lineno "unit line '$l': the only unit is ns" }
                set id unit
            }
            full_scale {
                if {[llength $f] != 2} { fail $file $lineno "full_scale line of the wrong form: '$l'" }
                set id full_scale; dict set vals full_scale [time_of $file $lineno [lindex $f 1] positive]
            }
            interval - overhead {
                if {[llength $f] != 4 || [lindex $f 1] ni {S R} || ![regexp {^[0-9]+$} [lindex $f 2]]} {
                    fail $file $lineno "$key line of the wrong form: '$l' (expected '$key S|R <k> <time>')"
                }
                set k [::stb::dec_int [lindex $f 2]]
                set id [list $key [lindex $f 1] $k]
                dict set vals $id [time_of $file $lineno [lindex $f 3] [expr {$key eq "interval" ? "positive" : "nonneg"}]]
            }
            edge_delay {
                if {[llength $f] != 3 || [lindex $f 1] ni {S R}} { fail $file $lineno "edge_delay line of the wrong form: '$l'" }
                set id [list edge_delay [lindex $f 1]]
                dict set vals $id [time_of $file $lineno [lindex $f 2] nonneg]
            }
            default { fail $file $lineno "line of unknown form: '$l'" }
        }
        if {[dict exists $seen $id]} { fail $file $lineno "'$id' given twice (first on line [dict get $seen $id])" }
        dict set seen $id $lineno
    }
    foreach id {format bits unit full_scale} {
        if {![dict exists $seen $id]} { fail $file 0 "no '$id' line" }
    }
    set n [dict get $vals bits]
    set W [dict create bits $n full_scale [dict get $vals full_scale]]
    foreach key {interval overhead} short {i o} {
        foreach bus {S R} {
            set l {}
            for {set k 0} {$k < $n} {incr k} {
                if {![dict exists $vals [list $key $bus $k]]} { fail $file 0 "no '$key $bus $k' line" }
                lappend l [dict get $vals [list $key $bus $k]]
            }
            dict set W $short$bus $l
        }
    }
    foreach bus {S R} {
        if {![dict exists $vals [list edge_delay $bus]]} { fail $file 0 "no 'edge_delay $bus' line" }
        dict set W d$bus [dict get $vals [list edge_delay $bus]]
    }
    # a capacitor index beyond bits-1
    foreach id [dict keys $seen] {
        if {[lindex $id 0] in {interval overhead} && [lindex $id 2] >= $n} {
            fail $file [dict get $seen $id] "capacitor index [lindex $id 2] beyond bits-1 = [expr {$n - 1}]"
        }
    }
    return $W
}

proc weights::time_of {file lineno s sense} {
    if {[catch {::stb::ns_to_ticks $s} t]} { fail $file $lineno "time '$s' does not parse" }
    if {$t < 0 || [string match -* $s]} { fail $file $lineno "time '$s' is negative" }
    switch -- $sense {
        positive { if {$t <= 0} { fail $file $lineno "time '$s' must be greater than 0" } }
        nonneg   { if {$t < 0}  { fail $file $lineno "time '$s' is negative" } }
    }
    return $t
}

proc weights::read_file {path} {
    if {![file exists $path]} { error "$path: no such weights file" }
    set f [open $path r]; fconfigure $f -encoding utf-8
    set t [read $f]; close $f
    return [parse $t $path]
}

# Writes a weights dict as a file (times exact, in ns).
proc weights::format_text {W {comment ""}} {
    set n [dict get $W bits]
    set out ""
    foreach c [split $comment \n] { if {$c ne ""} { append out "# $c\n" } }
    append out "format uxbal-weights 1\nbits $n\nunit ns\n"
    append out "full_scale [::stb::ticks_to_ns [dict get $W full_scale]]\n"
    foreach key {interval overhead} short {i o} {
        foreach bus {S R} {
            for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
                append out "$key $bus $k [::stb::ticks_to_ns [lindex [dict get $W $short$bus] $k]]\n"
            }
        }
    }
    foreach bus {R S} { append out "edge_delay $bus [::stb::ticks_to_ns [dict get $W d$bus]]\n" }
    return $out
}
proc weights::write_file {path W {comment ""}} {
    file mkdir [file dirname $path]
    set f [open $path w]; fconfigure $f -encoding utf-8
    puts -nonewline $f [format_text $W $comment]; close $f
}
