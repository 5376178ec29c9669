# device sizes, in um; finger is the drawn finger width. The reasons for each size stand beside its
# device in xschem/bias.sch; mn2, the vbcm diode, is 1.6 um so that the drawn stage's output common
# mode sits near vcm (failure note "Common mode of the frozen noise operating point")
set sizes {
    mirror    {l 2    finger 12  mp0 24  mp1 24  mp2 12  mp3 48}
    cascode   {l 0.5  finger 6   mp0c 12 mp1c 12 mp2c 6  mp3c 24}
    mp4       {w 6    l 0.5}
    mp4t      {w 1    l 1}
    msu2      {w 0.42 l 20}
    mn1       {w 4    l 1}
    mn2       {w 1.6  l 1}
    mn4       {w 2    l 1}
    msu1      {w 1    l 1}
    msu3      {w 1    l 1}
    dummy_n   {w 4    l 1}
    mn3       {l 0.8  finger 6   w 24}
    mn3t      {w 4    l 7}
    r0        {w 0.35 l 5}
}

source [file join [file dirname [info script]] draw.tcl]
begin bias

# width of a row of islands between its outer strips
proc span {length islands {gap 0.8}} {
    set total [expr {-$gap}]
    foreach island $islands {
        set total [expr {$total + [lindex $island 0] * [finger_pitch $length] + $gap}]
    }
    return $total
}

proc strips_of {row net} {
    set xs {}
    foreach strip [dict get $row strips] {
        if {[lindex $strip 1] eq $net} {lappend xs [lindex $strip 0]}
    }
    return $xs
}

proc gates_of {row net} {
    set xs {}
    foreach gate [dict get $row gates] {
        if {[lindex $gate 1] eq $net} {lappend xs [lindex $gate 0]}
    }
    return $xs
}

# metal1 from a strip's end out of the diffusion to height y (the row has no gate contacts on that side)
proc stub {row x y} {
    set half [expr {[dict get $row width] / 2.0 - 0.3}]
    set centre [dict get $row y]
    set end [expr {$y > $centre ? $centre + $half : $centre - $half}]
    vwire m1 $x $end [expr {$y + ($y > $centre ? 0.16 : -0.16)}] 0.26
}

# metal2 line at y through the given points, a via on each
proc line {y xs {from ""} {to ""}} {
    foreach x $xs {via 1 $x $y}
    if {$from ne ""} {lappend xs $from}
    if {$to ne ""} {lappend xs $to}
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.32
}

# gate contact tied to the strip beside it
proc tie {row finger x side} {
    set gate [lindex [dict get $row gates] $finger 0]
    set pad [dict get $row $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set edge [expr {[dict get $row y] + $sign * ([dict get $row width] / 2.0 - 0.3)}]
    rect m1 [expr {min($x, $gate)}] $edge [expr {max($x, $gate)}] [expr {$pad + $sign * 0.115}]
}

# floorplan: vdd rail on top, PMOS rows in one well, NMOS band, vss rail at the bottom;
# trunks on metal1 beyond the tap strips, outputs on the right, su, ibias and vbp on the left
set edge 23.8
set trunk [dict create vbcp 25.2 vbn 27.2 vbcm 29.2 vbcn 31.2 su -25.2 ibias -26.2 vbp -27.2]
set top 0.0
set reached [dict create]
proc reach {net y} {
    via 1 [dict get $::trunk $net] $y
    dict lappend ::reached $net $y
}
set rail [expr {$top - 0.6}]

# PMOS mirror: 12 um fingers, the OTA load's model bin, one island a unit in common-centroid
# order D A B D C D B A D, a dummy island at each end
set order {p3 pd p1 p3 p2 p3 p1 pd p3}
set islands [list {1 {vdd vdd} {dummy}}]
foreach net $order {lappend islands [list 1 [list vdd $net] {vbp}]}
lappend islands {1 {vdd vdd} {dummy}}
set mirror_l [size mirror l]
set mirror_w [size mirror finger]
set ym [expr {$rail - 1.6 - $mirror_w / 2.0}]
set mirror [mos_row pfet_01v8 $mirror_w $mirror_l 0 $ym $islands 0.8 {botc 0}]
tie $mirror 0 [lindex [dict get $mirror strips] 0 0] top
tie $mirror end [lindex [dict get $mirror strips] end 0] top
set vbp_bar [gate_bar $mirror vbp top 0]
set first [lindex [gates_of $mirror vbp] 0]
line $vbp_bar [list [expr {$first - 0.4}]] [dict get $trunk vbp]
reach vbp $vbp_bar
set x [lindex [gates_of $mirror vbp] [expr {[llength [gates_of $mirror vbp]] / 2}]]
via 1 $x $vbp_bar
vwire m2 $x $vbp_bar $top 0.32
pin vbp m2 $x [expr {$top - 0.3}]
line $ym [strips_of $mirror vdd] [expr {-$edge}] $edge
foreach x [list [expr {-$edge}] $edge] {
    via 1 $x $ym
    vwire m1 $x $ym $rail 0.34
}

# PMOS cascodes: one 6 um finger a unit in the mirror's order, with dummies on p3;
# MP4 and the triode MP4T beyond the right dummy
set cascode_l [size cascode l]
set cascode_w [size cascode finger]
set drains {pd ibias p1 vbn p2 vbcm p3 vbcn}
set islands {}
foreach net $order {
    lappend islands [list 1 [list $net [dict get $drains $net]] {vbcp}]
}
lset islands 0 {2 {p3 p3 vbcn} {dummy vbcp}}
lset islands end {2 {vbcn p3 p3} {vbcp dummy}}
set yc [expr {$ym - $mirror_w / 2.0 - 4.7 - [size cascode finger] / 2.0}]
# the row is shifted so that its source strips keep clear of the mirror's drain strips,
# because both cross the channel on metal1
set offsets {}
set start 0.0
foreach island $islands {
    set k 0
    foreach net [lindex $island 1] {
        if {[dict exists $drains $net]} {lappend offsets [expr {$start + $k * [finger_pitch $cascode_l]}]}
        incr k
    }
    set start [expr {$start + [lindex $island 0] * [finger_pitch $cascode_l] + 0.8}]
}
set half_span [expr {[span $cascode_l $islands] / 2.0}]
set drains_x [lmap strip [dict get $mirror strips] {
    if {[lindex $strip 1] eq "vdd"} continue
    lindex $strip 0
}]
set clearance 0
for {set step -200} {$step <= 200} {incr step} {
    set trial [expr {$step * 0.01}]
    set worst 1e9
    foreach offset $offsets {
        foreach x $drains_x {
            set worst [expr {min($worst, abs($trial - $half_span + $offset - $x))}]
        }
    }
    if {$worst > $clearance} {set clearance $worst; set shift $trial}
}
set cascode [mos_row pfet_01v8 $cascode_w $cascode_l $shift $yc $islands 0.8 {topc 0}]
set bottom_c [expr {$yc - $cascode_w / 2.0}]
tie $cascode 0 [lindex [dict get $cascode strips] 0 0] bottom
tie $cascode end [lindex [dict get $cascode strips] end 0] bottom

set x4 [expr {[dict get $cascode right] + 0.8 + [finger_pitch [size mp4 l]] / 2.0}]
set mp4 [mos_row pfet_01v8 [size mp4 w] [size mp4 l] $x4 [expr {$bottom_c + [size mp4 w] / 2.0}] \
    {{1 {p4 vbcp} {vbcp}}} 0.8 {topc 0}]
tie $mp4 0 [lindex [dict get $mp4 strips] 1 0] bottom
set x4t [expr {[dict get $mp4 right] + 0.8 + [finger_pitch [size mp4t l]] / 2.0}]
set mp4t [mos_row pfet_01v8 [size mp4t w] [size mp4t l] $x4t [expr {$bottom_c + [size mp4t w] / 2.0}] \
    {{1 {p4 vdd} {vbcp}}} 0.8 {topc 0}]

# channel between mirror and cascodes: mirror drains come down, cascode sources go up
set channel [dict create pd 0 p1 1 p2 2 p3 3 p4 4 vdd 5]
proc channel_y {net} {
    return [expr {$::ym - $::mirror_w / 2.0 - 0.6 - 0.7 * [dict get $::channel $net]}]
}
foreach net {pd p1 p2 p3} {
    set y [channel_y $net]
    set xs {}
    foreach x [strips_of $mirror $net] {stub $mirror $x $y; lappend xs $x}
    foreach x [strips_of $cascode $net] {stub $cascode $x $y; lappend xs $x}
    line $y $xs
}
set y [channel_y p4]
set xs {}
foreach part [list $mp4 $mp4t] {
    foreach x [strips_of $part p4] {stub $part $x $y; lappend xs $x}
}
line $y $xs
set y [channel_y vdd]
set x [lindex [strips_of $mp4t vdd] 0]
stub $mp4t $x $y
line $y [list $x $edge]
vwire m1 $edge $ym $y 0.34

# cascode drains on metal2 inside the row, out to their trunks
foreach net {ibias vbn vbcm vbcn} offset {2.0 0.7 -0.7 -2.0} {
    set y [expr {$yc + $offset}]
    set x [dict get $trunk $net]
    if {$x < 0} {line $y [strips_of $cascode $net] $x} else {line $y [strips_of $cascode $net] "" $x}
    reach $net $y
}

# cascode gates: one bar under the row, out to the vbcp trunk
set bar_c [dict get $cascode bottom]
set first [lindex [gates_of $cascode vbcp] 0]
set last [lindex [gates_of $cascode vbcp] end]
hwire m1 [expr {$first - 0.23}] [expr {$last + 0.23}] $bar_c 0.23
set x4_gate [lindex [gates_of $mp4 vbcp] 0]
hwire m1 [expr {$x4_gate - 0.23}] [expr {$x4t + 0.3}] $bar_c 0.23

# the two bars meet on metal2, over the right dummy's gate
line $bar_c [list $last $x4_gate] "" [dict get $trunk vbcp]
reach vbcp $bar_c

# start-up pull-up MSU2: gate contact on top to vss, su on the left, vdd down to the well tap
set msu2_l [size msu2 l]
set msu2_w [size msu2 w]
set ys [expr {$bar_c - 1.2}]
set msu2 [mos_row pfet_01v8 $msu2_w $msu2_l -10.0 $ys {{1 {su vdd} {vss}}} 0.8 {botc 0}]
set ntap [expr {$ys - $msu2_w / 2.0 - 1.1}]
set x [lindex [strips_of $msu2 vdd] 0]
stub $msu2 $x $ntap
set x [lindex [strips_of $msu2 su] 0]
set y [expr {$ys - 0.6}]
stub $msu2 $x $y
line $y [list $x] [dict get $trunk su]
reach su $y
set msu2_gate [lindex [gates_of $msu2 vss] 0]
via 1 $msu2_gate [dict get $msu2 top]

# well and its taps
tap_strip n [expr {-$edge}] $edge $rail
tap_strip n [expr {-$edge}] $edge $ntap
foreach x [list [expr {-$edge}] $edge] {vwire m1 $x $ntap $ym 0.34}
rect nwell [expr {-$edge - 0.8}] [expr {$ntap - 0.6}] [expr {$edge + 0.8}] $top
rect m1 [expr {-$edge - 0.17}] [expr {$rail - 0.17}] [expr {$edge + 0.17}] $top

# NMOS band, top-aligned: MN3 with its triode MN3T on the left, the L = 1 um devices on the right
set ptap [expr {$ntap - 1.6}]
set yn [expr {$ptap - 1.6}]
vwire m2 $msu2_gate [dict get $msu2 top] $ptap 0.32
via 1 $msu2_gate $ptap

set mn3_l [size mn3 l]
set mn3_w [size mn3 finger]
set units [expr {int(round([size mn3 w] / $mn3_w))}]
set strips {n3 n3}
for {set k 0} {$k < $units} {incr k} {lappend strips [expr {$k % 2 ? "n3" : "vbcn"}]}
lappend strips n3
set gates [concat dummy [lrepeat $units vbcn] dummy]
set count [llength $gates]
set x3 -8.0
set mn3 [mos_row nfet_01v8 $mn3_w $mn3_l $x3 [expr {$yn - $mn3_w / 2.0}] [list [list $count $strips $gates]] 0.8 {botc 0}]
tie $mn3 0 [lindex [dict get $mn3 strips] 0 0] top
tie $mn3 end [lindex [dict get $mn3 strips] end 0] top
set k 0
foreach strip [dict get $mn3 strips] {
    if {[lindex $strip 1] eq "vbcn"} {tie $mn3 $k [lindex $strip 0] top}
    incr k
}
set x3t [expr {[dict get $mn3 right] + 0.8 + [finger_pitch [size mn3t l]] / 2.0}]
set mn3t [mos_row nfet_01v8 [size mn3t w] [size mn3t l] $x3t [expr {$yn - [size mn3t w] / 2.0}] \
    {{1 {n3 vss} {vbcn}}} 0.8 {botc 0}]
line [expr {$yn - 2.0}] [concat [strips_of $mn3 n3] [strips_of $mn3t n3]]
set bar_n [expr {$yn + 0.275 + 0.6}]
set first [lindex [gates_of $mn3 vbcn] 0]
set last [lindex [gates_of $mn3 vbcn] end]
set half [expr {$mn3_l / 2.0 - 0.02}]
hwire m1 [expr {$first - $half}] [expr {$last + $half}] [expr {$yn + 0.275}] 0.23
set mn3t_gate [lindex [gates_of $mn3t vbcn] 0]

# L = 1 um devices, each a finger of its schematic width, dummies at both ends
set devices {
    {dummy_n {vss vss} dummy}
    {mn2 {vss vbcm} vbcm}
    {mn1 {vbn vss} vbn}
    {mn4 {vss vbcp} vbn}
    {msu3 {su vss} vbn}
    {msu1 {vss vbcp} su}
    {dummy_n {vss vss} dummy}
}
set cursor [expr {$x3t + [finger_pitch [size mn3t l]] / 2.0 + 1.6}]
set parts {}
foreach entry $devices {
    lassign $entry name strips gate
    set w [size $name w]
    set pitch [finger_pitch [size $name l]]
    set part [mos_row nfet_01v8 $w [size $name l] [expr {$cursor + $pitch / 2.0}] [expr {$yn - $w / 2.0}] \
        [list [list 1 $strips [list $gate]]] 0.8 {botc 0}]
    lappend parts [list $name $part]
    set cursor [expr {$cursor + $pitch + 0.8}]
}
proc part {index} {return [lindex $::parts $index 1]}

# dummies and diodes tied at the gate
tie [part 0] 0 [lindex [dict get [part 0] strips] 0 0] top
tie [part 6] 0 [lindex [dict get [part 6] strips] 1 0] top
tie [part 1] 0 [lindex [dict get [part 1] strips] 1 0] top
tie [part 2] 0 [lindex [dict get [part 2] strips] 0 0] top

# vbn bar over MN1, MN4 and MSU3, out to its trunk
set xs {}
foreach index {2 3 4} {
    set x [lindex [dict get [part $index] gates] 0 0]
    lappend xs $x
    rect m1 [expr {$x - 0.2}] [expr {$yn + 0.275}] [expr {$x + 0.2}] $bar_n
}
hwire m1 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $bar_n 0.3
line $bar_n [list [lindex $xs end]] "" [dict get $trunk vbn]
reach vbn $bar_n

# vbcm from MN2's gate, vbcn from its bar, above the band
set x [lindex [dict get [part 1] gates] 0 0]
via 1 $x [expr {$yn + 0.275}]
vwire m2 $x [expr {$yn + 0.275}] [expr {$yn + 1.6}] 0.32
line [expr {$yn + 1.6}] {} $x [dict get $trunk vbcm]
reach vbcm [expr {$yn + 1.6}]
foreach x [list $last $mn3t_gate] {
    via 1 $x [expr {$yn + 0.275}]
    vwire m2 $x [expr {$yn + 0.275}] [expr {$yn + 2.3}] 0.32
}
line [expr {$yn + 2.3}] {} $last [dict get $trunk vbcn]
reach vbcn [expr {$yn + 2.3}]

# su: MSU3's drain and MSU1's gate, out to the left; vbcp: MN4's and MSU1's drains, out to the right
set x [lindex [dict get [part 5] gates] 0 0]
via 1 $x [expr {$yn + 0.275}]
vwire m2 $x [expr {$yn + 0.275}] [expr {$yn - 0.25}] 0.32
line [expr {$yn - 0.25}] [list [lindex [dict get [part 4] strips] 0 0]] [dict get $trunk su] $x
reach su [expr {$yn - 0.25}]
line [expr {$yn - 0.75}] [list [lindex [dict get [part 3] strips] 1 0] [lindex [dict get [part 5] strips] 1 0]] \
    "" [dict get $trunk vbcp]
reach vbcp [expr {$yn - 0.75}]

# poly resistor R0 on the left: ibias on the upper head, vbp on the lower
set r0 [device r0 sky130_fd_pr__res_high_po_0p35 [list w [size r0 w] l [size r0 l] guard 0]]
set xr -19.0
set yr [expr {$yn - 3.75}]
place $r0 $xr $yr
set head [expr {[size r0 l] / 2.0 + 1.0}]
line [expr {$yr + $head + 0.7}] [list $xr] [dict get $trunk ibias]
reach ibias [expr {$yr + $head + 0.7}]
line [expr {$yr - $head - 0.3}] [list $xr] [dict get $trunk vbp]
reach vbp [expr {$yr - $head - 0.3}]

# sources to the bottom rail
set bottom [expr {$yn - 9.2}]
foreach part [concat [list $mn3t] [lmap entry $parts {lindex $entry 1}]] {
    foreach x [strips_of $part vss] {stub $part $x $bottom}
}
tap_strip p [expr {-$edge}] $edge $ptap
tap_strip p [expr {-$edge}] $edge $bottom
foreach x [list [expr {-$edge}] $edge] {vwire m1 $x $bottom $ptap 0.34}
rect m1 [expr {-$edge - 0.17}] [expr {$bottom - 0.25}] [expr {$edge + 0.17}] $bottom

# trunks; the outputs leave on metal2 at the top edge, ibias at the bottom edge
foreach net {vbcp vbn vbcm vbcn} {dict lappend reached $net [expr {$top - 0.6}]}
dict lappend reached ibias [expr {$bottom + 0.2}]
dict for {net ys} $reached {
    set x [dict get $trunk $net]
    vwire m1 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] 0.34
}
foreach net {vbcp vbn vbcm vbcn} {
    set x [dict get $trunk $net]
    via 1 $x [expr {$top - 0.6}]
    vwire m2 $x [expr {$top - 0.6}] $top 0.32
    pin $net m2 $x [expr {$top - 0.3}]
}
set x [dict get $trunk ibias]
via 1 $x [expr {$bottom + 0.2}]
vwire m2 $x [expr {$bottom - 0.25}] [expr {$bottom + 0.2}] 0.32
pin ibias m2 $x [expr {$bottom - 0.1}]
pin vdd m1 -4.0 [expr {$top - 0.1}]
pin vss m1 0 [expr {$bottom - 0.1}]

finish bias
quit -noprompt
