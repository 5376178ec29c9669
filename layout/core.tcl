# device sizes, in um
set sizes {
    load      {w 360  l 2    finger 15}
    pcascode  {w 180  l 0.5  finger 15}
    ncascode  {w 180  l 0.8  finger 15}
    input     {w 60   l 1    finger 7.5}
    tail      {w 4    l 1    vbn 21 cmc 9}
    gate_n    {w 6    l 0.15}
    gate_p    {w 12   l 0.35}
    cmfb_n    {w 0.42 l 0.15}
    cmfb_p    {w 0.42 l 0.35}
    unit_cap  {w 11.03}
    cmfb_cap  {w 9.6}
}

source [file join [file dirname [info script]] draw.tcl]
begin core

# MIM unit with the capacitor centred; the bottom plate's pickup column is removed,
# because the plate is wired on metal3 and the column would face the neighbour's top plate.
# The generator centres the unit with that column, 0.73 um right of the capacitor's centre.
proc mim {x y width} {
    set name [format "mim_%d" [grid $width]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        device $name sky130_fd_pr__cap_mim_m3_1 [list w $width l $width]
        load $name -silent
        set half [expr {$width / 2.0}]
        set right [expr {$half + 0.2 - 0.73}]
        set edge [expr {$half + 2.0 - 0.73}]
        set low [expr {-$half - 0.5}]
        set high [expr {$half + 0.5}]
        clear via3 $right $low $edge $high
        clear m4 $right $low $edge $high
        clear m3 $right $low $edge $high
        load parts -silent
    }
    place $name [expr {$x + 0.73}] $y
}

# capacitor array: eight columns of three units, CS and CF of each side in column pairs
# mirrored about x = 0, so every capacitor's six units share the array's centre;
# a ring of dummy units on vss; top plates on metal4, bottom plates on metal3
set unit [size unit_cap w]
set half [expr {$unit / 2.0}]
set pitch [expr {$unit + 2.4}]
set columns {
    {sumn botp} {sumn fbp} {sump botm} {sump fbm}
    {sump fbm} {sump botm} {sumn fbp} {sumn botp}
}

proc column_x {i} {
    return [expr {($i - 4.5) * $::pitch}]
}

proc row_y {j} {
    return [expr {$j * $::pitch}]
}

for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        mim [column_x $i] [row_y $j] $unit
    }
}

# active columns: plates joined down the column, top strap left of centre, bottom strap right;
# on CS columns the bottom strap is widened by trim um towards the top strap, which balances
# the coupling of the unity-feedback gate's terminals on the CF side (trimmed on the extraction)
set trim 2.4
for {set i 1} {$i <= 8} {incr i} {
    set x [column_x $i]
    set reach [expr {[string match bot* [lindex $columns [expr {$i - 1}] 1]] ? $trim : 0.0}]
    for {set j 1} {$j < 3} {incr j} {
        set low [expr {[row_y $j] + $half - 0.2}]
        set high [expr {[row_y [expr {$j + 1}]] - $half + 0.2}]
        rect m4 [expr {$x - 3.0}] $low [expr {$x - 1.0}] $high
        set low [expr {[row_y $j] + $half}]
        set high [expr {[row_y [expr {$j + 1}]] - $half}]
        rect m3 [expr {$x + 1.0 - $reach}] $low [expr {$x + 3.0}] $high
    }
}

# dummy ring: both plates joined all round and to each other
proc ring_unit {i j} {
    return [expr {$i == 0 || $i == 9 || $j == 0 || $j == 4}]
}
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        if {![ring_unit $i $j]} continue
        set x [column_x $i]
        set y [row_y $j]
        if {$i < 9 && [ring_unit [expr {$i + 1}] $j] && ($j == 0 || $j == 4)} {
            set next [column_x [expr {$i + 1}]]
            rect m3 [expr {$x + $half}] [expr {$y - 1.0}] [expr {$next - $half}] [expr {$y + 1.0}]
            rect m4 [expr {$x + $half - 0.2}] [expr {$y - 1.0}] [expr {$next - $half + 0.2}] [expr {$y + 1.0}]
            via 3 [expr {($x + $next) / 2.0}] $y
        }
        if {$j < 4 && ($i == 0 || $i == 9)} {
            set next [row_y [expr {$j + 1}]]
            rect m3 [expr {$x - 1.0}] [expr {$y + $half}] [expr {$x + 1.0}] [expr {$next - $half}]
            rect m4 [expr {$x - 1.0}] [expr {$y + $half - 0.2}] [expr {$x + 1.0}] [expr {$next - $half + 0.2}]
            via 3 $x [expr {($y + $next) / 2.0}]
        }
    }
}

# vss shields between columns, so a top plate sees no other capacitor's bottom plate
for {set i 0} {$i < 9} {incr i} {
    set x [expr {[column_x $i] + $pitch / 2.0}]
    vwire m4 $x [row_y 0] [row_y 4] 0.6
}

# bottom plates leave upwards on metal2 under the dummy row, into nested brackets
set array_top [expr {[row_y 4] + $half + 0.2}]
set array_bottom [expr {[row_y 0] - $half - 0.2}]
set array_edge [expr {[column_x 9] + $half + 0.2}]
set levels {fbm 1 botm 2 fbp 3 botp 4}
proc level_y {net} {
    return [expr {$::array_top + 1.6 * [dict get $::levels $net]}]
}
for {set c 0} {$c < 8} {incr c} {
    set i [expr {$c + 1}]
    set x [expr {[column_x $i] + 2.0}]
    set net [lindex $columns $c 1]
    set top [level_y $net]
    set tab [expr {[row_y 3] + $half + 0.45}]
    rect m3 [expr {$x - 0.3}] [expr {[row_y 3] + $half}] [expr {$x + 0.3}] [expr {$tab + 0.21}]
    via 2 $x $tab
    vwire m2 $x $tab $top 0.6
    if {$c < 4} {
        set other [expr {[column_x [expr {8 - $c}]] + 2.0}]
        hwire m2 [expr {$x - 0.3}] [expr {$other + 0.3}] $top 0.6
    }
}
set exit_y [expr {$array_top + 8.0}]
set side_x [expr {$array_edge + 3.0}]
via 2 0 [level_y fbm]
path m3 0.6 0 [level_y fbm] 0 $exit_y $side_x $exit_y
set fbp_x [expr {[column_x 2] + 4.0}]
via 2 $fbp_x [level_y fbp]
path m3 0.6 $fbp_x [level_y fbp] $fbp_x $exit_y [expr {-$side_x}] $exit_y

# top plates leave downwards on metal5 over the dummy row; sump joins on metal4 (M),
# sumn on metal5 below it (N), so the two cross on different layers
set bus_m [expr {$array_bottom - 2.0}]
set bus_n [expr {$array_bottom - 6.0}]
for {set c 0} {$c < 8} {incr c} {
    set i [expr {$c + 1}]
    set x [expr {[column_x $i] - 2.0}]
    set start [expr {[row_y 1] - $half - 0.6}]
    rect m4 [expr {$x - 0.65}] [expr {$start - 0.65}] [expr {$x + 0.65}] [expr {[row_y 1] - $half + 0.2}]
    via 4 $x $start
    if {[lindex $columns $c 0] eq "sump"} {
        vwire m5 $x $start $bus_m 1.6
        via 4 $x $bus_m
    } else {
        vwire m5 $x $start $bus_n 1.6
    }
}
hwire m4 [expr {[column_x 3] - 2.65}] [expr {[column_x 6] - 1.35}] $bus_m 1.3
hwire m5 [expr {[column_x 1] - 2.8}] [expr {[column_x 8] - 1.2}] $bus_n 1.6

# OTA, mirrored about x = 0: m-side devices (A) and p-side devices (B) in ABBA order,
# p-side nets leave to the left and m-side nets to the right
proc abba {count {swap 0}} {
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        set letter [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
        if {$swap} {set letter [expr {$letter eq "A" ? "B" : "A"}]}
        lappend order $letter
    }
    return $order
}

# runs of equal letters become islands of two-finger units, source drain source ...
proc islands {order gate source_a drain_a source_b drain_b} {
    set result {}
    set k 0
    while {$k < [llength $order]} {
        set letter [lindex $order $k]
        set run 0
        while {$k < [llength $order] && [lindex $order $k] eq $letter} {incr run; incr k}
        set source [expr {$letter eq "A" ? $source_a : $source_b}]
        set drain [expr {$letter eq "A" ? $drain_a : $drain_b}]
        set strips [list $source]
        for {set unit 0} {$unit < $run} {incr unit} {lappend strips $drain $source}
        lappend result [list [expr {2 * $run}] $strips [lrepeat [expr {2 * $run}] $gate]]
    }
    return $result
}

# symmetric choice of count fingers out of n
proc spread {n count} {
    set centre [expr {($n - 1) / 2}]
    set chosen {}
    if {$count % 2} {lappend chosen $centre}
    set pairs [expr {$count / 2}]
    for {set m 1} {$m <= $pairs} {incr m} {
        set offset [expr {int(round($m * ($n / 2) / ($pairs + 0.5)))}]
        lappend chosen [expr {$centre - $offset}] [expr {$n - 1 - $centre + $offset}]
    }
    return $chosen
}

set row_margin 1.1
set row_gap 0.8
set cursor [expr {$bus_n - 3.0}]
proc next_row {width} {
    set centre [expr {$::cursor - $width / 2.0 - $::row_margin}]
    set ::cursor [expr {$centre - $width / 2.0 - $::row_margin - $::row_gap}]
    return $centre
}
set nmos_top [expr {$cursor + 0.6}]

# tap strips between rows keep every diffusion within latch-up distance of a tap
set strips_between {}
proc tap_between {kind} {
    lappend ::strips_between [list $kind [expr {$::cursor - 0.2}]]
    set ::cursor [expr {$::cursor - 0.9}]
}

# input pair: two rows, ABBA over BAAB, a dummy at each end
set fingers_in [expr {int(round([size input w] / [size input finger]))}]
set width_in [expr {double([size input w]) / $fingers_in}]
set units_in [expr {$fingers_in / 2}]
set input_rows {}
foreach swap {0 1} {
    set order [abba $units_in $swap]
    set strips {tail tail}
    set gates {dummy}
    foreach letter $order {
        lappend strips [expr {$letter eq "A" ? "xm" : "xp"}] tail
        set gate [expr {$letter eq "A" ? "sump" : "sumn"}]
        lappend gates $gate $gate
    }
    lappend strips tail
    lappend gates dummy
    set y [next_row $width_in]
    set row [mos_row nfet_01v8 $width_in [size input l] 0 $y [list [list [llength $gates] $strips $gates]]]
    tie_dummy $row 0 0 top
    tie_dummy $row end end top
    lappend input_rows $row
}
tap_between p

# tail: two rows of unit fingers, cmc fingers placed symmetrically, a dummy at each end
set tail_units [expr {[size tail vbn] + [size tail cmc]}]
set per_row [expr {$tail_units / 2}]
set cmc_rows [list [expr {([size tail cmc] + 1) / 2}] [expr {[size tail cmc] / 2}]]
set tail_rows {}
foreach count $cmc_rows {
    set chosen [spread $per_row $count]
    set strips {vss}
    set gates {dummy}
    for {set k 1} {$k <= $per_row + 1} {incr k} {
        lappend strips [expr {$k % 2 ? "vss" : "tail"}]
    }
    lappend strips [lindex $strips end]
    for {set k 0} {$k < $per_row} {incr k} {
        lappend gates [expr {$k in $chosen ? "cmc" : "vbn"}]
    }
    lappend gates dummy
    set y [next_row [size tail w]]
    set row [mos_row nfet_01v8 [size tail w] [size tail l] 0 $y [list [list [llength $gates] $strips $gates]]]
    tie_dummy $row 0 0 top
    tie_dummy $row end end top
    lappend tail_rows $row
}
tap_between p

# NMOS cascodes
set units_nc [expr {int(round([size ncascode w] / [size ncascode finger] / 2.0))}]
set width_nc [expr {[size ncascode w] / (2.0 * $units_nc)}]
set y [next_row $width_nc]
set ncascode_row [mos_row nfet_01v8 $width_nc [size ncascode l] 0 $y \
    [islands [abba [expr {2 * $units_nc}]] vbcn xm outm xp outp]]
set nmos_bottom [expr {$cursor + $row_gap - 0.6}]

# PMOS cascodes and loads
set cursor [expr {$nmos_bottom - 3.0}]
set pmos_top [expr {$cursor + 0.6}]
set units_pc [expr {int(round([size pcascode w] / [size pcascode finger] / 2.0))}]
set width_pc [expr {[size pcascode w] / (2.0 * $units_pc)}]
set y [next_row $width_pc]
set pcascode_row [mos_row pfet_01v8 $width_pc [size pcascode l] 0 $y \
    [islands [abba [expr {2 * $units_pc}]] vbcp ym outm yp outp]]
tap_between n

set load_rows {}
set drains_load [expr {max(1, int(round([size load w] / [size load finger] / 4.0)))}]
set width_load [expr {[size load w] / (4.0 * $drains_load)}]
foreach swap {0 1} {
    set strips {vdd}
    foreach letter [abba [expr {2 * $drains_load}] $swap] {
        lappend strips [expr {$letter eq "A" ? "ym" : "yp"}] vdd
    }
    set fingers [expr {[llength $strips] - 1}]
    set y [next_row $width_load]
    lappend load_rows [mos_row pfet_01v8 $width_load [size load l] 0 $y \
        [list [list $fingers $strips [lrepeat $fingers vbp]]]]
    if {!$swap} {tap_between n}
}
set pmos_bottom [expr {$cursor + $row_gap - 0.6}]

# trunks beside the NMOS rows (metal3) and the PMOS rows
set nmos_half 0
foreach row [concat $input_rows $tail_rows [list $ncascode_row]] {
    set nmos_half [expr {max($nmos_half, [dict get $row right])}]
}
set pmos_half 0
foreach row [concat [list $pcascode_row] $load_rows] {
    set pmos_half [expr {max($pmos_half, [dict get $row right])}]
}
set trunk_x [dict create \
    xp [expr {-$nmos_half - 2.0}] xm [expr {$nmos_half + 2.0}] \
    tail [expr {-$nmos_half - 3.2}] tail_right [expr {$nmos_half + 3.2}] \
    outp [expr {-$nmos_half - 4.4}] outm [expr {$nmos_half + 4.4}] \
    yp [expr {-$pmos_half - 2.0}] ym [expr {$pmos_half + 2.0}]]
set nmos_ring [expr {$nmos_half + 5.6}]
set pmos_ring [expr {$pmos_half + 3.4}]

proc trunk {name y} {
    set x [dict get $::trunk_x $name]
    via 2 $x $y
    dict lappend ::trunk_points $name $y
}
set trunk_points [dict create]

# input pair buses
foreach row $input_rows {
    set y [dict get $row y]
    set step [expr {$width_in / 3.0}]
    strap $row xp [expr {$y + $step}] 0.5 [dict get $trunk_x xp]
    trunk xp [expr {$y + $step}]
    strap $row tail $y 0.5 [dict get $trunk_x tail] [dict get $trunk_x tail_right]
    trunk tail $y
    trunk tail_right $y
    strap $row xm [expr {$y - $step}] 0.5 "" [dict get $trunk_x xm]
    trunk xm [expr {$y - $step}]
}

# tail buses; vss reaches the ring on both sides
foreach row $tail_rows {
    set y [dict get $row y]
    strap $row vss [expr {$y + 1.0}] 0.5 [expr {-$nmos_ring}] $nmos_ring
    via 1 [expr {-$nmos_ring}] [expr {$y + 1.0}]
    via 1 $nmos_ring [expr {$y + 1.0}]
    strap $row tail [expr {$y - 1.0}] 0.5 [dict get $trunk_x tail] [dict get $trunk_x tail_right]
    trunk tail [expr {$y - 1.0}]
    trunk tail_right [expr {$y - 1.0}]
}

# cascode buses
foreach {row names} [list $ncascode_row {outp xp xm outm} $pcascode_row {outp yp ym outm}] {
    set y [dict get $row y]
    set step [expr {[dict get $row width] / 4.0}]
    foreach name $names offset {1.5 0.5 -0.5 -1.5} {
        set bus [expr {$y + $offset * $step}]
        set x [dict get $trunk_x $name]
        if {$x < 0} {strap $row $name $bus 0.6 $x} else {strap $row $name $bus 0.6 "" $x}
        trunk $name $bus
    }
}

# load buses; vdd reaches the ring on both sides
foreach row $load_rows {
    set y [dict get $row y]
    set step [expr {[dict get $row width] / 3.0}]
    strap $row yp [expr {$y + $step}] 0.6 [dict get $trunk_x yp]
    trunk yp [expr {$y + $step}]
    strap $row vdd $y 0.6 [expr {-$pmos_ring}] $pmos_ring
    via 1 [expr {-$pmos_ring}] $y
    via 1 $pmos_ring $y
    strap $row ym [expr {$y - $step}] 0.6 "" [dict get $trunk_x ym]
    trunk ym [expr {$y - $step}]
}

dict for {name points} $trunk_points {
    set x [dict get $trunk_x $name]
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$points] - 0.21}] [expr {[tcl::mathfunc::max {*}$points] + 0.21}] 0.6
}

# gates of the input pair: the summing nodes come straight down on metal4
set sump_bars {}
set sumn_bars {}
foreach row $input_rows {
    lappend sump_bars [gate_bar $row sump top]
    lappend sumn_bars [gate_bar $row sumn bottom]
}
set drop 2.0
foreach bar $sump_bars {stack 1 3 $drop $bar}
foreach bar $sumn_bars {stack 1 3 [expr {-$drop}] $bar}
vwire m4 $drop $bus_m [expr {[lindex $sump_bars end] - 0.22}] 0.6
via 4 [expr {-$drop}] $bus_n
vwire m4 [expr {-$drop}] $bus_n [expr {[lindex $sumn_bars end] - 0.22}] 0.6

# tail gates: vbn on top, cmc below, joined at the row ends
set tail_right_end [expr {[dict get [lindex $tail_rows 0] right] + 1.0}]
set tail_left_end [expr {-$tail_right_end}]
set vbn_bars {}
set cmc_bars {}
foreach row $tail_rows {
    lappend vbn_bars [gate_bar $row vbn top 0.6 "" $tail_right_end]
    lappend cmc_bars [gate_bar $row cmc bottom 0.6 $tail_left_end]
}
foreach bar $vbn_bars {stack 1 2 $tail_right_end $bar}
foreach bar $cmc_bars {stack 1 2 $tail_left_end $bar}
vwire m3 $tail_right_end [lindex $vbn_bars end] [lindex $vbn_bars 0] 0.4
vwire m3 $tail_left_end [lindex $cmc_bars end] [lindex $cmc_bars 0] 0.4

# cascode and load gates
set vbcn_bar [gate_bar $ncascode_row vbcn top 0]
set vbcp_bar [gate_bar $pcascode_row vbcp top 0]
set vbp_bars {}
set vbp_x [expr {-$pmos_half - 0.5}]
foreach row $load_rows {
    set bar [gate_bar $row vbp top 0 $vbp_x]
    lappend vbp_bars $bar
    stack 1 2 $vbp_x $bar
}
vwire m3 $vbp_x [lindex $vbp_bars end] [lindex $vbp_bars 0] 0.4

# taps round each group; the PMOS group sits in one well
tap_ring p [expr {-$nmos_ring}] $nmos_bottom $nmos_ring $nmos_top
tap_ring n [expr {-$pmos_ring}] $pmos_bottom $pmos_ring $pmos_top
foreach strip $strips_between {
    lassign $strip kind y
    set ring [expr {$kind eq "p" ? $nmos_ring : $pmos_ring}]
    tap_strip $kind [expr {-$ring}] $ring $y
}
rect nwell [expr {-$pmos_ring - 0.6}] [expr {$pmos_bottom - 0.6}] [expr {$pmos_ring + 0.6}] [expr {$pmos_top + 0.6}]

# switch banks beside the NMOS group, p side on the left and its mirror image on the right:
# transmission gates in one row, clock and signal tracks on metal3 above and below,
# the CMFB capacitors under the lower tracks
set gate_pitch 3.6
set split_cover 25
set pin_offset 1.2
set tg_sizes {
    core {n gate_n p gate_p}
    cmfb {n cmfb_n p cmfb_p}
}
set bank {
    {core vcm down fbp up p1a p1ab}
    {core fbp up outp down p1ab p1a}
    {core outp down sumn up p1a p1ab}
    {cmfb vcm down tap down p1 p1b}
    {cmfb tap down outp down p2 p2b}
    {cmfb vbcm down bap down p1 p1b}
    {cmfb bap down cmc down p2 p2b}
    {cmfb vcm down tbp down p2 p2b}
    {cmfb tbp down outp down p1 p1b}
    {cmfb vbcm down bbp down p2 p2b}
    {cmfb bbp down cmc down p1 p1b}
}
# top tracks: phi1a and its complement next to the summing buses, where their equal and opposite
# edges cancel, p1 and p2 farthest; both switch after phi1a has isolated the summing nodes
set top_tracks {fbp p1a p1ab p1 p2}
set bottom_tracks {p1b p2b p1ab p1a outp vcm vbcm cmc tap bap tbp bbp}
set global_nets {p1 p2 p1a p1ab p1b p2b vcm vbcm}
set cap_nets {{outp cmc} {tap bap} {tbp bbp}}
set cap_slots {1 5 9}
set mirror_names {sumn sump fbp fbm outp outm tap tam bap bam tbp tbm bbp bbm}

# the tracks sit 6.6 um under the sumn bus: at 2.6 um the sumn bus, which runs over both banks
# nearer than the sump bus, took 0.37 fF more of p1 and 0.11 fF more of p2 than sump (extracted);
# at 6.6 um the two nodes take the same to 1 aF
set track_top [expr {$bus_n - 6.6}]
set track_pitch 0.9
proc track_y {set net} {
    set net [string map [lreverse $::mirror_names] $net]
    if {$set eq "top"} {
        return [expr {$::track_top - $::track_pitch * [lsearch $::top_tracks $net]}]
    }
    return [expr {$::bottom_track_top - $::track_pitch * [lsearch $::bottom_tracks $net]}]
}
set ptap_y [expr {[track_y top [lindex $top_tracks end]] - 1.2}]
set tallest_n [expr {max([size gate_n w], [size cmfb_n w])}]
set tallest_p [expr {max([size gate_p w], [size cmfb_p w])}]
set bank_y [expr {$ptap_y - 1.8 - $tallest_n - 1.2}]
set ntap_y [expr {$bank_y - 1.2 - $tallest_p - 1.85}]
set bottom_track_top [expr {$ntap_y - 1.3}]
set cap_width [size cmfb_cap w]
set cap_y [expr {[track_y bottom [lindex $bottom_tracks end]] - 3.0 - $cap_width / 2.0}]
set outer_gate [expr {$side_x - 3.3}]
set bank_inner [expr {$outer_gate - $gate_pitch * ([llength $bank] - 1) - 1.8}]

# one transmission gate at x, nfet above the bank line and pfet below; side is 1 on the
# p side and -1 on the m side, so a lies outwards and b inwards
proc transmission_gate {x side kind a b {split 0}} {
    set ncell [dict get $::tg_sizes $kind n]
    set pcell [dict get $::tg_sizes $kind p]
    set wn [size $ncell w]
    set ln [size $ncell l]
    set wp [size $pcell w]
    set lp [size $pcell l]
    set yn [expr {$::bank_y + 1.2 + $wn / 2.0}]
    set yp [expr {$::bank_y - 1.2 - $wp / 2.0}]

    # split: the metal on a's strips covers only their lower part and on b's the upper part,
    # so the two terminals do not face each other along the whole finger
    set extra {}
    set suffix ""
    if {$split} {
        set low "+$::split_cover"
        set high "-$::split_cover"
        set extra [expr {$side == 1 ? [list viadrn $low viasrc $high] : [list viadrn $high viasrc $low]}]
        set suffix [expr {$side == 1 ? "_split" : "_splitm"}]
    }
    set name [string map {. p} "tg_n_${wn}_${ln}$suffix"]
    device $name sky130_fd_pr__nfet_01v8_lvt [concat [list w $wn l $ln nf 1 guard 0] $extra]
    place $name $x $yn
    set name [string map {. p} "tg_p_${wp}_${lp}$suffix"]
    device $name sky130_fd_pr__pfet_01v8_lvt [concat [list w $wp l $lp nf 1 guard 0] $extra]
    place $name $x $yp

    set pins {}
    foreach {net terminal} [list $a -1 $b 1] {
        set pin [expr {$x + $terminal * $side * $::pin_offset}]
        set ends {}
        foreach y [list $yn $yp] length [list $ln $lp] width [list $wn $wp] {
            set strip [expr {$x + $terminal * $side * ($length / 2.0 + 0.145)}]
            if {$split} {
                set y [expr {$y + $terminal * $width * (0.5 - $::split_cover / 200.0)}]
            }
            hwire m1 $strip $pin $y 0.23
            via 1 $pin $y
            lappend ends $y
        }
        vwire m2 $pin [lindex $ends 1] [lindex $ends 0] 0.3
        lappend pins [list $pin {*}$ends]
    }
    # the inner gate contacts stay unused; their metal is grown to the minimum area
    rect m1 [expr {$x - 0.145}] [expr {$yn - $wn / 2.0 - 0.51}] [expr {$x + 0.145}] [expr {$yn - $wn / 2.0 - 0.16}]
    rect m1 [expr {$x - 0.145}] [expr {$yp + $wp / 2.0 + 0.205}] [expr {$x + 0.145}] [expr {$yp + $wp / 2.0 + 0.56}]
    set gn [expr {$yn + $wn / 2.0 + 0.8}]
    rect m1 [expr {$x - 0.145}] [expr {$yn + $wn / 2.0 + 0.16}] [expr {$x + 0.145}] $gn
    via 1 $x $gn
    set gp [expr {$yp - $wp / 2.0 - 0.85}]
    rect m1 [expr {$x - 0.145}] $gp [expr {$x + 0.145}] [expr {$yp - $wp / 2.0 - 0.205}]
    via 1 $x $gp
    return [concat $pins [list [list $x $gn $gp]]]
}

# a pin reaches its track on metal2
set track_users [dict create]
proc to_track {set net x from} {
    set y [track_y $set $net]
    vwire m2 $x $from $y 0.3
    via 2 $x $y
    dict lappend ::track_users "$set $net" $x
}

foreach side {1 -1} {
    set track_users [dict create]
    set names [expr {$side == 1 ? {} : $mirror_names}]
    set inner [expr {-$side * $bank_inner}]

    set index 0
    foreach entry $bank {
        lassign [string map $names $entry] kind a adir b bdir gn gp
        set x [expr {-$side * ($outer_gate - $gate_pitch * $index)}]
        lassign [transmission_gate $x $side $kind $a $b [expr {$b in {sumn sump}}]] apin bpin gates
        foreach {net dir pin} [list $a $adir $apin $b $bdir $bpin] {
            lassign $pin px yn yp
            if {$net in {sumn sump}} {
                set summing_pin [list $px $yn]
            } elseif {$dir eq "up"} {
                to_track top $net $px $yn
            } else {
                to_track bottom $net $px $yp
            }
        }
        lassign $gates px ygn ygp
        to_track top $gn $px $ygn
        to_track bottom $gp $px $ygp
        incr index
    }

    # CMFB capacitors: top plate picked up on metal4 outwards, bottom plate on metal3 inwards
    foreach slot $cap_slots nets $cap_nets {
        lassign [string map $names $nets] top bottom
        set x [expr {-$side * ($outer_gate - $gate_pitch * $slot)}]
        mim $x $cap_y $cap_width
        set edge [expr {$cap_y + $cap_width / 2.0}]
        set xt [expr {$x - $side * $gate_pitch / 2.0}]
        rect m4 [expr {$xt - 0.3}] [expr {$edge - 0.2}] [expr {$xt + 0.3}] [expr {$edge + 2.1}]
        stack 2 3 $xt [expr {$edge + 1.8}]
        to_track bottom $top $xt [expr {$edge + 1.8}]
        set xb [expr {$x + $side * $gate_pitch / 2.0}]
        rect m3 [expr {$xb - 0.3}] $edge [expr {$xb + 0.3}] [expr {$edge + 0.95}]
        via 2 $xb [expr {$edge + 0.65}]
        to_track bottom $bottom $xb [expr {$edge + 0.65}]
    }

    # tracks; global nets run out to the edge and down to the lines at the bottom
    set global_x [dict create]
    set k 0
    foreach net $global_nets {
        dict set global_x $net [expr {-$side * ($side_x + 1.5 + 0.9 * $k)}]
        incr k
    }
    dict for {key xs} $track_users {
        lassign $key set net
        set y [track_y $set $net]
        if {[dict exists $global_x $net]} {
            lappend xs [dict get $global_x $net]
            via 2 [dict get $global_x $net] $y
        }
        switch $net [string map $names {
            fbp {lappend xs [expr {-$side * $side_x}]}
            outp {lappend xs [dict get $trunk_x outp]}
            cmc {lappend xs [expr {-$side * ($nmos_ring + 5.0)}]}
        }]
        hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.5
    }
    set global_bottom [expr {$pmos_bottom - 2.0 - 0.9 * ([llength $global_nets] - 1)}]
    dict for {net x} $global_x {
        set ys [list [expr {$pmos_bottom - 2.0 - 0.9 * [lsearch $global_nets $net]}]]
        foreach set {top bottom} {
            if {[dict exists $track_users "$set $net"]} {lappend ys [track_y $set $net]}
        }
        vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}] 0.3
        via 2 $x [lindex $ys 0]
    }

    # feedback plate from the array, summing node from its bus
    set fb [string map $names fbp]
    vwire m3 [expr {-$side * $side_x}] $exit_y [track_y top $fb] 0.6
    lassign $summing_pin px py
    if {$side == 1} {
        vwire m2 $px $py $bus_n 0.3
        stack 2 4 $px $bus_n
        hwire m5 [expr {$px - 0.8}] [expr {[column_x 1] - 2.0}] $bus_n 1.6
    } else {
        vwire m2 $px $py $bus_m 0.3
        stack 2 3 $px $bus_m
        hwire m4 [expr {[column_x 6] - 2.0}] [expr {$px + 0.65}] $bus_m 1.3
    }

    # taps: substrate strip above the bank joins the NMOS ring, well strip below feeds from vdd
    set far [expr {-$side * ($outer_gate + 1.8)}]
    tap_strip p [expr {min($far, -$side * $nmos_ring)}] [expr {max($far, -$side * $nmos_ring)}] $ptap_y
    tap_strip n [expr {min($far, $inner)}] [expr {max($far, $inner)}] $ntap_y
    rect nwell [expr {min($far, $inner) - 0.8}] [expr {$ntap_y - 0.7}] [expr {max($far, $inner) + 0.8}] [expr {$bank_y - 0.3}]
    via 1 $inner $ntap_y
    vwire m2 $inner $pmos_top $ntap_y 0.3
    via 1 $inner $pmos_top

    # cmc into the tail's gate line under the trunks
    set jumper [expr {-$side * ($nmos_ring + 5.0)}]
    set cmc_y [lindex $cmc_bars end]
    via 2 $jumper [track_y bottom cmc]
    vwire m2 $jumper [track_y bottom cmc] $cmc_y 0.3
    hwire m2 [expr {min($jumper, $tail_left_end)}] [expr {max($jumper, $tail_left_end)}] $cmc_y 0.3

    # outputs reach down the trunk to the bank's track
    set output [string map $names outp]
    vwire m3 [dict get $trunk_x $output] [track_y bottom $output] [lindex [dict get $trunk_points $output] 0] 0.6
}

# global lines under the PMOS group
set k 0
foreach net $global_nets {
    set y [expr {$pmos_bottom - 2.0 - 0.9 * $k}]
    hwire m3 [expr {-$side_x - 1.5 - 0.9 * $k - 0.25}] [expr {$side_x + 1.5 + 0.9 * $k + 0.25}] $y 0.4
    pin $net m3 0 $y
    incr k
}

# dummy ring to the substrate strip, on both sides so that the banks stay mirror images
foreach i {0 9} {
    set x [column_x $i]
    vwire m4 $x [expr {[row_y 0] - 1.0}] $ptap_y 0.6
    stack 0 3 $x $ptap_y
}

# exits on metal4 to the cell's edges, where the stage's wiring takes them: the bottom plates at the
# top, clear of the fb exits; outputs, bias and supplies at the bottom, under the input pair and away
# from the summing nodes, each crossing the global lines on a layer of its own
set exit_top [expr {$exit_y + 1.0}]
foreach {net x} [list botp -10.0 botm 10.0] {
    stack 2 3 $x [level_y $net]
    vwire m4 $x [level_y $net] $exit_top 0.6
    pin $net m4 $x [expr {$exit_top - 0.3}]
}
set exit_bottom [expr {$pmos_bottom - 2.0 - 0.9 * [llength $global_nets] - 0.6}]
proc nearest_gate {row x} {
    set best [lindex [dict get $row gates] 0 0]
    foreach gate [dict get $row gates] {
        if {abs([lindex $gate 0] - $x) < abs($best - $x)} {set best [lindex $gate 0]}
    }
    return $best
}
set exits [list \
    outp [dict get $trunk_x outp] [track_y bottom outp] 3 \
    outm [dict get $trunk_x outm] [track_y bottom outp] 3 \
    vbn $tail_right_end [lindex $vbn_bars end] 3 \
    vbp $vbp_x [lindex $vbp_bars end] 3 \
    vbcn [nearest_gate $ncascode_row -8.0] $vbcn_bar 1 \
    vbcp [nearest_gate $pcascode_row 8.0] $vbcp_bar 1 \
    vss -4.0 $nmos_bottom 1 \
    vdd 4.0 $pmos_bottom 1]
foreach {net x y first} $exits {
    stack $first 3 $x $y
    vwire m4 $x $exit_bottom $y 0.6
    pin $net m4 $x [expr {$exit_bottom + 0.3}]
}

finish core
quit -noprompt
