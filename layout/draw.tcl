# shared drawing procedures of the layout scripts, in um
# a script sources this, calls begin, draws into the cell parts and ends with finish NAME

set out build/layout

proc begin {name} {
    file mkdir $::out
    file delete -force $::out/$name.mag $::out/$name.gds
    load parts -silent
    snap internal
    tech unlock *
}

# a size from the table at the top of the script
proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    erase $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# path through corner points, each leg horizontal or vertical
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set k 0} {$k + 3 < [llength $args]} {incr k 2} {
        lassign [lrange $args $k [expr {$k + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# each cut level with its metals, pad sizes on them and the cut area
set cuts {
    0 {lower li upper m1 pads {0.25 0.29} cut mcon size 0.17}
    1 {lower m1 upper m2 pads {0.32 0.32} cut via1 size 0.26}
    2 {lower m2 upper m3 pads {0.38 0.5} cut via2 size 0.28}
    3 {lower m3 upper m4 pads {0.5 0.44} cut via3 size 0.32}
    4 {lower m4 upper m5 pads {1.3 1.6} cut via4 size 1.18}
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    set spec [dict get $::cuts $level]
    lassign [dict get $spec pads] low high
    square [dict get $spec lower] $x $y $low
    square [dict get $spec upper] $x $y $high
    square [dict get $spec cut] $x $y [dict get $spec size]
}

# cuts from level first to level last at one point (0 is li to m1)
proc stack {first last x y} {
    for {set level $first} {$level <= $last} {incr level} {
        via $level $x $y
    }
}

# port labels go on after flattening
set pins {}
proc pin {name layer x y} {
    lappend ::pins [list $name $layer $x $y]
}

# kit devices: each size is drawn once by the kit's generator into a cell of its own,
# placed as instances, and the whole is flattened at the end
proc device {name kind parameters} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
        load parts -silent
    }
    return $name
}

proc place {name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $name child 0 0
}

# MOS rows: islands of fingers from one generator cell each, strips and gates named by net
proc finger_pitch {length} {
    if {$length < 0.26} {return 0.48}
    return [expr {$length + 0.29}]
}

# with a gate contact on one side only the generator centres the whole device, not its channel,
# so the channel's offset is measured and taken out
set centres [dict create]
proc channel_centre {name kind} {
    if {![dict exists $::centres $name]} {
        load $name -silent
        box values -100000 -100000 100000 100000
        select clear
        select area [string range $kind 0 3]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load parts -silent
        dict set ::centres $name [expr {($y1 + $y2) / 400.0}]
    }
    return [dict get $::centres $name]
}

# options are extra generator options (for example botc 0 for gate contacts on one side only); a row
# with options takes them into its cells' names and is placed by its channel's centre
proc mos_row {kind width length x y islands {gap 0.8} {options {}}} {
    set pitch [finger_pitch $length]
    set total [expr {-$gap}]
    foreach island $islands {
        set total [expr {$total + [lindex $island 0] * $pitch + $gap}]
    }
    set pad [expr {$width / 2.0 + ([string match *pfet* $kind] ? 0.32 : 0.275)}]
    set row [dict create x $x y $y width $width length $length pitch $pitch \
        top [expr {$y + $pad}] bottom [expr {$y - $pad}] strips {} gates {} \
        left [expr {$x - $total / 2.0}] right [expr {$x + $total / 2.0}]]
    set start [expr {$x - $total / 2.0}]
    set suffix [expr {[llength $options] ? "_[string map {" " ""} $options]" : ""}]
    foreach island $islands {
        lassign $island fingers strips gates
        set name [string map {. p} "${kind}_${width}_${length}_$fingers$suffix"]
        device $name sky130_fd_pr__$kind [concat [list w $width l $length nf $fingers guard 0] $options]
        set centre [expr {[llength $options] ? [channel_centre $name $kind] : 0}]
        place $name [expr {$start + $fingers * $pitch / 2.0}] [expr {$y - $centre}]
        for {set k 0} {$k <= $fingers} {incr k} {
            dict lappend row strips [list [expr {$start + $k * $pitch}] [lindex $strips $k]]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            dict lappend row gates [list [expr {$start + ($k + 0.5) * $pitch}] [lindex $gates $k]]
        }
        set start [expr {$start + $fingers * $pitch + $gap}]
    }
    return $row
}

# metal2 bus over a row at height y, with a via on every strip of the net
proc strap {row net y {width 0.5} {from ""} {to ""}} {
    set xs {}
    foreach strip [dict get $row strips] {
        lassign $strip x name
        if {$name ne $net} continue
        via 1 $x $y
        lappend xs $x
    }
    if {$from eq ""} {set from [tcl::mathfunc::min {*}$xs]}
    if {$to eq ""} {set to [tcl::mathfunc::max {*}$xs]}
    hwire m2 [expr {min($from, [tcl::mathfunc::min {*}$xs]) - 0.16}] \
        [expr {max($to, [tcl::mathfunc::max {*}$xs]) + 0.16}] $y $width
}

# metal1 bar joining the gate contacts of one net on one side; offset 0 runs through the pads
proc gate_bar {row net side {offset 0.6} {from ""} {to ""}} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [dict get $row $side]
    set length [dict get $row length]
    set half [expr {max($length / 2.0 - 0.02, 0.145)}]
    set bar [expr {$pad + $sign * $offset}]
    set xs {}
    foreach gate [dict get $row gates] {
        lassign $gate x name
        if {$name ne $net} continue
        lappend xs $x
        if {$offset > 0} {
            set stub [expr {min($half, 0.2)}]
            rect m1 [expr {$x - $stub}] $pad [expr {$x + $stub}] $bar
        }
    }
    if {$from eq ""} {set from [expr {[tcl::mathfunc::min {*}$xs] - $half}]}
    if {$to eq ""} {set to [expr {[tcl::mathfunc::max {*}$xs] + $half}]}
    hwire m1 $from $to $bar [expr {$offset > 0 ? 0.3 : 0.23}]
    return $bar
}

# dummy finger: gate contact on the given side shorted to the strip beside it
proc tie_dummy {row finger strip side} {
    set gate [lindex [dict get $row gates] $finger 0]
    set x [lindex [dict get $row strips] $strip 0]
    set pad [dict get $row $side]
    set edge [expr {[dict get $row y] + ($side eq "top" ? 1 : -1) * ([dict get $row width] / 2.0 - 0.3)}]
    rect m1 [expr {min($x, $gate)}] $edge [expr {max($x, $gate)}] [expr {$pad + ($side eq "top" ? 0.115 : -0.115)}]
}

# tap ring on metal1: kind p (vss, substrate) or n (vdd, in the well)
proc tap_ring {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {layer width} [list $diffusion 0.5 li 0.33 m1 0.34] {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

# straight tap strip, horizontal
proc tap_strip {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    hwire $diffusion [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y 0.5
    hwire li [expr {$x1 - 0.165}] [expr {$x2 + 0.165}] $y 0.33
    hwire m1 [expr {$x1 - 0.17}] [expr {$x2 + 0.17}] $y 0.34
    hwire $contact [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] $y 0.17
    hwire mcon [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] $y 0.17
}


# channel tracks on metal1 between rows of small devices: the script sets tracks (the nets in order),
# track_base and track_pitch; drop takes a device's terminal down on metal2 to its net's track and
# records the x in users, from which the script draws each track's length
proc track {net} {
    return [expr {$::track_base + $::track_pitch * [lsearch $::tracks $net]}]
}

proc drop {net x y} {
    set level [track $net]
    vwire m2 $x [expr {min($y, $level) - 0.15}] [expr {max($y, $level) + 0.15}] 0.3
    via 1 $x $level
    dict lappend ::users $net $x
}

# single devices of the kit, for blocks of a few small devices (bootstrap, refsw)

# single-finger device centred at x y: strips, gate pads and the kind
proc single {kind key x y} {
    set width [size $key w]
    set length [size $key l]
    set name [string map {. p} "${kind}_${width}_${length}_1"]
    device $name sky130_fd_pr__$kind [list w $width l $length nf 1 guard 0]
    place $name $x $y
    set strip [expr {$length / 2.0 + 0.145}]
    set pad [expr {$width / 2.0 + ([string match pfet* $kind] ? 0.32 : 0.275)}]
    return [dict create x $x y $y width $width kind $kind \
        left [expr {$x - $strip}] right [expr {$x + $strip}] \
        top [expr {$y + $pad}] bottom [expr {$y - $pad}]]
}

# m1 from a strip outwards to a via at x
proc strip_via {device side x} {
    set y [dict get $device y]
    hwire m1 [dict get $device $side] $x $y 0.23
    via 1 $x $y
}

# m1 between the facing strips of two neighbours
proc strip_tie {left right} {
    hwire m1 [dict get $left right] [dict get $right left] [dict get $left y] 0.23
}

# gate contact on one side taken out to a via; returns the via height
proc gate_via {device side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set x [dict get $device x]
    set pad [dict get $device $side]
    set y [expr {$pad + $sign * 0.35}]
    rect m1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] $y
    via 1 $x $y
    return $y
}

# the unused gate contact is grown to the minimum metal1 area
proc grow_pad {device side} {
    set x [dict get $device x]
    set edge [expr {[dict get $device y] + ($side eq "top" ? 1 : -1) * [dict get $device width] / 2.0}]
    set near [expr {[string match pfet* [dict get $device kind]] ? 0.205 : 0.16}]
    set far [expr {$near + 0.35}]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.145}] [expr {$edge + $near}] [expr {$x + 0.145}] [expr {$edge + $far}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$edge - $far}] [expr {$x + 0.145}] [expr {$edge - $near}]
    }
}

# flatten into NAME, label the ports in the order given, write NAME.mag and NAME.gds
proc finish {name} {
    select top cell
    flatten $name
    load $name -silent
    set index 1
    foreach entry $::pins {
        lassign $entry label layer x y
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        label $label c $layer
        port make $index
        incr index
    }
    set home [pwd]
    cd $::out
    save $name
    gds write $name
    cd $home
}
