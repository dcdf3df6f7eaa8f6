# Run from build/layout (make layout), where the GDS is written

# DEVICES
set unit [dict merge [sg13g2::cap_cmim_defaults] {w 8.11 l 8.11 doports 0}]
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {
    w 1 l 0.3 nf 2 topc 0 botc 1 conn_gates 0 guard 0 doports 0
    viasrc 0 viadrn 0 viagate 0}]
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {
    w 2 l 0.3 nf 2 topc 1 botc 0 conn_gates 0 guard 0 doports 0
    viasrc 0 viadrn 0 viagate 0}]

load cap_array_unit
sg13g2::cap_cmim_draw $unit
load cap_array_nmos
sg13g2::sg13_lv_nmos_draw $nmos
load cap_array_pmos
sg13g2::sg13_lv_pmos_draw $pmos

# UNIT GRID (um)
# Bottom plate (Metal5) 9.31 um square, MIM 8.11, top plate pad (TopMetal1) 7.71.
set plate 4.655
set pad 3.855
set gap 1.0
set pitch [expr {2 * $plate + $gap}]
set columns 20
set last [expr {($columns - 1) * $pitch}]

# The side gaps are wider, because every row leaves the core there through a
# via stack that must keep the TopMetal1 space to both neighbours.
set side_gap 4.0
set ring_left [expr {-2 * $plate - $side_gap}]
set ring_right [expr {$last + 2 * $plate + $side_gap}]
set exit_left [expr {-$plate - $side_gap / 2.0}]
set exit_right [expr {$last + $plate + $side_gap / 2.0}]

# ROWS
# a1..a7 above the centre, b1..b7 below, mirrored p to n. Every row is one
# capacitor, so its top plates share one TopMetal1 strap and its bottom plates
# one Metal5 strap. The row next to each centre row holds that side's Cin, so
# the centre group's bottom plates reach it across the low-gain channel.
set rows {
    a7 xn  a6 xp  a5 xn  a4 xp  a3 hpn  a2 hpp  a1 xp
    b1 xn  b2 hpp b3 hpn b4 xn  b5 xp   b6 xn   b7 xp
}
array set bottom {xp vip hpp vip xn vin hpn vin}

# channel gaps between bottom plates, for the low-gain and feedback tracks
set lg_gap 3.6
set fb_gap 10.2
set y_p [expr {$fb_gap / 2.0 + $plate}]
set y_a1 [expr {$y_p + 2 * $plate + $lg_gap}]
foreach {row net} $rows {
    set k [string index $row 1]
    set y [expr {$y_a1 + ($k - 1) * $pitch}]
    if {[string index $row 0] eq "b"} {set y [expr {-$y}]}
    set row_y($row) $y
}
set y_top [expr {$row_y(a7) + $pitch}]
set lg_track [expr {$y_p + $plate + $lg_gap / 2.0}]
set fb_track 3.35

# CENTRE GROUP
# Cfb in the middle columns and Cfb_lg around it, rotated by 180 degrees from
# one side to the other. Every other unit of the two centre rows is a fill.
set centre_p {7 lgp 8 lgp 9 fbp 10 lgp 11 lgp}
set centre_n {8 lgn 9 lgn 10 fbn 11 lgn 12 lgn}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal pads first, then the cuts, from metal low up to metal high.
proc stack {x y low high} {
    for {set k $low} {$k <= $high} {incr k} {
        set half [expr {$k == 6 ? 0.82 : ($k == 5 && $high == 6 ? 0.35 : 0.25)}]
        via m$k $x $y $half
    }
    for {set k $low} {$k < $high} {incr k} {
        via via$k $x $y [expr {$k == 5 ? 0.31 : 0.1}]
    }
}

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

load cap_array
units microns
box values 0 0 0 0

# CIN AND CHP ROWS
foreach {row net} $rows {
    set y $row_y($row)
    for {set c 0} {$c < $columns} {incr c} {
        place cap_array_unit [expr {$c * $pitch}] $y
    }
    rect m5 -$plate [expr {$y - $plate}] [expr {$last + $plate}] [expr {$y + $plate}]
    rect m6 [expr {$exit_left - 0.82}] [expr {$y - 1}] [expr {$last + $pad}] [expr {$y + 1}]
    stack $exit_left $y 4 6
    rect m5 [expr {$last + $plate}] [expr {$y - 1}] [expr {$exit_right + 0.35}] [expr {$y + 1}]
    stack $exit_right $y 4 5
}

# CENTRE ROWS
# The fills of each centre row share one strap per plate out to the ring.
foreach {y group tie_column} [list $y_p $centre_p 9 [expr {-$y_p}] $centre_n 10] {
    set first [lindex $group 0]
    set final [lindex $group end-1]
    for {set c 0} {$c < $columns} {incr c} {
        place cap_array_unit [expr {$c * $pitch}] $y
    }
    set x1 [expr {$first * $pitch - $plate}]
    set x2 [expr {$final * $pitch + $plate}]
    rect m5 $x1 [expr {$y - $plate}] $x2 [expr {$y + $plate}]
    rect m5 $ring_left [expr {$y - $plate}] [expr {$x1 - $gap}] [expr {$y + $plate}]
    rect m5 [expr {$x2 + $gap}] [expr {$y - $plate}] $ring_right [expr {$y + $plate}]
    rect m6 $ring_left [expr {$y - 1}] [expr {$x1 - $gap - 0.8}] [expr {$y + 1}]
    rect m6 [expr {$x2 + $gap + 0.8}] [expr {$y - 1}] $ring_right [expr {$y + 1}]

    # bottom plates joined to the Cin row beside them
    set x [expr {$tie_column * $pitch}]
    set outer [expr {$y > 0 ? $y + $plate + $lg_gap : $y - $plate - $lg_gap}]
    rect m5 [expr {$x - 1}] [expr {min($y, $outer)}] [expr {$x + 1}] [expr {max($y, $outer)}]
}

# FEEDBACK AND LOW-GAIN TRACKS
# Cfb's top plate leaves on its own TopMetal1 track in the middle channel,
# over a grounded Metal5 plane and beside a grounded TopMetal1 track, so that
# it meets neither virtual ground on the way out.
set shield [expr {$fb_gap / 2.0 - 0.6}]
rect m5 -$plate -$shield $ring_right $shield
rect m6 -3.0 -0.82 $ring_right 0.82
for {set k 0} {$k < 10} {incr k} {
    via via5 [expr {$k * 2 * $pitch}] 0 0.31
}

array set track [list fbp $fb_track fbn -$fb_track lgp $lg_track lgn -$lg_track]
foreach {y group} [list $y_p $centre_p [expr {-$y_p}] $centre_n] {
    foreach {c net} $group {
        set x [expr {$c * $pitch}]
        set t $track($net)
        rect m6 [expr {$x - 0.82}] [expr {min($y, $t) - 0.82}] [expr {$x + 0.82}] [expr {max($y, $t) + 0.82}]
        set far($net) $x
    }
}
foreach net {fbp fbn lgp lgn} {
    set t $track($net)
    rect m6 [expr {$exit_left - 0.82}] [expr {$t - 0.82}] [expr {$far($net) + 0.82}] [expr {$t + 0.82}]
    stack $exit_left $t 4 6
}

# DUMMY RING
set ring_rows [list $y_top -$y_top]
foreach {row net} $rows {lappend ring_rows $row_y($row)}
lappend ring_rows $y_p -$y_p
foreach y $ring_rows {
    place cap_array_unit $ring_left $y
    place cap_array_unit $ring_right $y
}
for {set c 0} {$c < $columns} {incr c} {
    place cap_array_unit [expr {$c * $pitch}] $y_top
    place cap_array_unit [expr {$c * $pitch}] -$y_top
}
foreach y [list $y_top -$y_top] {
    rect m5 [expr {$ring_left - $plate}] [expr {$y - $plate}] [expr {$ring_right + $plate}] [expr {$y + $plate}]
    rect m6 $ring_left [expr {$y - 1}] $ring_right [expr {$y + 1}]
    for {set c 0} {$c < $columns - 1} {incr c} {
        via via5 [expr {($c + 0.5) * $pitch}] $y 0.31
    }
}
foreach x [list $ring_left $ring_right] {
    rect m5 [expr {$x - $plate}] -$y_top [expr {$x + $plate}] $y_top
    rect m6 [expr {$x - 1}] -$y_top [expr {$x + 1}] $y_top
}

# LEFT BUSES
# Top plates leave the core on Metal4 under the ring and drop onto
# Metal5 buses, one a net.
set bus_x [expr {$ring_left - $plate - 2.0}]
foreach net {xp xn hpp hpn} {
    set left_bus($net) $bus_x
    set bus_x [expr {$bus_x - 3.0}]
}
foreach net {xp xn hpp hpn} {
    set ys {}
    foreach {row n} $rows {if {$n eq $net} {lappend ys $row_y($row)}}
    set x $left_bus($net)
    rect m5 [expr {$x - 1}] [expr {[tcl::mathfunc::min {*}$ys] - 1}] [expr {$x + 1}] [expr {[tcl::mathfunc::max {*}$ys] + 1}]
    foreach y $ys {
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$exit_left + 0.25}] [expr {$y + 0.5}]
        stack $x $y 4 5
    }
    tag $net m5 $x [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}

# RIGHT BUSES
set bus_x [expr {$ring_right + $plate + 2.0}]
foreach net {vip vin} {
    set ys {}
    foreach {row n} $rows {if {$bottom($n) eq $net} {lappend ys $row_y($row)}}
    rect m5 [expr {$bus_x - 1}] [expr {[tcl::mathfunc::min {*}$ys] - 1}] [expr {$bus_x + 1}] [expr {[tcl::mathfunc::max {*}$ys] + 1}]
    foreach y $ys {
        rect m4 [expr {$exit_right - 0.25}] [expr {$y - 0.5}] [expr {$bus_x + 0.25}] [expr {$y + 0.5}]
        stack $bus_x $y 4 5
    }
    tag $net m5 $bus_x [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    set bus_x [expr {$bus_x + 3.0}]
}

# RANGE SWITCHES
# One strip a side, as in the chopper: NMOS below, PMOS above, columns
# fb, lg, vcm_out at -0.68, 0 and 0.68 um, series gate at -0.34 um and shunt
# gate at 0.34 um.
set sw_x [expr {$left_bus(hpn) - 12.0}]
set sw_y -4.0
set yn $sw_y
set yp [expr {$sw_y + 5.6}]
set strips [list [list $sw_x fbp lgp] [list [expr {$sw_x + 3.0}] fbn lgn]]
array set sig_y [list fbp [expr {$yn + 1.2}] lgp [expr {$yn + 1.9}] fbn [expr {$yn + 2.6}] lgn [expr {$yn + 3.3}] vcm_out [expr {$yn + 4.0}]]
array set ngate_y [list hg_n [expr {$yn - 1.3}] hg [expr {$yn - 1.9}]]
array set pgate_y [list hg [expr {$yp + 1.9}] hg_n [expr {$yp + 2.5}]]
set join_x {hg_n -2.0 hg -2.6}
set jumper_x [expr {$left_bus(hpn) - 3.0}]

foreach strip $strips {
    lassign $strip x fb lg
    place cap_array_nmos $x $yn
    place cap_array_pmos $x $yp
    foreach offset {-0.68 0 0.68} net [list $fb $lg vcm_out] {
        set cx [expr {$x + $offset}]
        rect m1 [expr {$cx - 0.13}] [expr {$yn + 0.4}] [expr {$cx + 0.13}] [expr {$yp - 0.9}]
        via via1 $cx $sig_y($net)
    }
    foreach offset {-0.34 0.34} nnet {hg_n hg} pnet {hg hg_n} {
        set gx [expr {$x + $offset}]
        rect m1 [expr {$gx - 0.15}] [expr {$ngate_y($nnet) - 0.15}] [expr {$gx + 0.15}] [expr {$yn - 0.545}]
        via via1 $gx $ngate_y($nnet)
        rect m1 [expr {$gx - 0.15}] [expr {$yp + 1.045}] [expr {$gx + 0.15}] [expr {$pgate_y($pnet) + 0.15}]
        via via1 $gx $pgate_y($pnet)
    }
}
foreach net {fbp lgp fbn lgn vcm_out} {
    rect m2 [expr {$sw_x - 1.0}] [expr {$sig_y($net) - 0.15}] $jumper_x [expr {$sig_y($net) + 0.15}]
}
foreach {net dx} $join_x {
    set x [expr {$sw_x + $dx}]
    rect m2 [expr {$x - 0.15}] [expr {$ngate_y($net) - 0.15}] [expr {$sw_x + 4.0}] [expr {$ngate_y($net) + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$pgate_y($net) - 0.15}] [expr {$sw_x + 4.0}] [expr {$pgate_y($net) + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$ngate_y($net) - 0.15}] [expr {$x + 0.15}] [expr {$pgate_y($net) + 0.15}]
    via via2 $x $ngate_y($net)
    via via2 $x $pgate_y($net)
    tag $net m3 $x [expr {($ngate_y($net) + $pgate_y($net)) / 2.0}]
}

# TIES
set tie_w [expr {$sw_x - 3.0}]
set tie_e [expr {$sw_x + 4.5}]
set vss_y [expr {$yn - 2.8}]
set vdd_y [expr {$yp + 3.4}]
rect m1 $tie_w [expr {$vss_y - 0.3}] $jumper_x [expr {$vss_y + 0.3}]
rect psd [expr {$tie_w + 0.1}] [expr {$vss_y - 0.15}] [expr {$tie_e - 0.1}] [expr {$vss_y + 0.15}]
rect psc [expr {$tie_w + 0.17}] [expr {$vss_y - 0.08}] [expr {$tie_e - 0.17}] [expr {$vss_y + 0.08}]
rect m1 $tie_w [expr {$vdd_y - 0.3}] $tie_e [expr {$vdd_y + 0.3}]
rect nsd [expr {$tie_w + 0.1}] [expr {$vdd_y - 0.15}] [expr {$tie_e - 0.1}] [expr {$vdd_y + 0.15}]
rect nsc [expr {$tie_w + 0.17}] [expr {$vdd_y - 0.08}] [expr {$tie_e - 0.17}] [expr {$vdd_y + 0.08}]
rect nwell [expr {$tie_w - 0.3}] [expr {$yp - 1.405}] [expr {$tie_e + 0.3}] [expr {$vdd_y + 0.5}]

# JUMPERS
# Each track comes in on Metal4 and turns down on Metal3 to its Metal2 bus.
set jx $jumper_x
foreach net {fbp lgp fbn lgn} {
    set t $track($net)
    rect m4 [expr {$jx - 0.25}] [expr {$t - 0.5}] [expr {$exit_left + 0.25}] [expr {$t + 0.5}]
    stack $jx $t 3 4
    rect m3 [expr {$jx - 0.15}] [expr {min($t, $sig_y($net)) - 0.15}] [expr {$jx + 0.15}] [expr {max($t, $sig_y($net)) + 0.15}]
    stack $jx $sig_y($net) 2 3
    set jx [expr {$jx - 0.8}]
}

# ring to the substrate tie
set y [expr {-$y_p}]
rect m4 [expr {$jx - 0.25}] [expr {$y - 0.5}] [expr {$ring_left + 0.25}] [expr {$y + 0.5}]
stack $ring_left $y 4 5
stack $jx $y 3 4
rect m3 [expr {$jx - 0.15}] [expr {$y - 0.15}] [expr {$jx + 0.15}] [expr {$vss_y + 0.15}]
stack $jx $vss_y 1 3

# PORTS
tag vdd m1 [expr {$tie_e - 0.3}] [expr {$vdd_y - 0.2}]
tag vss m5 $ring_left [expr {$y_top - 1.0}]
tag vcm_out m2 [expr {$sw_x - 0.8}] $sig_y(vcm_out)
tag fbp m2 [expr {$sw_x - 0.8}] $sig_y(fbp)
tag fbn m2 [expr {$sw_x - 0.8}] $sig_y(fbn)
set order 1
foreach net {vdd vss hg hg_n vcm_out xp xn fbp fbn hpp hpn vip vin} {
    select clear
    findlabel $net
    port make $order
    incr order
}

# OUTPUT
select top cell
gds write cap_array.gds

# SIZE, width and height in um for the area estimate (make area)
set size [open cap_array.size w]
puts $size [box size]
close $size
quit -noprompt
