# Run from build/layout (make layout), where the GDS is written

# DEVICES
# One three-finger strip a path: fingers 0 and 1 are the switch, finger 2 is
# its half-size dummy between two b-side columns. Columns b a b b at -1.02,
# -0.34, 0.34, 1.02 um from the cell origin; gates at -0.68, 0 and 0.68.
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] {
    w 1.5 l 0.3 nf 3 topc 0 botc 1 conn_gates 0 guard 0 doports 0
    viasrc 0 viadrn 0 viagate 0}]
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] {
    w 3 l 0.3 nf 3 topc 1 botc 0 conn_gates 0 guard 0 doports 0
    viasrc 0 viadrn 0 viagate 0}]

load chopper_nmos
sg13g2::sg13_lv_nmos_draw $nmos
load chopper_pmos
sg13g2::sg13_lv_pmos_draw $pmos

# NETS OF EACH PATH
# a side, b side, switch gate (NMOS; the PMOS takes its complement)
set paths {
    {ap bp c1}
    {an bn c1}
    {ap bn c2}
    {an bp c2}
}
array set complement {c1 c1_n c2 c2_n c1_n c1 c2_n c2}

# FLOORPLAN (um)
set pitch 3.2
set x0 0.0
set yn 0.0
set yp 4.9
set column {-1.02 -0.34 0.34 1.02}
set gate {-0.68 0 0.68}

# bus centres: signal channel between the rows, one control channel each side
array set sig_y [list bn [expr {$yn + 1.2}] an [expr {$yn + 1.8}] ap [expr {$yn + 2.4}] bp [expr {$yn + 3.0}]]
array set ngate_y [list c1 [expr {$yn - 1.5}] c2 [expr {$yn - 2.1}] c1_n [expr {$yn - 2.7}] c2_n [expr {$yn - 3.3}]]
array set pgate_y [list c1_n [expr {$yp + 2.25}] c2_n [expr {$yp + 2.85}] c1 [expr {$yp + 3.45}] c2 [expr {$yp + 4.05}]]

set left [expr {$x0 - 1.6}]
set right [expr {$x0 + 3 * $pitch + 1.6}]
set join_x {c1 -2.2 c1_n -2.8 c2 -3.4 c2_n -4.0}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

load chopper
units microns
box values 0 0 0 0

# PLACEMENT
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    box values ${x}um ${yn}um ${x}um ${yn}um
    getcell chopper_nmos child 0 0 parent ${x}um ${yn}um
    box values ${x}um ${yp}um ${x}um ${yp}um
    getcell chopper_pmos child 0 0 parent ${x}um ${yp}um
}

# SOURCE AND DRAIN COLUMNS
# Each column runs from the NMOS contact to the PMOS contact, so both
# devices of a gate share one strip, and drops a via on its own bus.
for {set k 0} {$k < 4} {incr k} {
    lassign [lindex $paths $k] a b phase
    set x [expr {$x0 + $k * $pitch}]
    foreach offset $column net [list $b $a $b $b] {
        set cx [expr {$x + $offset}]
        rect m1 [expr {$cx - 0.13}] [expr {$yn + 0.7}] [expr {$cx + 0.13}] [expr {$yp - 1.45}]
        via via1 $cx $sig_y($net)
    }
}
foreach net {ap an bp bn} {
    rect m2 [expr {$x0 - 1.17}] [expr {$sig_y($net) - 0.15}] $right [expr {$sig_y($net) + 0.15}]
}

# GATES
# NMOS pads sit 0.875 um below the cell origin, PMOS pads 1.625 um above.
for {set k 0} {$k < 4} {incr k} {
    lassign [lindex $paths $k] a b phase
    set x [expr {$x0 + $k * $pitch}]
    set inverse $complement($phase)

    # switch fingers joined, stub to the bus between them
    set g0 [expr {$x + [lindex $gate 0]}]
    set g1 [expr {$x + [lindex $gate 1]}]
    set g2 [expr {$x + [lindex $gate 2]}]
    set stub [expr {($g0 + $g1) / 2.0}]

    set y [expr {$yn - 0.875}]
    rect m1 [expr {$g0 - 0.13}] [expr {$y - 0.08}] [expr {$g1 + 0.13}] [expr {$y + 0.08}]
    rect m1 [expr {$stub - 0.15}] [expr {$ngate_y($phase) - 0.15}] [expr {$stub + 0.15}] $y
    via via1 $stub $ngate_y($phase)
    rect m1 [expr {$g2 - 0.15}] [expr {$ngate_y($inverse) - 0.15}] [expr {$g2 + 0.15}] $y
    via via1 $g2 $ngate_y($inverse)

    set y [expr {$yp + 1.625}]
    rect m1 [expr {$g0 - 0.13}] [expr {$y - 0.08}] [expr {$g1 + 0.13}] [expr {$y + 0.08}]
    rect m1 [expr {$stub - 0.15}] $y [expr {$stub + 0.15}] [expr {$pgate_y($inverse) + 0.15}]
    via via1 $stub $pgate_y($inverse)
    rect m1 [expr {$g2 - 0.15}] $y [expr {$g2 + 0.15}] [expr {$pgate_y($phase) + 0.15}]
    via via1 $g2 $pgate_y($phase)
}

# control buses, joined left of the rows on metal3
foreach {net x} $join_x {
    rect m2 [expr {$x - 0.15}] [expr {$ngate_y($net) - 0.15}] $right [expr {$ngate_y($net) + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$pgate_y($net) - 0.15}] $right [expr {$pgate_y($net) + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$ngate_y($net) - 0.15}] [expr {$x + 0.15}] [expr {$pgate_y($net) + 0.15}]
    via via2 $x $ngate_y($net)
    via via2 $x $pgate_y($net)
}

# TIES
set west [expr {[lindex $join_x end] - 0.4}]
set vss_y [expr {$yn - 4.1}]
set vdd_y [expr {$yp + 4.85}]
rect m1 $west [expr {$vss_y - 0.3}] $right [expr {$vss_y + 0.3}]
rect psd [expr {$west + 0.1}] [expr {$vss_y - 0.15}] [expr {$right - 0.1}] [expr {$vss_y + 0.15}]
rect psc [expr {$west + 0.17}] [expr {$vss_y - 0.08}] [expr {$right - 0.17}] [expr {$vss_y + 0.08}]
rect m1 $west [expr {$vdd_y - 0.3}] $right [expr {$vdd_y + 0.3}]
rect nsd [expr {$west + 0.1}] [expr {$vdd_y - 0.15}] [expr {$right - 0.1}] [expr {$vdd_y + 0.15}]
rect nsc [expr {$west + 0.17}] [expr {$vdd_y - 0.08}] [expr {$right - 0.17}] [expr {$vdd_y + 0.08}]
rect nwell [expr {$west - 0.3}] [expr {$yp - 1.905}] [expr {$right + 0.3}] [expr {$vdd_y + 0.5}]

# PORTS
foreach net {ap an bp bn} {
    tag $net m2 [expr {$right - 0.2}] $sig_y($net)
}
foreach {net x} $join_x {
    tag $net m3 $x [expr {($ngate_y($net) + $pgate_y($net)) / 2.0}]
}
tag vss m1 [expr {$right - 0.3}] [expr {$vss_y + 0.24}]
tag vdd m1 [expr {$right - 0.3}] [expr {$vdd_y - 0.24}]
set order 1
foreach net {vdd vss c1 c1_n c2 c2_n ap an bp bn} {
    select clear
    findlabel $net
    port make $order
    incr order
}

# OUTPUT
select top cell
gds write chopper.gds

# SIZE, width and height in um for the area estimate (make area)
set size [open chopper.size w]
puts $size [box size]
close $size
quit -noprompt
