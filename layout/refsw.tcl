# device sizes, in um
set sizes {
    high     {w 48   l 0.35 fingers 8}
    low      {w 16   l 0.15 fingers 4}
    nand_p   {w 2    l 0.15}
    nand_n   {w 2    l 0.15}
    nor_p    {w 1    l 0.15}
    nor_n    {w 0.42 l 0.15}
}

source [file join [file dirname [info script]] draw.tcl]
begin refsw

# channel tracks on metal1 between the logic rows, reached by metal2 from the devices
set tracks {en sel hib lo enb}
set track_base 6.1
set track_pitch 0.6
set users [dict create]

set tap_n 1.6
set row_n 3.8
set row_p 10.7
set tap_p 12.9
set row_switch 17.5
set height 22.5

# logic: nand2 (en, sel) onto hib and nor2 (enb, sel) onto lo, nmos under pmos, gates in columns
set m5 [single nfet_01v8 nand_n 7.0 $row_n]
set m6 [single nfet_01v8 nand_n 9.4 $row_n]
set m10 [single nfet_01v8 nor_n 11.8 $row_n]
set m9 [single nfet_01v8 nor_n 14.2 $row_n]
set m3 [single pfet_01v8 nand_p 7.0 $row_p]
set m4 [single pfet_01v8 nand_p 9.4 $row_p]
set m7 [single pfet_01v8 nor_p 11.8 $row_p]
set m8 [single pfet_01v8 nor_p 14.2 $row_p]
foreach device [list $m5 $m6 $m10 $m9] {grow_pad $device bottom}
foreach device [list $m3 $m4 $m7 $m8] {grow_pad $device top}
foreach {left right} [list $m5 $m6 $m6 $m10 $m10 $m9 $m3 $m4 $m4 $m7 $m7 $m8] {strip_tie $left $right}
foreach {lower upper net} [list $m5 $m3 en $m6 $m4 sel $m10 $m7 sel $m9 $m8 enb] {
    set from [gate_via $lower top]
    set to [gate_via $upper bottom]
    vwire m2 [dict get $lower x] [expr {$from - 0.15}] [expr {$to + 0.15}] 0.3
    via 1 [dict get $lower x] [track $net]
    dict lappend users $net [dict get $lower x]
}

# logic sources and outputs
strip_via $m5 left 6.0
drop hib 6.0 $row_n
via 1 13.0 $row_n
drop lo 13.0 $row_n
set vss_x 10.6
via 1 $vss_x $row_n
vwire m2 $vss_x 0 $row_n 0.3
via 1 $vss_x $tap_n
strip_via $m9 right 15.2
vwire m2 15.2 $tap_n $row_n 0.3
via 1 15.2 $tap_n
strip_via $m3 left 6.0
vwire m2 6.0 $row_p $tap_p 0.3
via 1 6.0 $tap_p
via 1 10.6 $row_p
vwire m2 10.6 $row_p $tap_p 0.3
via 1 10.6 $tap_p

# reference gates: refhi on the lvt pmos in the vdd well, reflo on the lvt nmos beside it
set high_row [mos_row pfet_01v8_lvt [expr {double([size high w]) / [size high fingers]}] [size high l] 8.5 $row_switch \
    {{8 {refhi plate refhi plate refhi plate refhi plate refhi} {hib hib hib hib hib hib hib hib}}}]
set low_row [mos_row nfet_01v8_lvt [expr {double([size low w]) / [size low fingers]}] [size low l] 16.5 $row_switch \
    {{4 {reflo plate reflo plate reflo} {lo lo lo lo}}}]
set plate_x 13.5
set refhi_x 8.5
set reflo_x 16.5
strap $high_row refhi [expr {$row_switch + 1.5}]
strap $high_row plate [expr {$row_switch - 1.5}] 0.5 "" $plate_x
strap $low_row reflo [expr {$row_switch + 1.0}]
strap $low_row plate [expr {$row_switch - 1.0}] 0.5 $plate_x
vwire m2 $refhi_x [expr {$row_switch + 1.25}] $height 0.3
vwire m2 $reflo_x [expr {$row_switch + 0.75}] $height 0.3
vwire m2 $plate_x 0 [expr {$row_switch - 0.75}] 0.3

# gate bars at equal heights on both devices, joined at the outer ends
set bar_low [expr {[dict get $high_row bottom] - 0.6}]
set bar_high [expr {[dict get $high_row top] + 0.6}]
gate_bar $high_row hib bottom 0.6
gate_bar $high_row hib top 0.6
gate_bar $low_row lo bottom [expr {[dict get $low_row bottom] - $bar_low}] 15.05
gate_bar $low_row lo top [expr {$bar_high - [dict get $low_row top]}] 15.05
set hib_join 5.4
set lo_join 18.0
hwire m1 $hib_join [expr {[dict get $high_row left] + 0.3}] $bar_low 0.3
hwire m1 $hib_join [expr {[dict get $high_row left] + 0.3}] $bar_high 0.3
vwire m1 $hib_join [expr {$bar_low - 0.15}] [expr {$bar_high + 0.15}] 0.3
hwire m1 [expr {[dict get $low_row right] - 0.3}] $lo_join $bar_low 0.3
hwire m1 [expr {[dict get $low_row right] - 0.3}] $lo_join $bar_high 0.3
vwire m1 $lo_join [expr {$bar_low - 0.15}] [expr {$bar_high + 0.15}] 0.3

# gates down to the logic outputs, which they pass on the way to the tracks
via 1 8.2 $bar_low
via 1 8.2 $row_p
drop hib 8.2 $bar_low
via 1 15.2 $bar_low
strip_via $m8 right 15.2
drop lo 15.2 $bar_low

# pins from the bottom edge; selb drives nothing and ends on a stub
set pin_x {en 3.0 sel 5.0 enb 17.2}
dict for {net x} $pin_x {
    vwire m2 $x 0 [track $net] 0.3
    via 1 $x [track $net]
    dict lappend users $net $x
}
set vdd_x 1.0
vwire m2 $vdd_x 0 $tap_p 0.3
via 1 $vdd_x $tap_p
set selb_x 19.2
vwire m2 $selb_x 0 1.0 0.3

dict for {net xs} $users {
    hwire m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [track $net] 0.3
}

# taps: substrate strip under the logic with a column beside the lvt nmos, well strip over the pmos row
set column_x 18.6
tap_strip p 2.0 $column_x $tap_n
rect psd [expr {$column_x - 0.25}] 15.0 [expr {$column_x + 0.25}] 20.0
rect li [expr {$column_x - 0.165}] 15.0 [expr {$column_x + 0.165}] 20.0
rect psc [expr {$column_x - 0.085}] 15.1 [expr {$column_x + 0.085}] 19.9
rect mcon [expr {$column_x - 0.085}] 15.1 [expr {$column_x + 0.085}] 19.9
rect m1 [expr {$column_x - 0.17}] $tap_n [expr {$column_x + 0.17}] 20.0
tap_strip n $vdd_x 12.0 $tap_p
rect nwell 0.4 8.9 14.9 13.4
rect nwell 5.0 13.4 12.1 22.0

pin vdd m2 $vdd_x 0.3
pin vss m2 $vss_x 0.3
pin plate m2 $plate_x 0.3
pin refhi m2 $refhi_x [expr {$height - 0.3}]
pin reflo m2 $reflo_x [expr {$height - 0.3}]
pin en m2 3.0 0.3
pin enb m2 17.2 0.3
pin sel m2 5.0 0.3
pin selb m2 $selb_x 0.3

finish refsw
quit -noprompt
