# track_hold.tcl: writes track_hold.spice, the schematic of the fourth
# attempt at the reference (cells/reference/README.md, "How the design was
# reached"): the loop kept always on at a 24th of its current, the bias
# lines of the outputs tracking the core's through transmission gates while
# EN is low and held while EN is high. A schematic only: not laid out, not
# signed off, not the cell; kept so that the next attempt starts from what
# was measured. Usage: tclsh track_hold.tcl ?KEY=VALUE ...? (the defaults
# are the sizes the README's figures were read on).
#
# What each key sets (W and L in µm):
#   nr lr wr   the triode nfet that degenerates the loop: nr pieces in
#              series, each W=wr L=lr
#   nd ld wd   the VREF diode: nd pieces in series, gates at VREF
#   nrep wrep lrep wfrac  the replica that takes back the switch-on kick on
#              PB: nrep pfets W=wrep L=lrep, plus one of W=wfrac, their
#              tied source and drain driven from 0 to VDD by EN
#   ns2        the start-up pull-up: ns2 pfets W=0.42 L=20 in series, gate
#              at VREF
#   cw         the MIM capacitor on VREF (to VSS), W = L = cw
#   cwb cwc    the MIM capacitors on the held lines PB and PBC (to VDD),
#              W = L = cwb and cwc
array set P {
    nr 35 lr 19.78 wr 1.375
    nd 53 ld 19.92 wd 1.2
    nrep 6 wrep 2 lrep 8 wfrac 0.6
    ns2 20 cw 30 cwb 70 cwc 70 wtg 0.42
}
foreach a $argv { lassign [split $a =] k v; set P($k) $v }
set out {}
proc dev {name d g s b type W L {extra ""}} {
    upvar out out
    lappend out [string trimright "X$name $d $g $s $b sky130_fd_pr__${type}_01v8 W=$W L=$L $extra"]
}
# a series stack: n pieces of W x L from d to s, all gates on g
proc stack {name type d g s b W L n} {
    upvar out out
    for {set k 1} {$k <= $n} {incr k} {
        set a [expr {$k == 1 ? $d : "${name}_[expr {$k - 1}]"}]
        set z [expr {$k == $n ? $s : "${name}_$k"}]
        lappend out "X${name}_$k $a $g $z $b sky130_fd_pr__${type}_01v8 W=$W L=$L"
    }
}
lappend out "* track_hold.spice: written by track_hold.tcl ([join [lmap k [lsort [array names P]] {set x "$k=$P($k)"}] { }]); do not edit"
lappend out ".subckt reference_th EN VREF PB PBC IBK1 IBK2 VDD VSS"
lappend out "* EN inverted (enb) and buffered (enk, the replica's drive)"
dev IP enb EN VDD VDD pfet 0.42 0.15
dev IN enb EN VSS VSS nfet 0.42 0.15
dev IP2 enk enb VDD VDD pfet 0.84 0.15
dev IN2 enk enb VSS VSS nfet 0.42 0.15
lappend out "* the loop, always on: every length of the EN-gated cell times 24 (pieces of at most 20 um)"
stack M1 nfet n1 n1 VSS VSS 4 19.2 10
stack M2 nfet d2c n1 s VSS 8 16 3
dev M2C pbk VREF d2c VSS nfet 2 6
stack R nfet s VREF VSS VSS $P(wr) $P(lr) $P(nr)
stack D nfet VREF VREF VSS VSS $P(wd) $P(ld) $P(nd)
stack P2 pfet x2 pbk VDD VDD 2 19.2 10
dev C2 pbk pbck x2 VDD pfet 0.5 12
stack P1 pfet x1 pbk VDD VDD 2 19.2 10
dev C1 n1 pbck x1 VDD pfet 0.5 12
stack P3 pfet x3 pbk VDD VDD 2 19.2 10
dev C3 VREF pbck x3 VDD pfet 0.5 12
stack PB pfet pbck pbck VDD VDD 0.42 19.2 20
stack NB nfet pbck n1 VSS VSS 1 16 3
lappend out "* start-up (not finished: its pull-up has its gate at VREF; no start-up bench yet)"
dev S1 pbk st VSS VSS nfet 0.42 8
dev S1B pbck st VSS VSS nfet 0.42 8
dev S3 st VREF VSS VSS nfet 1 2
stack S2 pfet st VREF VDD VDD 0.42 20 $P(ns2)
lappend out "* the outputs' bias lines: tracking the core while EN is low, held while EN is high"
dev TPN PB enb pbk VSS nfet $P(wtg) 0.15
dev TPP PB EN pbk VDD pfet $P(wtg) 0.15
dev TCN PBC enb pbck VSS nfet $P(wtg) 0.15
dev TCP PBC EN pbck VDD pfet $P(wtg) 0.15
lappend out "* the replica on PB"
for {set k 1} {$k <= $P(nrep)} {incr k} { dev RK$k enk PB enk VDD pfet $P(wrep) $P(lrep) }
if {$P(wfrac) > 0} { dev RKF enk PB enk VDD pfet $P(wfrac) $P(lrep) }
lappend out "* the comparator legs: units on the held PB, their drains pulled to VDD and cut off while EN is low"
foreach i {1 2} {
    dev L$i y$i PB VDD VDD pfet 6 8 nf=3
    dev U$i y$i EN VDD VDD pfet 0.42 0.15
    dev W$i z$i enb y$i VDD pfet 1 0.15
    dev K$i IBK$i PBC z$i VDD pfet 6 2 nf=3
}
lappend out "* MIM on VREF and on the held lines"
lappend out "XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 W=$P(cw) L=$P(cw) MF=1"
lappend out "XCB PB VDD sky130_fd_pr__cap_mim_m3_1 W=$P(cwb) L=$P(cwb) MF=1"
lappend out "XCC PBC VDD sky130_fd_pr__cap_mim_m3_1 W=$P(cwc) L=$P(cwc) MF=1"
lappend out ".ends reference_th"
set f [open [file join [file dirname [file normalize [info script]]] track_hold.spice] w]
puts $f [join $out \n]
close $f
