# device sizes, in um; units are the single fingers that the matched devices are drawn as
set sizes {
    input      {w 16  l 0.5  units 4}
    tail       {w 4   l 1    units 2}
    diode      {w 4   l 1    units 4}
    cross      {w 2   l 1    units 2}
    latch_tail {w 4   l 0.15 units 2}
    latch_in   {w 2   l 0.3}
    regen      {w 1   l 0.15}
    reset      {w 0.5 l 0.15}
    nand       {w 1   l 0.15}
}

source [file join [file dirname [info script]] draw.tcl]
begin comparator

proc unit_width {device} {
    return [expr {double([size $device w]) / [size $device units]}]
}

# two blocks, each a row of pfets and a row of nfets facing a channel of metal2 tracks:
# the preamplifier with its pfets above the channel, the latch with its pfets below
set blocks {
    preamp {p_edge 0.0  p_side below n_edge -5.0 n_side above first -1.0 step -0.6 pitch 2.7}
    latch  {p_edge 3.3  p_side above n_edge 9.5  n_side below first 4.3  step 0.6  pitch 2.2}
}
# o1 and o2 keep the x track between them, next to the middle of the latch channel
set tracks {
    preamp {pap 0 pam 1 tail 2 inm 3 inp 4 vbn 5}
    latch  {pap 0 pam 0 latch_tail 1 o1 2 x1 3 x2 3 set 3 reset 3 o2 4 d 5 db 6 clkb 7}
}
set vdd_y 1.65
set ring_x 20.4
set ring_bottom -10.0
set ring_top 12.5
set edge_bottom [expr {$ring_bottom - 0.25}]
set edge_top [expr {$ring_top + 0.25}]

proc block {name key} {
    return [dict get $::blocks $name $key]
}
proc track_y {name net} {
    return [expr {[block $name first] + [block $name step] * [dict get $::tracks $name $net]}]
}

# one finger with its gate contact on the channel side only and without metal; the generator centres
# the cell on diffusion and contact together, so the diffusion sits 0.18 um (pfet) or 0.155 um (nfet) off
proc fet {kind width length x edge side} {
    set shift [expr {[string match p* $kind] ? 0.18 : 0.155}]
    set reach [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set name [string map {. p} "${kind}_${width}_${length}_$side"]
    if {$side eq "below"} {
        device $name sky130_fd_pr__$kind [list w $width l $length nf 1 guard 0 topc 0 botc 1 viagate 0]
        place $name $x [expr {$edge + $width / 2.0 - $shift}]
        return [list [expr {$edge - $reach}] [expr {$edge + $width}]]
    }
    device $name sky130_fd_pr__$kind [list w $width l $length nf 1 guard 0 topc 1 botc 0 viagate 0]
    place $name $x [expr {$edge - $width / 2.0 + $shift}]
    return [list [expr {$edge + $reach}] [expr {$edge - $width}]]
}

# a terminal reaches its track on metal1 and drops a via; the track is drawn over all its users.
# Risers and tracks are drawn at minimum width to keep the latch nodes light.
set users [dict create]
proc riser {name net x from} {
    set y [track_y $name $net]
    vwire m1 $x $from $y 0.14
    via 1 $x $y
    dict lappend ::users "$name $net" $x
}

proc landing {x to pad} {
    hwire li $x $to $pad 0.17
    via 0 $to $pad
}

# one column: device lists are {kind width length gate left right}, either may be empty;
# supply strips run out to the rail behind their row, the rest into the channel
proc column {name x p n} {
    set pads {}
    foreach device [list $p $n] type {p n} supply {vdd vss} {
        if {$device eq ""} {lappend pads {}; continue}
        lassign $device kind width length gate left right
        set edge [block $name ${type}_edge]
        lassign [fet $kind $width $length $x $edge [block $name ${type}_side]] pad outer
        set strip [expr {$length / 2.0 + 0.145}]
        foreach net [list $left $right] offset [list -$strip $strip] {
            set sx [expr {$x + $offset}]
            if {$net eq $supply} {
                set to [expr {$type eq "p" ? $::vdd_y : ([block $name n_side] eq "above" ? $::ring_bottom : $::ring_top)}]
                vwire m1 $sx $outer $to 0.23
            } else {
                riser $name $net $sx $edge
            }
        }
        lappend pads [list $gate $pad $strip]
    }
    lassign $pads p_gate n_gate
    if {$p_gate ne ""} {
        lassign $p_gate net pad strip
        set to [expr {$x - $strip - 0.55}]
        landing $x $to $pad
        riser $name $net $to $pad
    }
    if {$n_gate ne ""} {
        lassign $n_gate net pad strip
        set to [expr {$x + $strip + 0.55}]
        landing $x $to $pad
        riser $name $net $to $pad
    }
}

proc column_x {name count index} {
    return [expr {($index - ($count - 1) / 2.0) * [block $name pitch]}]
}

# preamplifier: loads and input pair in common centroid along the row, a shorted dummy at each end;
# the tail's two units sit on the axis
set diode [list pfet_01v8_lvt [unit_width diode] [size diode l]]
set cross [list pfet_01v8_lvt [unit_width cross] [size cross l]]
set input [list nfet_01v8 [unit_width input] [size input l]]
set tail [list nfet_01v8 [unit_width tail] [size tail l]]
set loads [dict create \
    A [concat $diode {pam vdd pam}] B [concat $diode {pap vdd pap}] \
    C [concat $cross {pap vdd pam}] D [concat $cross {pam vdd pap}] \
    P [concat $diode {pap pap pap}] M [concat $diode {pam pam pam}] - {}]
set pair [dict create \
    A [concat $input {inp pam tail}] B [concat $input {inm pap tail}] \
    T [concat $tail {vbn vss tail}] X [concat $input {tail tail tail}] - {}]
set load_order {P A B C D B A A B D C B A M}
set pair_order {- X A B B A T T A B B A X -}
set count [llength $load_order]
for {set k 0} {$k < $count} {incr k} {
    column preamp [column_x preamp $count $k] \
        [dict get $loads [lindex $load_order $k]] [dict get $pair [lindex $pair_order $k]]
}

# latch and set-reset latch, mirrored about the axis with the latch tail's two units on it
set regen_n [list nfet_01v8 [size regen w] [size regen l]]
set regen_p [list pfet_01v8 [size regen w] [size regen l]]
set reset_p [list pfet_01v8 [size reset w] [size reset l]]
set nand_p [list pfet_01v8 [size nand w] [size nand l]]
set nand_n [list nfet_01v8 [size nand w] [size nand l]]
set latch_tail [list nfet_01v8 [unit_width latch_tail] [size latch_tail l]]
set latch_columns [list \
    [concat $nand_p {db vdd d}] [concat $nand_n {db set d}] \
    [concat $nand_p {o1 vdd d}] [concat $nand_n {o1 set vss}] \
    [concat $reset_p {clkb vdd x1}] [list nfet_01v8 [size latch_in w] [size latch_in l] pap latch_tail x1] \
    [concat $regen_p {o2 vdd o1}] [concat $regen_n {o2 x1 o1}] \
    [concat $reset_p {clkb vdd o1}] [concat $latch_tail {clkb latch_tail vss}] \
    [concat $reset_p {clkb vdd o2}] [concat $latch_tail {clkb latch_tail vss}] \
    [concat $regen_p {o1 vdd o2}] [concat $regen_n {o1 x2 o2}] \
    [concat $reset_p {clkb vdd x2}] [list nfet_01v8 [size latch_in w] [size latch_in l] pam latch_tail x2] \
    [concat $nand_p {o2 vdd db}] [concat $nand_n {o2 reset vss}] \
    [concat $nand_p {d vdd db}] [concat $nand_n {d reset db}]]
set count [expr {[llength $latch_columns] / 2}]
for {set k 0} {$k < $count} {incr k} {
    column latch [column_x latch $count $k] [lindex $latch_columns [expr {2 * $k}]] [lindex $latch_columns [expr {2 * $k + 1}]]
}

# pins and side links, each with the point where its track ends
set side_x 19.3
set input_x 14.0
set output_x 11.6
set extra [dict create \
    "preamp pap" [expr {-$side_x}] "preamp pam" $side_x "latch pap" [expr {-$side_x}] "latch pam" $side_x \
    "preamp inp" [expr {-$input_x}] "preamp inm" $input_x "latch d" [expr {-$output_x}] "latch db" $output_x]
dict for {key x} $extra {
    dict lappend users $key $x
}
dict for {key xs} $users {
    lassign $key name net
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [track_y $name $net] 0.14
}
vwire m2 [expr {-$side_x}] [expr {[track_y preamp pap] - 0.15}] [expr {[track_y latch pap] + 0.15}] 0.3
vwire m2 $side_x [expr {[track_y preamp pam] - 0.15}] [expr {[track_y latch pam] + 0.15}] 0.3
vwire m2 [expr {-$input_x}] $edge_bottom [expr {[track_y preamp inp] + 0.15}] 0.3
vwire m2 $input_x $edge_bottom [expr {[track_y preamp inm] + 0.15}] 0.3
set vbn_x [lindex [lsort -real [dict get $users "preamp vbn"]] 0]
vwire m2 $vbn_x $edge_bottom [track_y preamp vbn] 0.3
vwire m2 [expr {-$output_x}] [expr {[track_y latch d] - 0.15}] $edge_top 0.3
vwire m2 $output_x [expr {[track_y latch db] - 0.15}] $edge_top 0.3
set clkb_x [lindex [lsort -real [dict get $users "latch clkb"]] 1]
vwire m2 $clkb_x [track_y latch clkb] $edge_top 0.3
set clk_x [expr {-$clkb_x}]
vwire m2 $clk_x [expr {$edge_top - 1.0}] $edge_top 0.3

# supplies: well tap strip for vdd between the blocks, substrate ring for vss; vdd leaves upwards
# on metal1 beside the latch and crosses the ring on metal2
set vdd_x -14.0
rect nwell -18.8 -0.7 18.8 4.0
tap_strip n -18.3 18.3 $vdd_y
tap_ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
vwire m1 $vdd_x $vdd_y [expr {$ring_top - 0.8}] 0.3
via 1 $vdd_x [expr {$ring_top - 0.8}]
vwire m2 $vdd_x [expr {$ring_top - 0.8}] $edge_top 0.3

pin vdd m2 $vdd_x [expr {$edge_top - 0.3}]
pin vss m1 14.0 [expr {$ring_top + 0.13}]
pin inp m2 [expr {-$input_x}] [expr {$edge_bottom + 0.3}]
pin inm m2 $input_x [expr {$edge_bottom + 0.3}]
pin clk m2 $clk_x [expr {$edge_top - 0.3}]
pin clkb m2 $clkb_x [expr {$edge_top - 0.3}]
pin d m2 [expr {-$output_x}] [expr {$edge_top - 0.3}]
pin db m2 $output_x [expr {$edge_top - 0.3}]
pin vbn m2 $vbn_x [expr {$edge_bottom + 0.3}]

finish comparator
quit -noprompt
