# The ports of a cell's GDS, read in plain Tcl (sourced by batch.tcl).
#
# Why: Magic's `gds read` (8.3.629) decides which labels are ports, and in
# what order, from the order of the elements in the stream. A label-purpose
# box that comes before its text makes Magic turn that label into a port, and
# port indices follow the order in which the elements come. Magic writes each
# plain label drawn with an area as its text followed by a box on the label
# purpose (69/5 under the internal net labels here); KLayout writes all the
# boxes of a layer/datatype before its texts. So a GDS read and written back
# unchanged by KLayout gave every label as a port, numbered in file order.
# The order of the elements carries no meaning in GDS and differs from writer
# to writer, so the flow takes neither the ports nor their order from it.
#
# What the flow uses instead, from the GDS alone (never from the schematic):
#   which labels are ports: the pin texts. Pin purposes are the GDS
#     layer/datatype pairs that the kit's Magic tech file
#     ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, cifinput style sky130)
#     reads with `labels ... port` (met1 68/16, met2 69/16, ...: datatype 16).
#     A pin text is a TEXT element of the top structure on a pin purpose, or
#     on a label purpose (68/5, 69/5, ...) with its point inside (edges
#     included) a pin-purpose box of the same Magic layer. Every other text is
#     a plain label, whatever its element order.
#   the port order: each pin text carries its port index as a GDS property
#     of the TEXT element, attribute 61 (flow::PORT_PROP), value the index in
#     decimal. flow/gds.tcl adds it to the GDS Magic writes, from Magic's own
#     port indices (the `port make IDX` of the drawing). KLayout keeps element
#     properties when it reads and writes a GDS; if a writer drops them, the
#     GDS no longer says the port order and the sign-off steps fail.

namespace eval flow {
    variable PORT_PROP 61
}

# A GDS II 8-byte real (excess-64, base 16) at byte OFF of D
proc flow::gds_real {d off} {
    binary scan $d @${off}cu b0
    binary scan $d @${off}Wu w
    set m [expr {$w & 0x00FFFFFFFFFFFFFF}]
    set e [expr {($b0 & 0x7F) - 64}]
    set v [expr {double($m) * pow(16.0, $e - 14)}]
    return [expr {($b0 & 0x80) ? -$v : $v}]
}

# The label and pin layers of the kit's Magic tech file (cifinput, style
# sky130): a dict "LAYER DATATYPE" -> {kind magic_layers}, kind "port" for a
# layer read with `labels NAME port`, "label" for the other `labels` layers;
# magic_layers the Magic layers whose `layer` block holds those `labels`.
# Errors if the file or the section cannot be read.
proc flow::label_layers {} {
    variable label_layers_cache
    if {[info exists label_layers_cache]} { return $label_layers_cache }
    set tech [file join [flow::pdk] libs.tech magic sky130A.tech]
    if {![file exists $tech]} { error "Magic tech file missing: $tech" }
    set in 0; set style ""; set cur ""
    array set kind {}; array set mlayer {}; array set calma {}
    foreach line [split [flow::read_file $tech] \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $l]
        set k [lindex $w 0]
        if {!$in} { if {$l eq "cifinput"} { set in 1 }; continue }
        if {$k eq "end"} break
        if {$k eq "style"} {
            if {$style ne ""} break   ;# only the first style (sky130)
            set style [lindex $w 1]; continue
        }
        switch -- $k {
            layer - templayer { set cur [lindex $w 1] }
            labels {
                foreach n [split [lindex $w 1] ,] {
                    if {![info exists mlayer($n)] || $cur ni $mlayer($n)} { lappend mlayer($n) $cur }
                    set kind($n) [expr {[lindex $w 2] eq "port" ? "port" : "label"}]
                }
            }
            calma {
                foreach dt [split [lindex $w 3] ,] { lappend calma([lindex $w 1]) [list [lindex $w 2] $dt] }
            }
        }
    }
    if {$style ne "sky130"} { error "no cifinput style sky130 in $tech" }
    set out [dict create]
    foreach n [array names kind] {
        if {![info exists calma($n)]} continue
        foreach ld $calma($n) { dict set out $ld [list $kind($n) $mlayer($n)] }
    }
    set np [llength [lsearch -all -index 0 [dict values $out] port]]
    if {$np == 0} { error "no pin layers (labels ... port) found in $tech" }
    set label_layers_cache $out
    return $out
}

# Reads the top structure CELL of a GDS: returns a dict with
#   dbu    the database unit in µm
#   texts  a list of {layer texttype x y string props endel} (x y in database
#          units; props a dict attribute -> value; endel the byte offset of
#          the element's ENDEL record)
#   boxes  a list of {layer datatype x1 y1 x2 y2}: the bounding box of every
#          BOUNDARY and BOX element
# Errors if the file cannot be parsed or has no structure CELL.
proc flow::gds_top {path cell} {
    set why [flow::gds_check $path $cell]
    if {$why ne ""} { error $why }
    set f [open $path rb]; set d [read $f]; close $f
    set n [string length $d]
    set i 0; set str ""; set dbu ""; set texts {}; set boxes {}; set el ""
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucucu len type dt
        set p [expr {$i + 4}]; set plen [expr {$len - 4}]
        switch -- $type {
            3  { set dbu [expr {[flow::gds_real $d [expr {$p + 8}]] * 1e6}] }
            6  { set str [string trimright [string range $d $p [expr {$i + $len - 1}]] \0] }
            8 - 45 { set el box; set lay ""; set typ ""; set xy {} }
            12 { set el text; set lay ""; set typ ""; set xy {}; set s ""; set props [dict create]; set attr "" }
            9 - 10 - 11 - 21 { set el other }
            13 { binary scan $d @${p}S lay }
            14 - 22 - 46 { binary scan $d @${p}S typ }
            16 { binary scan $d @${p}I[expr {$plen / 4}] xy }
            25 { set s [string trimright [string range $d $p [expr {$i + $len - 1}]] \0] }
            43 { binary scan $d @${p}S attr }
            44 { if {$el eq "text"} { dict set props $attr [string trimright [string range $d $p [expr {$i + $len - 1}]] \0] } }
            17 {
                if {$str eq $cell} {
                    if {$el eq "text"} {
                        lappend texts [list $lay $typ [lindex $xy 0] [lindex $xy 1] $s $props $i]
                    } elseif {$el eq "box" && [llength $xy] >= 4} {
                        set xs {}; set ys {}
                        foreach {x y} $xy { lappend xs $x; lappend ys $y }
                        lappend boxes [list $lay $typ [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                                       [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                    }
                }
                set el ""
            }
            4 { break }
        }
        incr i $len
    }
    if {$dbu eq "" || $dbu <= 0} { error "GDS [flow::rel $path] has no UNITS record" }
    return [dict create dbu $dbu texts $texts boxes $boxes]
}

# 1 if the lists A and B share an element
proc flow::meet {a b} {
    foreach x $a { if {$x in $b} { return 1 } }
    return 0
}

# The pin texts of CELL's GDS (see the top of this file): a list of
# {name x_um y_um index endel}, index "" where the text carries no port index.
# Raises an error for a pin-purpose box that holds no text (a port with no
# name), and for a text that carries a port index but is not a pin text.
proc flow::gds_pin_texts {path cell} {
    variable PORT_PROP
    set ll [flow::label_layers]
    set top [flow::gds_top $path $cell]
    set dbu [dict get $top dbu]
    set pinboxes {}
    foreach b [dict get $top boxes] {
        lassign $b lay dt x1 y1 x2 y2
        if {[dict exists $ll "$lay $dt"] && [lindex [dict get $ll "$lay $dt"] 0] eq "port"} {
            lappend pinboxes [list [lindex [dict get $ll "$lay $dt"] 1] $x1 $y1 $x2 $y2 0]
        }
    }
    set out {}; set bad {}
    foreach t [dict get $top texts] {
        lassign $t lay tt x y s props endel
        set pin 0
        if {[dict exists $ll "$lay $tt"]} {
            lassign [dict get $ll "$lay $tt"] kind ml
            if {$kind eq "port"} { set pin 1 }
            set k 0
            foreach pb $pinboxes {
                lassign $pb bml x1 y1 x2 y2
                if {[flow::meet $bml $ml] && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                    set pin 1; lset pinboxes $k 5 1
                }
                incr k
            }
        }
        set idx [expr {[dict exists $props $PORT_PROP] ? [dict get $props $PORT_PROP] : ""}]
        if {$pin} {
            lappend out [list $s [expr {$x * $dbu}] [expr {$y * $dbu}] $idx $endel]
        } elseif {$idx ne ""} {
            lappend bad "text $s on $lay/$tt at ([expr {$x * $dbu}], [expr {$y * $dbu}]) carries a port index but is on no pin"
        }
    }
    foreach pb $pinboxes {
        lassign $pb ml x1 y1 x2 y2 used
        if {!$used} { lappend bad "a pin box of $ml at ([expr {$x1 * $dbu}], [expr {$y1 * $dbu}]) holds no text" }
    }
    if {[llength $bad]} { error "GDS [flow::rel $path]: [join [lrange $bad 0 3] {; }]" }
    return $out
}

# The ports of CELL's GDS: {problem ports}, ports a list of {name index x_um
# y_um}, one for every pin text, sorted by index; problem "" or why the GDS
# does not say its ports (no pin text, a pin text without a port index, an
# index that is not a positive integer, one name with two indices, two names
# with one index).
proc flow::gds_ports {path cell} {
    variable PORT_PROP
    if {[catch {flow::gds_pin_texts $path $cell} pins]} { return [list $pins {}] }
    if {![llength $pins]} { return [list "GDS [flow::rel $path] has no pin text in $cell (no ports)" {}] }
    set bad {}; set ports {}
    array set idx_of {}; array set name_of {}
    foreach p $pins {
        lassign $p name x y idx
        if {$idx eq ""} {
            lappend bad "pin $name at ($x, $y) carries no port index (GDS property $PORT_PROP)"
            continue
        }
        if {![string is integer -strict $idx] || $idx < 1} { lappend bad "pin $name has port index '$idx'"; continue }
        if {[info exists idx_of($name)] && $idx_of($name) != $idx} { lappend bad "pin $name has port indices $idx_of($name) and $idx" }
        if {[info exists name_of($idx)] && $name_of($idx) ne $name} { lappend bad "port index $idx on pins $name_of($idx) and $name" }
        set idx_of($name) $idx; set name_of($idx) $name
        lappend ports [list $name $idx $x $y]
    }
    if {[llength $bad]} { return [list "GDS [flow::rel $path]: [join [lrange $bad 0 3] {; }]" {}] }
    return [list "" [lsort -integer -index 1 $ports]]
}

# Writes the port index of every pin text of CELL's GDS into the file, as
# the text's property PORT_PROP (replacing none: a pin text that already
# carries one is an error). INDEX is a dict name -> index (Magic's ports).
# Returns "" or why not (a pin text that is no port of INDEX, a port of INDEX
# with no pin text).
proc flow::gds_mark_ports {path cell index} {
    variable PORT_PROP
    if {[catch {flow::gds_pin_texts $path $cell} pins]} { return $pins }
    set bad {}; set at {}; set named {}
    foreach p $pins {
        lassign $p name x y idx endel
        if {$idx ne ""} { lappend bad "pin $name already carries a port index"; continue }
        if {![dict exists $index $name]} { lappend bad "pin text $name at ($x, $y) is no port of the drawing"; continue }
        lappend at [list $endel [dict get $index $name]]
        lappend named $name
    }
    dict for {name idx} $index {
        if {$name ni $named} { lappend bad "port $name (index $idx) has no pin text in the GDS" }
    }
    if {[llength $bad]} { return "GDS [flow::rel $path]: [join [lrange $bad 0 3] {; }]" }
    set f [open $path rb]; set d [read $f]; close $f
    set out ""; set from 0
    foreach a [lsort -integer -index 0 $at] {
        lassign $a endel idx
        set v $idx
        if {[string length $v] % 2} { append v \0 }
        append out [string range $d $from [expr {$endel - 1}]]
        append out [binary format SccS 6 43 2 $PORT_PROP]
        append out [binary format Scc [expr {4 + [string length $v]}] 44 6]$v
        set from $endel
    }
    append out [string range $d $from end]
    set f [open $path wb]; puts -nonewline $f $out; close $f
    return ""
}

# Magic Tcl lines that make the ports of the loaded top cell those of PORTS
# (flow::gds_ports): every label stops being a port, then the label under
# each pin text's point becomes a port with the index the GDS carries (a
# second text of the same name gets the same index); then one line
# `GDS_PORT INDEX NAME` for every port Magic has, and `GDS_PORTS_DONE`.
proc flow::magic_port_lines {ports} {
    set l [list {set n 0} \
        {while {[set i [port first]] >= 0 && [incr n] < 100000} { port $i remove }}]
    set seen {}
    foreach p $ports {
        lassign $p name idx x y
        lappend l [format {box %.4fum %.4fum %.4fum %.4fum} [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]]
        if {$name in $seen} { lappend l "port make" } else { lappend l "port make $idx"; lappend seen $name }
    }
    lappend l {set i [port first]; set n 0} \
        {while {$i >= 0 && [incr n] < 100000} { puts "GDS_PORT $i [port $i name]"; set i [port $i next] }} \
        {puts GDS_PORTS_DONE} {select top cell}
    return [join $l \n]
}
