# mkweights.tcl: writes a weights file for the behavioural loop from ideal
# binary intervals and named departures from them.
#
#   tclsh model/mkweights.tcl -o FILE ?-bits 8? ?-full_scale 1000?
#       ?-overhead NS?          the same overhead on every capacitor of both buses
#       ?-overhead_k {NS ...}?  one overhead per k (k = 0 first), both buses
#       ?-gain_s FRACTION?      every interval of bus S times (1 + FRACTION)
#       ?-weight {BUS K NS}?    add NS to one interval (repeatable: give a list of triples)
#       ?-edge_delay_r NS? ?-edge_delay_s NS?
#       ?-comment TEXT?
#
# The ideal interval of Ck is 2^k T0 with T0 = full_scale / 2^bits. Times in ns.
namespace eval mkweights { variable HERE [file dirname [file normalize [info script]]] }
if {![namespace exists ::stb]} { source [file join $mkweights::HERE stb.tcl] }
if {![namespace exists ::weights]} { source [file join $mkweights::HERE weights.tcl] }

proc mkweights::make {opts} {
    set o [dict merge {-bits 8 -full_scale 1000 -overhead {} -overhead_k {} -gain_s 0 -weight {}
        -edge_delay_r 0 -edge_delay_s 0 -comment {}} $opts]
    set n [dict get $o -bits]
    if {![string is integer -strict $n] || $n < 2 || $n > 16} { error "bits '$n' outside 2..16" }
    set fs [::stb::ns_to_ticks [dict get $o -full_scale]]
    if {$fs % (1 << $n)} { error "full scale is not a whole number of ticks times 2^bits" }
    set W [::stb::ideal_weights $n [expr {$fs >> $n}]]
    if {[dict get $o -overhead] ne {}} {
        set x [::stb::ns_to_ticks [dict get $o -overhead]]
        dict set W oS [lrepeat $n $x]; dict set W oR [lrepeat $n $x]
    }
    if {[dict get $o -overhead_k] ne {}} {
        if {[llength [dict get $o -overhead_k]] != $n} { error "-overhead_k needs $n values" }
        set l [lmap x [dict get $o -overhead_k] {::stb::ns_to_ticks $x}]
        dict set W oS $l; dict set W oR $l
    }
    lassign [::stb::parse_rational [dict get $o -gain_s]] gn gd
    dict set W iS [lmap x [dict get $W iS] {::stb::round_half_even [expr {$x * ($gd + $gn)}] $gd}]
    foreach {bus k ns} [dict get $o -weight] {
        if {$bus ni {S R} || ![string is integer -strict $k] || $k < 0 || $k >= $n} { error "bad -weight triple '$bus $k $ns'" }
        set l [dict get $W i$bus]
        lset l $k [expr {[lindex $l $k] + [::stb::ns_to_ticks $ns]}]
        dict set W i$bus $l
    }
    dict set W dR [::stb::ns_to_ticks [dict get $o -edge_delay_r]]
    dict set W dS [::stb::ns_to_ticks [dict get $o -edge_delay_s]]
    return $W
}

proc mkweights::main {argv} {
    if {[llength $argv] % 2} { puts stderr "mkweights.tcl: options come in pairs"; return 2 }
    set opts [dict create {*}$argv]
    if {![dict exists $opts -o]} { puts stderr "mkweights.tcl: -o FILE is required"; return 2 }
    set file [dict get $opts -o]; dict unset opts -o
    foreach k [dict keys $opts] {
        if {$k ni {-bits -full_scale -overhead -overhead_k -gain_s -weight -edge_delay_r -edge_delay_s -comment}} {
            puts stderr "mkweights.tcl: unknown option '$k'"; return 2
        }
    }
    if {[catch {make $opts} W]} { puts stderr "mkweights.tcl: $W"; return 2 }
    set c [expr {[dict exists $opts -comment] ? [dict get $opts -comment] : ""}]
    set cmd "tclsh model/mkweights.tcl -o [file tail $file] [join [lmap {k v} $opts {expr {$k eq "-comment" ? [continue] : "$k [list $v]"}}] { }]"
    weights::write_file $file $W "[string trim "$c\nwritten by: $cmd"]"
    return 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mkweights::main $argv]
}
