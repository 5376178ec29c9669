# device widths of each chain, in um; every device is 0.15 um long
set sizes {
    phi1  {input_p 1.43 input_n 0.55 pass_p 1.0  pass_n 0.42 branch_p 0.86 branch_n 0.42 driver_p 2.86 driver_n 1.1}
    phi1a {input_p 2.6  input_n 1.0  pass_p 1.82 pass_n 0.7  branch_p 1.56 branch_n 0.6  driver_p 5.2  driver_n 2.0}
    phi2  {input_p 1.43 input_n 0.55 pass_p 1.0  pass_n 0.42 branch_p 0.86 branch_n 0.42 driver_p 2.86 driver_n 1.1}
}
set length 0.15

source [file join [file dirname [info script]] draw.tcl]
begin clkbuf

# rows: pfets above the channel with their bottom edge on y = 0, nfets below with their top edge on
# n_top; every gate contact faces the channel, sources run out to the rails
set column_pitch 2.2
set chain_pitch 11.8
set track_names {vss n b a vdd}
proc track_y {role} {
    return [expr {-1.0 - 0.6 * [lsearch $::track_names $role]}]
}
set n_top -4.2
set p_pad -0.32
set n_pad [expr {$n_top + 0.275}]
set vss_y -7.2
set vdd_y 6.1
set ring_x 18.8
set ring_top 7.7
set edge_bottom [expr {$vss_y - 0.25}]
set edge_top [expr {$ring_top + 0.25}]

# one finger, gate contact on the channel side only and without metal; the generator centres the
# cell on diffusion and contact together, so the diffusion sits 0.18 um (pfet) or 0.155 um (nfet) off
proc fet {kind width x} {
    set name [string map {. p} "${kind}_$width"]
    if {[string match p* $kind]} {
        device $name sky130_fd_pr__$kind [list w $width l $::length nf 1 guard 0 topc 0 botc 1 viagate 0]
        place $name $x [expr {$width / 2.0 - 0.18}]
    } else {
        device $name sky130_fd_pr__$kind [list w $width l $::length nf 1 guard 0 topc 1 botc 0 viagate 0]
        place $name $x [expr {$::n_top - $width / 2.0 + 0.155}]
    }
}

# track users, by track and chain
set users [dict create]
proc to_track {key role x from} {
    set y [track_y $role]
    vwire m1 $x $from $y 0.23
    via 1 $x $y
    dict lappend ::users "$key $role" $x
}

# gate contact to a metal1 landing beside the finger; side -1 lands left of the p gate, 1 right of the n gate
proc landing {x side} {
    set pad [expr {$side < 0 ? $::p_pad : $::n_pad}]
    set to [expr {$x + 0.75 * $side}]
    hwire li $x $to $pad 0.17
    via 0 $to $pad
    return $to
}

# one column: pfet over nfet on a shared gate, drains joined across the channel
proc inverter {x p_width n_width} {
    fet pfet_01v8 $p_width $x
    fet nfet_01v8 $n_width $x
    set strip [expr {$::length / 2.0 + 0.145}]
    vwire li $x $::n_pad $::p_pad 0.17
    vwire m1 [expr {$x - $strip}] $p_width $::vdd_y 0.23
    vwire m1 [expr {$x - $strip}] [expr {$::n_top - $n_width}] $::vss_y 0.23
    vwire m1 [expr {$x + $strip}] [expr {$::n_top - 0.1}] 0.1 0.23
    return [list [landing $x -1] [expr {$x + $strip}]]
}

# one chain: input inverter, always-on pass gate beside the complement branch inverter, two drivers
proc chain {name centre true complement} {
    set xs {}
    for {set k 0} {$k < 5} {incr k} {
        lappend xs [expr {$centre + ($k - 2) * $::column_pitch}]
    }
    lassign $xs input pass branch driver driver_b

    # input inverter, gate from the top edge
    lassign [inverter $input [size $name input_p] [size $name input_n]] gate drain
    stack 0 1 $gate $::p_pad
    vwire m2 $gate $::p_pad $::edge_top 0.3
    lappend ::inputs [list $name $gate]
    to_track $name n $drain 0

    # pass gate, n strip on the left and b on the right, gates tied to the opposite supplies
    fet pfet_01v8 [size $name pass_p] $pass
    fet nfet_01v8 [size $name pass_n] $pass
    set strip [expr {$::length / 2.0 + 0.145}]
    vwire m1 [expr {$pass - $strip}] [expr {$::n_top - 0.1}] 0.1 0.23
    vwire m1 [expr {$pass + $strip}] [expr {$::n_top - 0.1}] 0.1 0.23
    to_track $name n [expr {$pass - $strip}] 0
    to_track $name b [expr {$pass + $strip}] 0
    to_track $name vss [landing $pass -1] $::p_pad
    to_track $name vdd [landing $pass 1] $::n_pad

    # complement branch inverter
    lassign [inverter $branch [size $name branch_p] [size $name branch_n]] gate drain
    to_track $name n $gate $::p_pad
    to_track $name a $drain 0

    # drivers, outputs straight down to the bottom edge
    foreach x [list $driver $driver_b] role {b a} out [list $true $complement] {
        lassign [inverter $x [size $name driver_p] [size $name driver_n]] gate drain
        to_track $name $role $gate $::p_pad
        set middle [expr {$::n_top - [size $name driver_n] / 2.0}]
        via 1 $drain $middle
        vwire m2 $drain $middle $::edge_bottom 0.3
        lappend ::outputs [list $out $drain]
    }
}

set inputs {}
set outputs {}
foreach name {phi1 phi1a phi2} centre [list [expr {-$chain_pitch}] 0 $chain_pitch] \
    true {p1 p1a p2} complement {p1b p1ab p2b} {
    chain $name $centre $true $complement
}

# chain tracks; supply tracks reach the vdd drop on the left and the ring on the right
set vdd_x [expr {-$ring_x + 1.2}]
dict for {key xs} $users {
    lassign $key name role
    set y [track_y $role]
    if {$role in {vdd vss}} continue
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.3
}
foreach role {vdd vss} {
    set xs {}
    dict for {key points} $users {
        if {[lindex $key 1] eq $role} {lappend xs {*}$points}
    }
    set y [track_y $role]
    if {$role eq "vdd"} {
        hwire m2 [expr {$vdd_x - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.3
    } else {
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $ring_x $y 0.3
        via 1 $ring_x $y
    }
}

# supplies: well tap strip for vdd, substrate ring for vss
rect nwell [expr {$vdd_x - 0.45}] -0.7 [expr {-$vdd_x + 0.45}] [expr {$vdd_y + 0.6}]
tap_strip n $vdd_x [expr {-$vdd_x}] $vdd_y
tap_ring p [expr {-$ring_x}] $vss_y $ring_x $ring_top
via 1 $vdd_x $vdd_y
vwire m2 $vdd_x $edge_bottom $vdd_y 0.3

# ports in the schematic's order
pin vdd m2 $vdd_x [expr {$edge_bottom + 0.3}]
pin vss m1 [expr {$vdd_x + 2.0}] [expr {$vss_y + 0.13}]
foreach entry $inputs {
    lassign $entry net x
    pin $net m2 $x [expr {$edge_top - 0.3}]
}
foreach port {p1 p1b p1a p1ab p2 p2b} {
    foreach entry $outputs {
        lassign $entry net x
        if {$net eq $port} {pin $net m2 $x [expr {$edge_bottom + 0.3}]}
    }
}

finish clkbuf
quit -noprompt
