# placement of the blocks, in um: origin x y and orientation (h is mirrored left to right)
set blocks {
    core        {cell core       x 0       y 0       orient ""}
    comparator  {cell comparator x 0       y 82.88   orient ""}
    clkbuf      {cell clkbuf     x 0       y 122.58  orient ""}
    refsw_p     {cell refsw      x -42.35  y 115.0   orient ""}
    refsw_m     {cell refsw      x 42.35   y 115.0   orient h}
    boot_p      {cell bootstrap  x -80.16  y 115.0   orient ""}
    boot_m      {cell bootstrap  x 80.16   y 115.0   orient h}
    bias        {cell bias       x 0       y -146.5  orient ""}
}

# the stage's nets on each block's ports
set nets {
    comparator  {inp botp inm botm clk p1a clkb p1ab d d db db vbn vbn vdd vdd_switch vss vss}
    clkbuf      {p1 p1 p1b p1b p1a p1a p1ab p1ab p2 p2 p2b p2b vdd vdd_switch vss vss}
    refsw_p     {plate botp refhi refp reflo refm en p2 enb p2b sel d selb db vdd vdd_switch vss vss}
    refsw_m     {plate botm refhi refp reflo refm en p2 enb p2b sel db selb d vdd vdd_switch vss vss}
    boot_p      {vout botp clk p1 clkb p1b vdd vdd_switch vss vss}
    boot_m      {vout botm clk p1 clkb p1b vdd vdd_switch vss vss}
}

# outline of the stage
set edge_left -94.6
set edge_right 94.6
set edge_top 167.0
set edge_bottom -189.0

source [file join [file dirname [info script]] draw.tcl]
begin tayres
addpath build/layout

# a block's port labels from its .mag file, in um: name {layer x y}
proc ports {cell} {
    set ports [dict create]
    set file [open build/layout/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] ne "rlabel"} continue
        dict set ports [lindex $line end] [list [lindex $line 1] \
            [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
    }
    close $file
    return $ports
}

# a port of a placed block in the stage's coordinates
proc at {block port} {
    set entry [dict get $::blocks $block]
    lassign [dict get $::labels [dict get $entry cell] $port] layer x y
    if {[dict get $entry orient] eq "h"} {set x [expr {-$x}]}
    return [list [expr {[dict get $entry x] + $x}] [expr {[dict get $entry y] + $y}]]
}

set labels [dict create]
dict for {block entry} $blocks {
    set cell [dict get $entry cell]
    if {![dict exists $labels $cell]} {dict set labels $cell [ports $cell]}
    box values [grid [dict get $entry x]] [grid [dict get $entry y]] \
        [grid [dict get $entry x]] [grid [dict get $entry y]]
    getcell $cell child 0 0 {*}[dict get $entry orient]
}

# channel between the comparator and the switch row: one metal3 line a net, metal2 drops from the
# blocks above and below, metal4 trunks down both sides of the core to its global lines; vcm parts
# p1a from its complement, and the clocks are ordered by the phase in which they switch
set channel {
    vdd_switch {y 97.0  width 1.0}
    vss        {y 98.6  width 1.0}
    d          {y 100.0 width 0.5}
    db         {y 101.5 width 0.5}
    p1a        {y 103.0 width 0.5}
    vcm        {y 104.5 width 0.5}
    p1ab       {y 106.0 width 0.5}
    p1         {y 107.5 width 0.5}
    p1b        {y 109.0 width 0.5}
    p2b        {y 110.5 width 0.5}
    p2         {y 112.0 width 0.5}
}

# the core's global lines, top down, and the trunks that feed them, inner to outer on each side:
# p1a and p1ab reach both gate banks by mirrored paths of equal length, while the core's lines
# carry phi1 and phi2 across from one side. The trunks run 230 um beside each other, so they sit
# 2.5 um apart, with vcm between p1a and p1ab; at 1 um apart, all on both sides, p1a took 60 fF
# from p1ab and 47 fF from p2.
set global_nets {p1 p2 p1a p1ab p1b p2b vcm vbcm}
set trunks {-1 {p1a vcm p1ab p1 p1b} 1 {p1a vcm p1ab p2b p2}}
proc global_y {net} {
    return [expr {-129.915 - 0.9 * [lsearch $::global_nets $net]}]
}
proc global_end {net} {
    return [expr {70.9 + 0.9 * [lsearch $::global_nets $net]}]
}
proc trunk_x {side net} {
    return [expr {$side * (79.0 + 2.5 * [lsearch [dict get $::trunks $side] $net])}]
}
set vss_x 91.5
set vbn_x 94.0
set vdd_x -94.0

# the bottom-plate buses, mirrored about the axis, and the comparator's bias line above them,
# which spans the width so that both buses see the same neighbour
set bus_y 70.5
set vbn_y 71.7

# users of each channel line: x of each drop or trunk
set users [dict create]
proc use {net x} {
    dict lappend ::users $net $x
}

# drops from the switch row and the comparator to the lines and buses
foreach block {comparator clkbuf refsw_p refsw_m boot_p boot_m} {
    foreach {port net} [dict get $nets $block] {
        lassign [at $block $port] x y
        if {$net in {refp refm}} continue
        set layer [lindex [dict get $labels [dict get $blocks $block cell] $port] 0]
        if {$layer eq "metal1"} {via 1 $x $y}
        if {$net in {botp botm}} {
            set target $bus_y
        } elseif {$net eq "vbn"} {
            set target $vbn_y
        } else {
            set target [dict get $channel $net y]
        }
        vwire m2 $x $y $target 0.3
        via 2 $x $target
        if {$net ni {botp botm vbn}} {use $net $x}
    }
}

# clock and vcm trunks, from the channel to the core's global lines
dict for {side names} $trunks {
    foreach net $names {
        set x [trunk_x $side $net]
        set low [global_y $net]
        set high [dict get $channel $net y]
        hwire m3 [expr {$side * ([global_end $net] - 0.5)}] $x $low 0.4
        via 3 $x $low
        vwire m4 $x $low $high 0.6
        via 3 $x $high
        use $net $x
    }
}

# bottom plates: core exits at the top edge onto the buses, which the drops above reach
foreach net {botp botm} {
    lassign [at core $net] x y
    vwire m4 $x $y $bus_y 0.6
    via 3 $x $bus_y
    set far [lindex [at [expr {$net eq "botp" ? "boot_p" : "boot_m"}] vout] 0]
    hwire m3 [expr {min($x, $far) - 0.25}] [expr {max($x, $far) + 0.25}] $bus_y 0.6
}

# references: a line each over the switch row, drops to both reference switches
set header {refp 145.0 refm 147.0}
dict for {net y} $header {
    set xs {}
    foreach block {refsw_p refsw_m} {
        foreach {port name} [dict get $nets $block] {
            if {$name ne $net} continue
            lassign [at $block $port] x from
            vwire m2 $x $from $y 0.3
            via 2 $x $y
            lappend xs $x
        }
    }
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.5
    set x [tcl::mathfunc::min {*}$xs]
    vwire m2 $x $y $edge_top 0.3
    pin $net m2 $x [expr {$edge_top - 0.3}]
}

# inputs and clocks straight up to the top edge
foreach {port block net} {vin boot_p inp vin boot_m inm phi1 clkbuf phi1 phi1a clkbuf phi1a phi2 clkbuf phi2} {
    lassign [at $block $port] x y
    vwire m2 $x $y $edge_top 0.3
    pin $net m2 $x [expr {$edge_top - 0.3}]
}

# vcm from the top edge down the gap between clkbuf and the inm reference switch
set vcm_x 21.1
vwire m4 $vcm_x [dict get $channel vcm y] $edge_top 0.6
via 3 $vcm_x [dict get $channel vcm y]
use vcm $vcm_x
pin vcm m4 $vcm_x [expr {$edge_top - 0.3}]

# the comparator's bit leaves on the left edge
use d [expr {$edge_left + 0.25}]
pin d m3 [expr {$edge_left + 0.3}] [dict get $channel d y]

# switch-row supplies: vdd down the left side to its pin, vss down the right side
use vdd_switch $vdd_x
use vss $vss_x
via 3 $vdd_x [dict get $channel vdd_switch y]
via 3 $vss_x [dict get $channel vss y]

# channel lines
dict for {net xs} $users {
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] \
        [dict get $channel $net y] [dict get $channel $net width]
}

# comparator bias: its line over the buses, fed by a trunk up the right side from the bias generator
hwire m3 [expr {-$vbn_x - 0.3}] [expr {$vbn_x + 0.3}] $vbn_y 0.5
via 3 $vbn_x $vbn_y

# under the core: its metal4 exits turn onto metal3 jogs, one height a net, and meet the bias
# generator's metal2 pins; the outputs turn outwards round the bias generator to the bottom edge
set jogs {outp -139.0 outm -139.0 vbp -140.0 vbcn -141.0 vbcp -142.0 vbn -143.0 vdd -144.0 vss -145.0}
set output_x 40.0
dict for {net y} $jogs {
    lassign [at core $net] x top
    vwire m4 $x $top $y 0.6
    via 3 $x $y
    switch $net {
        outp - outm {
            set far [expr {$net eq "outp" ? -$output_x : $output_x}]
            hwire m3 [expr {min($x, $far) - 0.25}] [expr {max($x, $far) + 0.25}] $y 0.5
            via 3 $far $y
            vwire m4 $far $y $edge_bottom 0.6
            pin $net m4 $far [expr {$edge_bottom + 0.3}]
        }
        vdd {
            lassign [at bias vdd] bx by
            stack 1 1 $bx $by
            vwire m2 $bx $by $y 0.3
            via 2 $bx $y
            hwire m3 [expr {$vdd_x - 0.3}] [expr {$x + 0.25}] $y 0.5
        }
        vss {
            hwire m3 [expr {$x - 0.25}] [expr {$vss_x + 0.3}] $y 0.5
            via 3 $vss_x $y
        }
        default {
            lassign [at bias $net] bx by
            vwire m2 $bx $by $y 0.3
            via 2 $bx $y
            set reach [expr {$net eq "vbn" ? $vbn_x + 0.3 : max($x, $bx) + 0.25}]
            hwire m3 [expr {min($x, $bx) - 0.25}] $reach $y 0.5
        }
    }
}
via 3 $vbn_x [dict get $jogs vbn]
vwire m4 $vbn_x [dict get $jogs vbn] $vbn_y 0.6

# vbcm straight up from the bias generator to the core's global line
lassign [at bias vbcm] x y
vwire m2 $x $y [global_y vbcm] 0.3
via 2 $x [global_y vbcm]

# supplies: the switch row's vdd rail and the core's meet only at the vdd pin on the left edge;
# vss runs down the right side to the bias generator's substrate rail
set vdd_y [dict get $jogs vdd]
vwire m4 $vdd_x $vdd_y [dict get $channel vdd_switch y] 0.6
via 3 $vdd_x $vdd_y
hwire m4 $edge_left [expr {$vdd_x + 0.3}] $vdd_y 0.6
pin vdd m4 [expr {$edge_left + 0.3}] $vdd_y

lassign [at bias vss] x y
stack 1 2 $x $y
hwire m3 [expr {$x - 0.25}] [expr {$vss_x + 0.3}] $y 0.5
via 3 $vss_x $y
vwire m4 $vss_x $y [dict get $channel vss y] 0.6
hwire m4 [expr {$vss_x - 0.3}] $edge_right [dict get $jogs vss] 0.6
pin vss m4 [expr {$edge_right - 0.3}] [dict get $jogs vss]

# bench current from the bottom edge
lassign [at bias ibias] x y
vwire m2 $x $edge_bottom $y 0.3
pin ibias m2 $x [expr {$edge_bottom + 0.3}]

# label the ports in the schematic's order, write the stage with its blocks and its abstract view
cellname rename parts tayres
load tayres -silent
property FIXED_BBOX "[grid $edge_left] [grid $edge_bottom] [grid $edge_right] [grid $edge_top]"
set order {inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias vdd vss}
set index 1
foreach name $order {
    foreach entry $pins {
        lassign $entry label layer x y
        if {$label ne $name} continue
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        label $label c $layer
        port make $index
        incr index
    }
}

# names of the nets between the blocks, so that the extraction carries the schematic's names
set names [list botp metal3 -20.0 $bus_y botm metal3 20.0 $bus_y vbn metal3 30.0 $vbn_y \
    vbp metal3 -14.0 [dict get $jogs vbp] vbcn metal3 10.0 [dict get $jogs vbcn] \
    vbcp metal3 16.0 [dict get $jogs vbcp] vbcm metal2 [lindex [at bias vbcm] 0] -138.0]
foreach net {db p1 p1b p1a p1ab p2 p2b} {
    lappend names $net metal3 0.0 [dict get $channel $net y]
}
foreach {name layer x y} $names {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

set home [pwd]
cd $out
save tayres
gds write tayres
lef write tayres -hide
cd $home
quit -noprompt
