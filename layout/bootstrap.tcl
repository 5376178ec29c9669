# device sizes, in um
set sizes {
    switch     {w 20  l 0.15 fingers 4}
    boost_cap  {w 20}
    bottom_n   {w 2   l 0.15}
    recharge   {w 6   l 0.15}
    gate_p     {w 0.6 l 0.15}
    tie_n      {w 2   l 0.15}
    control_p  {w 1   l 0.15}
    control_n  {w 0.6 l 0.15}
    input_n    {w 8   l 0.15 fingers 2}
    hold_cap   {w 2}
    discharge  {w 2   l 0.15}
    lower_cap  {w 3}
    lower_p    {w 2   l 0.15}
}

source [file join [file dirname [info script]] draw.tcl]
begin bootstrap

# MIM with its capacitor centred at x y; the generator centres the unit 0.73 um to the right
proc mim {key x y} {
    set width [size $key w]
    set name [format "mim_%d" [grid $width]]
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $width l $width]
    place $name [expr {$x + 0.73}] $y
}

# channel tracks on metal1 between the rows, reached by metal2 from the devices
set tracks {gate bot ctl clkb clk vdd lower top}
set track_base 10.0
set track_pitch 0.6
set users [dict create]

set row_n 6.6
set row_p 18.5
set tap_n 2.2
set tap_p 22.7
set height 48.5

# main switch and the lvt input device, vin strapped to the left edge and vout down to the pin
set switch_row [mos_row nfet_01v8_lvt [expr {double([size switch w]) / [size switch fingers]}] [size switch l] 5.5 $row_n \
    {{4 {vin vout vin vout vin} {gate gate gate gate}}}]
set input_row [mos_row nfet_01v8_lvt [expr {double([size input_n w]) / [size input_n fingers]}] [size input_n l] 8.0 $row_n \
    {{2 {vin bot vin} {gate gate}}}]
set vin_x 0.3
set vout_x 3.5
set bot_x 10.0
strap $switch_row vin [expr {$row_n + 1.5}] 0.5 $vin_x 8.48
strap $input_row vin [expr {$row_n + 1.5}]
strap $switch_row vout [expr {$row_n - 1.5}] 0.5 $vout_x
strap $input_row bot [expr {$row_n - 1.0}] 0.5 "" $bot_x
vwire m2 $vin_x [expr {$row_n + 1.25}] $height 0.6
vwire m2 $vout_x 0 [expr {$row_n - 1.35}] 0.3
drop bot $bot_x [expr {$row_n - 1.0}]

# gate bars on both sides at equal heights, joined beside the input device
set gate_low 3.2
set join_x 9.2
foreach row [list $switch_row $input_row] {
    gate_bar $row gate top [expr {[track gate] - [dict get $row top]}]
    gate_bar $row gate bottom [expr {[dict get $row bottom] - $gate_low}]
}
hwire m1 4.6 $join_x [track gate] 0.3
hwire m1 4.6 $join_x $gate_low 0.3
vwire m1 $join_x $gate_low [track gate] 0.3
dict lappend users gate 4.6

# NMOS row: clock inverter with its bottom rail, then the gate discharge stack
set m2 [single nfet_01v8 bottom_n 12.0 $row_n]
set m5 [single nfet_01v8 tie_n 14.4 $row_n]
set m7 [single nfet_01v8 control_n 16.8 $row_n]
set m9 [single nfet_01v8 discharge 20.0 $row_n]
set m10 [single nfet_01v8 discharge 22.4 $row_n]
set m11 [single nfet_01v8 discharge 24.8 $row_n]
foreach device [list $m2 $m5 $m7 $m9 $m10 $m11] {grow_pad $device bottom}
strip_tie $m2 $m5
strip_tie $m5 $m7
strip_tie $m9 $m10
strip_tie $m10 $m11
foreach {device net} [list $m2 clkb $m5 gate $m7 clk $m9 top $m10 vdd $m11 clkb] {
    drop $net [dict get $device x] [gate_via $device top]
}
via 1 13.2 $row_n
drop bot 13.2 $row_n
via 1 15.6 $row_n
drop ctl 15.6 $row_n
strip_via $m7 right 18.0
drop bot 18.0 $row_n
strip_via $m9 left 19.0
drop gate 19.0 $row_n
via 1 23.6 $row_n
drop lower 23.6 $row_n
strip_via $m2 left 11.0
vwire m2 11.0 $tap_n $row_n 0.3
via 1 11.0 $tap_n
set vss_x 25.8
strip_via $m11 right $vss_x
vwire m2 $vss_x 0 $row_n 0.3
via 1 $vss_x $tap_n

# PMOS row: recharge and gate devices in the well on top, clocked devices in the vdd well
set m3 [single pfet_01v8 recharge 6.0 $row_p]
set m4 [single pfet_01v8 gate_p 8.4 $row_p]
set m12 [single pfet_01v8 lower_p 13.0 $row_p]
set m6 [single pfet_01v8 control_p 15.4 $row_p]
foreach device [list $m3 $m4 $m12 $m6] {grow_pad $device top}
strip_tie $m3 $m4
strip_tie $m12 $m6
foreach {device net} [list $m3 gate $m4 ctl $m12 clkb $m6 clk] {
    drop $net [dict get $device x] [gate_via $device bottom]
}
strip_via $m3 left 5.0
drop vdd 5.0 $row_p
strip_via $m4 right 9.4
drop gate 9.4 $row_p
strip_via $m12 left 12.0
drop lower 12.0 $row_p
strip_via $m6 right 16.3
drop ctl 16.3 $row_p
set top_x 7.2
via 1 $top_x $row_p
drop top $top_x $row_p
via 1 14.2 $row_p
drop vdd 14.2 $row_p

# boost capacitor above the rows; its top plate leaves down to the well tap, its bottom plate to bot
set boost_x 13.5
set boost_y 35.1
mim boost_cap $boost_x $boost_y
set edge [expr {$boost_y - [size boost_cap w] / 2.0}]
rect m4 [expr {$top_x - 0.3}] [expr {$edge - 2.1}] [expr {$top_x + 0.3}] [expr {$edge + 0.2}]
stack 2 3 $top_x [expr {$edge - 1.8}]
vwire m2 $top_x $row_p [expr {$edge - 1.8}] 0.3
via 1 $top_x $tap_p
rect m3 17.7 [expr {$edge - 0.95}] 18.3 $edge
via 2 18.0 [expr {$edge - 0.65}]
vwire m2 18.0 [track bot] [expr {$edge - 0.65}] 0.3

# ctl hold capacitor beside it, bottom plate joined to the boost capacitor's on metal3,
# top plate out upwards and round the right-hand side
set hold_x 28.5
set hold_y 32.5
mim hold_cap $hold_x $hold_y
rect m3 25.0 32.0 27.5 33.0
set edge [expr {$hold_y + [size hold_cap w] / 2.0}]
rect m4 27.9 [expr {$edge - 0.2}] 28.5 [expr {$edge + 2.1}]
stack 2 3 28.2 [expr {$edge + 1.8}]
set ctl_x 34.5
path m2 0.3 28.2 [expr {$edge + 1.8}] $ctl_x [expr {$edge + 1.8}] $ctl_x [track ctl]
via 1 $ctl_x [track ctl]
dict lappend users ctl $ctl_x

# lower's capacitor under it, bottom plate to vss at the right-hand side
set damp_x 28.5
set damp_y 27.0
mim lower_cap $damp_x $damp_y
set edge [expr {$damp_y - [size lower_cap w] / 2.0}]
rect m4 27.9 [expr {$edge - 2.1}] 28.5 [expr {$edge + 0.2}]
stack 2 3 28.2 [expr {$edge - 1.8}]
vwire m2 28.2 [track lower] [expr {$edge - 1.8}] 0.3
via 1 28.2 [track lower]
dict lappend users lower 28.2
rect m3 29.3 [expr {$edge - 0.95}] 29.9 $edge
via 2 29.6 [expr {$edge - 0.65}]
path m2 0.3 29.6 [expr {$edge - 0.65}] 33.5 [expr {$edge - 0.65}] 33.5 $tap_n
via 1 33.5 $tap_n

# clock and supply pins come up from the bottom edge to their tracks
set pin_x {clkb 27.8 clk 29.8 vdd 31.8}
dict for {net x} $pin_x {
    vwire m2 $x 0 [track $net] 0.3
    via 1 $x [track $net]
    dict lappend users $net $x
}

dict for {net xs} $users {
    hwire m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [track $net] 0.3
}

# taps: substrate strip under the NMOS row, a well tap above each PMOS group
tap_strip p 2.5 33.5 $tap_n
tap_strip n 5.0 9.4 $tap_p
tap_strip n 12.0 16.4 $tap_p
via 1 14.2 $tap_p
vwire m2 14.2 $row_p $tap_p 0.3
rect nwell 4.3 14.6 9.9 23.25
rect nwell 11.3 14.6 17.0 23.25

pin vdd m2 31.8 0.3
pin vss m2 $vss_x 0.3
pin vin m2 $vin_x [expr {$height - 0.3}]
pin vout m2 $vout_x 0.3
pin clk m2 29.8 0.3
pin clkb m2 27.8 0.3

finish bootstrap
quit -noprompt
