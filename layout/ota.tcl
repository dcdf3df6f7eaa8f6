# Run from build/layout (make layout), where the GDS is written

# Magic exits cleanly after a script error, so an old GDS is removed first
# and the make rule finds none.
file delete -force ota.gds

# DEVICE ROWS
# Each strip is one kit device of nf fingers, listed as
#   name device w l nf gap well columns gates
# with one net for each source or drain column, left to right, and one for
# each gate. An empty column net is left unwired (the pseudo-resistor chain's
# inner nodes). The gap is from the strip's first column to the last column
# of the strip before it. A row is listed with its row gap below it.
#
# Every finger is as wide as the schematic's w/ng. The kit's models depend on
# the width of each finger, so a device with long fingers is spread over rows
# of equal strips rather than drawn with fewer, wider fingers.
set rows {}
set sd_order {}

# TOPS
# Six rows of one 9 um finger of each top, sides swapped from row to row.
foreach {row left right} {
    tops_a top_p top_n tops_b top_n top_p tops_c top_p top_n
    tops_d top_n top_p tops_e top_p top_n tops_f top_n top_p
} {
    lappend rows [list $row 2.0 [list \
        [list top_left lv_pmos 9 60 2 0 vdd [list vdd vdd $left] {vdd ib}] \
        [list top_right lv_pmos 9 60 2 3 vdd [list $right vdd vdd] {ib vdd}]]]
}

lappend rows {mirrors_a 2.0 {
    {tail lv_pmos 4.5 10 12 0 vdd TAIL TAIL}
    {tail_ref lv_pmos 4.5 10 2 2 vdd {vdd ib vdd} {ib ib}}
    {bias_pn lv_pmos 4.5 10 1 2 vdd {vdd vbn} {ib}}
    {boost_tail_p lv_pmos 1.8 10 1 2 vdd {vdd bt_p} {ib}}
    {boost_tail_n lv_pmos 1.8 10 1 2 vdd {vdd bt_n} {ib}}
}} {mirrors_b 2.0 {
    {tail lv_pmos 4.5 10 12 0 vdd TAIL TAIL}
    {boost_ra lv_pmos 0.9 10 1 2 vdd {vdd vra} {ib}}
    {bias_pp lv_pmos 0.6 10 1 2 vdd {vdd vbpc} {vbpc}}
    {pr_src lv_pmos 0.15 40 1 2 vdd {vdd vgpr} {ib}}
}} {boosters 4.0 {
    {tail lv_pmos 4.5 10 12 0 vdd TAIL TAIL}
    {pc_p lv_pmos 6 4 2 2 vdd {top_p outp top_p} {vbpc vbpc}}
    {pc_n lv_pmos 6 4 2 2 vdd {top_n outn top_n} {vbpc vbpc}}
    {boost_p lv_pmos 40 10 2 6 bt_p {ncg_p bt_p bm_p} {src_p vref}}
    {boost_n lv_pmos 40 10 2 5 bt_n {ncg_n bt_n bm_n} {src_n vref}}
}} {pair 4.0 {
    {pair hv_pmos 20 1 66 0 tail PAIR PAIR}
}}

# SINKS
# Msink_a and Msink_b take four rows of eight fingers, Msink_cma and
# Msink_cmb two. The rows alternate between A A B B B B A A and
# B B A A A A B B, each between two dummies, so that both halves share a
# centroid in x and in y.
foreach {row strip w gate} {
    sinks_a sink 1.34375 vbn sinks_b sink 1.34375 vbn
    sinks_c sink 1.34375 vbn sinks_d sink 1.34375 vbn
    sinks_cm_a sink_cm 2.0375 vcmfb sinks_cm_b sink_cm 2.0375 vcmfb
} {
    if {[string index $row end] in {a c}} {
        lassign {fold_a fold_b} outer inner
    } else {
        lassign {fold_b fold_a} outer inner
    }
    set columns [list vss vss $outer vss $inner vss $inner vss $outer vss vss]
    set gates [concat vss [lrepeat 8 $gate] vss]
    lappend rows [list $row 2.0 [list [list $strip lv_nmos $w 20 10 0 {} $columns $gates]]]
    dict set sd_order $row {fold_a vss fold_b}
}

lappend rows {cascodes 2.0 {
    {boost_mir_p lv_nmos 4 40 2 0 {} {bm_p vss ncg_p} {bm_p bm_p}}
    {boost_mir_n lv_nmos 4 40 2 2 {} {ncg_n vss bm_n} {bm_n bm_n}}
    {dem_a lv_nmos 2 0.25 2 3 {} {src_n fold_a src_p} {d1 d2}}
    {dem_b lv_nmos 2 0.25 2 2 {} {src_p fold_b src_n} {d1 d2}}
    {nc_p lv_nmos 6 4 2 3 {} {src_p outp src_p} {ncg_p ncg_p}}
    {nc_n lv_nmos 6 4 2 2 {} {src_n outn src_n} {ncg_n ncg_n}}
}} {references 2.0 {
    {bias_nn lv_nmos 1.6 20 1 0 {} {vbn vss} {vbn}}
    {bias_np lv_nmos 0.8 20 1 2 {} {vbpc vss} {vbn}}
    {boost_rs lv_nmos 0.3 20 1 2 {} {vref vss} {vbn}}
    {boost_da lv_nmos 0.3 2 1 2 {} {vra vss} {vra}}
    {boost_fol lv_nmos 30 2 1 2 {} {vdd vref} {vra}}
    {pr_rep hv_nmos 3 2 40 6 {} REPLICA REPLICA}
}} {chain_p 2.0 {
    {reset hv_nmos 0.3 1 1 0 {} {vreset vip} {rst}}
    {pr_p hv_nmos 0.3 40 6 3 {} {vip {} {} {} {} {} vcm_in} {vgpr vgpr vgpr vgpr vgpr vgpr}}
}} {chain_n 2.0 {
    {reset hv_nmos 0.3 1 1 0 {} {vreset vin} {rst}}
    {pr_n hv_nmos 0.3 40 6 3 {} {vin {} {} {} {} {} vcm_in} {vgpr vgpr vgpr vgpr vgpr vgpr}}
}} {reset_n 4.0 {
    {hold hv_nmos 0.3 1 1 0 {} {vcm_in vreset} {rstb}}
    {inv_n lv_nmos 0.3 0.5 1 6 {} {rstb vss} {rst}}
    {buffer_off lv_nmos 0.3 1 1 2 {} {buffer_out vss} {rstb}}
    {buffer_sink lv_nmos 4 20 4 2 {} {vss vreset vss vreset vss} {buffer_out buffer_out buffer_out buffer_out}}
    {buffer_load lv_nmos 4 20 4 2 {} {buffer_dio vss buffer_out vss buffer_dio} {buffer_dio buffer_dio buffer_dio buffer_dio}}
}} {reset_p 2.0 {
    {inv_p lv_pmos 0.5 1 1 0 vdd {vdd rstb} {rst}}
    {buffer_bias lv_pmos 0.3 6 2 2 vdd {buffer_tail vdd vreset} {rstb rstb}}
    {buffer_pair lv_pmos 4 4 4 6 buffer_tail {buffer_dio buffer_tail buffer_out buffer_tail buffer_dio} {vreset vcm_in vcm_in vreset}}
}}

# INPUT PAIR
# Units of two fingers around one drain column, in the order A B B A eight
# times, so both halves share one centroid. A dummy on tail ends each side.
set pair_columns {tail tail}
set pair_gates {tail}
foreach unit [lrepeat 8 {fold_a vip} {fold_b vin} {fold_b vin} {fold_a vip}] {
    lassign $unit drain gate
    lappend pair_columns $drain tail
    lappend pair_gates $gate $gate
}
lappend pair_columns tail
lappend pair_gates tail

# TAIL
# 36 fingers of the reference's 4.5 um in three rows, so that the tail is
# 18 units of Mtail_ref finger for finger.
set tail_columns {vdd}
set tail_gates {}
for {set k 0} {$k < 6} {incr k} {
    lappend tail_columns tail vdd
    lappend tail_gates ib ib
}

# REPLICA DIODE
set replica_columns {vcm_in}
set replica_gates {}
for {set k 0} {$k < 20} {incr k} {
    lappend replica_columns vgpr vcm_in
    lappend replica_gates vgpr vgpr
}

# The strips marked PAIR, TAIL or REPLICA take the columns and gates above.
set patterns [dict create \
    PAIR [list $pair_columns $pair_gates] \
    TAIL [list $tail_columns $tail_gates] \
    REPLICA [list $replica_columns $replica_gates]]
set resolved {}
foreach row $rows {
    lassign $row row_name row_gap strips
    set filled {}
    foreach strip $strips {
        set cols [lindex $strip 7]
        if {[dict exists $patterns $cols]} {
            set strip [lreplace $strip 7 8 {*}[dict get $patterns $cols]]
        }
        lappend filled $strip
    }
    lappend resolved [list $row_name $row_gap $filled]
}
set rows $resolved

# TRUNKS
# Metal3 columns that join a net's tracks across rows. The inputs run on the
# left and the outputs on the far right, so the input wires never run beside
# the outputs. The boosters' nets go right too.
set left_trunks {shield vip vin vss vcm_in vgpr rst rstb vreset buffer_dio buffer_out buffer_tail vcmfb d1 d2 vbn vbpc vra fold_a tail fold_b ib vdd}
set right_trunks {bt_n bt_p src_n src_p vref bm_n bm_p ncg_n ncg_p top_n top_p outn outp}

# Source and drain tracks, nearest the devices first, where the order
# matters: each folding node and each output gets the same neighbours. In
# the reset row a vss track separates the buffer's first-stage nodes.
dict set sd_order boosters {vdd tail top_p outp outn top_n bt_p bt_n bm_p bm_n ncg_p ncg_n}
dict set sd_order pair {fold_a tail fold_b}
dict set sd_order reset_n {vcm_in rstb vreset buffer_out vss buffer_dio}

# Tap tracks of the boosters' row, bottom up. The boosters' taps run right,
# so the further one climbs to the higher track over the nearer one's risers.
set tie_order {boosters {vdd bt_n bt_p}}

# Metal2 tracks that run the whole width of a channel. The vss track under
# the boosters' row lies between the outputs above and the inputs' tracks
# below.
set shields {boosters vss}

set pitch 0.6
set clearance 0.8
set well_clearance 1.6
set tie_pitch 1.0
# An NMOS finger taller than this, in um, gets substrate ties at its sides:
# the row's tie above is 20 um (LU.b) from only the upper part of a 30 um one.
set tall_finger 10.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# end dummy, gate on its outer column's net
proc dummy_gate {i gates cols} {
    set last [expr {[llength $gates] - 1}]
    if {$last == 0} {return 0}
    if {$i == 0} {return [expr {[lindex $gates 0] eq [lindex $cols 0] && [lindex $cols 1] eq [lindex $cols 0]}]}
    if {$i == $last} {return [expr {[lindex $gates end] eq [lindex $cols end] && [lindex $cols end-1] eq [lindex $cols end]}]}
    return 0
}

proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Gate contacts and diffusion contacts of a drawn device, read back from its
# saved cell, in um. A cell is saved in 10 nm units unless its magscale line
# says otherwise, which Magic writes when the geometry needs 5 nm.
proc contacts {cell} {
    set gates {}
    set columns {}
    set section ""
    set unit 0.01
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        }
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        if {$section eq "polycont"} {
            lappend gates $box
        } elseif {[string match *diffc $section]} {
            lappend columns $box
        }
    }
    close $file
    return [list [lsort -real -index 0 $gates] [lsort -real -index 0 $columns]]
}

# DEVICES
# one cell a strip, read back for its contacts
set drawn {}
foreach row $rows {
    foreach strip [lindex $row 2] {
        lassign $strip name device w l nf
        if {[dict exists $drawn $name]} continue
        set cell ota_$name
        set params [dict merge [sg13g2::sg13_${device}_defaults] [list \
            w $w l $l nf $nf topc 1 botc 0 conn_gates 0 guard 0 doports 0 \
            viasrc 0 viadrn 0 viagate 0]]
        file delete -force $cell.mag
        load $cell
        sg13g2::sg13_${device}_draw $params
        save $cell
        dict set drawn $name [contacts $cell]
    }
}

load ota
units microns
box values 0 0 0 0

# PLACEMENT AND LOCAL WIRING
# Rows stack upwards from the last one listed. Each row has, from the bottom,
# its source and drain channel, the devices, its gate channel and its ties.
# Every column drops on metal1 to its net's metal2 track in the channel below,
# every gate rises to its track in the channel above.
set points {}
set risers {}
set tracks {}
set ties {}
set wells {}
set right_edge 0
set y -2.0
foreach row [lreverse $rows] {
    lassign $row row_name row_gap strips
    set y [expr {$y + $row_gap}]

    # nets and height of the row
    set sd_nets {}
    set gate_nets {}
    set height 0
    foreach strip $strips {
        lassign $strip name device w l nf gap well cols gates
        foreach net $cols {
            if {$net ne "" && $net ni $sd_nets} {lappend sd_nets $net}
        }
        set i 0
        foreach net $gates {
            if {$net ni $gate_nets && ![dummy_gate $i $gates $cols]} {lappend gate_nets $net}
            incr i
        }
        lassign [dict get $drawn $name] pads columns
        foreach pad $pads {
            set top [expr {[lindex $pad 3] - [lindex $columns 0 1]}]
            if {$top > $height} {set height $top}
        }
    }
    if {[dict exists $sd_order $row_name]} {
        set order [dict get $sd_order $row_name]
        foreach net $sd_nets {
            if {$net ni $order} {lappend order $net}
        }
        set sd_nets $order
    }
    if {[dict exists $shields $row_name]} {
        set shield [dict get $shields $row_name]
        set sd_nets [linsert [lsearch -all -inline -not $sd_nets $shield] end $shield]
    }

    # source and drain channel
    set sd_y {}
    set k [llength $sd_nets]
    foreach net $sd_nets {
        incr k -1
        dict set sd_y $net [expr {$y + 0.5 + $pitch * $k}]
    }
    set below $clearance
    if {[lindex $strips 0 6] ne ""} {set below $well_clearance}
    set base [expr {$y + 0.5 + $pitch * [llength $sd_nets] + $below}]

    # strips, left to right
    set x 0.0
    set first 1
    set row_wells {}
    foreach strip $strips {
        lassign $strip name device w l nf gap well cols gates
        lassign [dict get $drawn $name] pads columns
        if {[llength $columns] != [llength $cols] || [llength $pads] != [llength $gates]} {
            error "$name: [llength $columns] columns and [llength $pads] gates drawn"
        }
        if {!$first} {set x [expr {$x + $gap}]}
        set first 0

        set first_column [lindex $columns 0]
        set dx [expr {$x - ([lindex $first_column 0] + [lindex $first_column 2]) / 2.0}]
        set dy [expr {$base - [lindex $first_column 1]}]
        box values ${dx}um ${dy}um ${dx}um ${dy}um
        getcell ota_$name child 0 0 parent ${dx}um ${dy}um

        # columns down to their tracks
        foreach column $columns net $cols {
            set cx [expr {$dx + ([lindex $column 0] + [lindex $column 2]) / 2.0}]
            set x $cx
            if {$net eq ""} {
                rect m1 [expr {$cx - 0.13}] [expr {$dy + [lindex $column 1] - 0.3}] [expr {$cx + 0.13}] [expr {$dy + [lindex $column 3]}]
                continue
            }
            set ty [dict get $sd_y $net]
            rect m1 [expr {$cx - 0.13}] [expr {$ty - 0.15}] [expr {$cx + 0.13}] [expr {$dy + [lindex $column 3]}]
            via via1 $cx $ty
            dict lappend points $net [list sd $row_name $cx]
        }
        # An end dummy's gate joins its outer column on metal1, so the rail
        # it is tied to needs no track in the gate channel.
        set i 0
        foreach pad $pads net $gates {
            lassign $pad px1 py1 px2 py2
            set gx [expr {$dx + ($px1 + $px2) / 2.0}]
            if {[dummy_gate $i $gates $cols]} {
                set column [lindex $columns [expr {$i == 0 ? 0 : "end"}]]
                set cx [expr {$dx + ([lindex $column 0] + [lindex $column 2]) / 2.0}]
                set top [expr {$dy + [lindex $column 3]}]
                if {$i == 0} {
                    rect m1 [expr {$cx - 0.13}] $top [expr {$dx + $px1 + 0.1}] [expr {$dy + $py2}]
                } else {
                    rect m1 [expr {$dx + $px2 - 0.1}] $top [expr {$cx + 0.13}] [expr {$dy + $py2}]
                }
            } else {
                dict lappend points $net [list gate $row_name $gx [expr {$dy + $py1}]]
            }
            incr i
        }
        # Well taps under the fingers and up both sides keep every part of a
        # tall PMOS within the latch-up distance of a tap. The contacts under
        # the fingers sit between the columns and join on metal2. The side
        # taps carry metal1 up to the tap track above.
        if {$well ne ""} {
            set xs [list]
            foreach column $columns {
                lappend xs [expr {$dx + ([lindex $column 0] + [lindex $column 2]) / 2.0}]
            }
            set tap_y [expr {$base - 0.97}]
            set riser [expr {$x + 0.8}]
            set left_riser [expr {[lindex $xs 0] - 0.8}]
            set tap nsd
            set tap_contact nsc
            if {[string match hv_* $device]} {
                set tap hvnsd
                set tap_contact hvnsc
            }
            rect $tap [expr {[lindex $xs 0] - 0.15}] [expr {$tap_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
            foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
                set x1 [expr {$left + 0.33}]
                set x2 [expr {$right - 0.33}]
                if {$x2 - $x1 < 0.3} continue
                rect m1 $x1 [expr {$tap_y - 0.15}] $x2 [expr {$tap_y + 0.15}]
                rect $tap_contact [expr {$x1 + 0.05}] [expr {$tap_y - 0.08}] [expr {$x2 - 0.05}] [expr {$tap_y + 0.08}]
                via via1 [expr {($x1 + $x2) / 2.0}] $tap_y
            }
            set diffusion_top [expr {$dy + [lindex $first_column 3] + 0.07}]
            foreach side [list $left_riser $riser] {
                rect $tap [expr {$side - 0.15}] [expr {$tap_y - 0.15}] [expr {$side + 0.15}] $diffusion_top
                rect $tap_contact [expr {$side - 0.08}] [expr {$tap_y + 0.3}] [expr {$side + 0.08}] [expr {$diffusion_top - 0.1}]
                via via1 $side $tap_y
                lappend risers [list $row_name $well $side $tap_y]
            }
            rect m2 [expr {$left_riser - 0.15}] [expr {$tap_y - 0.15}] [expr {$riser + 0.15}] [expr {$tap_y + 0.15}]
            lappend row_wells [list $well [expr {$left_riser - 0.15}] [expr {$riser + 0.15}] [expr {$dy + [lindex $first_column 1]}]]
            set x [expr {$riser + 0.15}]
        } elseif {$w / $nf > $tall_finger} {
            # A substrate tie up both sides of a tall NMOS keeps its lower
            # end within the latch-up distance; metal1 takes each to the row's
            # vss tie track.
            set left_riser [expr {$dx + ([lindex $first_column 0] + [lindex $first_column 2]) / 2.0 - 0.8}]
            set riser [expr {$x + 0.8}]
            set tap psd
            set tap_contact psc
            if {[string match hv_* $device]} {
                set tap hvpsd
                set tap_contact hvpsc
            }
            set diffusion_bottom [expr {$dy + [lindex $first_column 1] - 0.07}]
            set diffusion_top [expr {$dy + [lindex $first_column 3] + 0.07}]
            foreach side [list $left_riser $riser] {
                rect $tap [expr {$side - 0.15}] $diffusion_bottom [expr {$side + 0.15}] $diffusion_top
                rect $tap_contact [expr {$side - 0.08}] [expr {$diffusion_bottom + 0.1}] [expr {$side + 0.08}] [expr {$diffusion_top - 0.1}]
                lappend risers [list $row_name vss $side $diffusion_bottom]
            }
            set x [expr {$riser + 0.15}]
        }
        if {$x > $right_edge} {set right_edge $x}
    }

    # gate channel
    set gate_base [expr {$base + $height + $clearance}]
    set gate_y {}
    set k 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {$gate_base + 0.3 + $pitch * $k}]
        incr k
    }
    foreach net $gate_nets {
        foreach point [dict get $points $net] {
            lassign $point kind name gx py
            if {$kind ne "gate" || $name ne $row_name} continue
            set ty [dict get $gate_y $net]
            rect m1 [expr {$gx - 0.13}] $py [expr {$gx + 0.13}] [expr {$ty + 0.15}]
            via via1 $gx $ty
        }
    }
    set tie_base [expr {$gate_base + $pitch * [llength $gate_nets] + $clearance}]
    dict set tracks $row_name [list $sd_y $gate_y]
    lappend row_list $row_name

    # tap tracks, one a well net
    if {$row_wells eq ""} {
        set row_wells [list [list vss [expr {-0.2}] [expr {$x + 0.2}] $base]]
    }
    set tie_nets {}
    if {[dict exists $tie_order $row_name]} {set tie_nets [dict get $tie_order $row_name]}
    foreach group $row_wells {
        set net [lindex $group 0]
        if {$net ni $tie_nets} {lappend tie_nets $net}
    }
    set top $tie_base
    foreach group $row_wells {
        lassign $group net x1 x2 bottom
        set ty [expr {$tie_base + 0.3 + $tie_pitch * [lsearch $tie_nets $net]}]
        lappend ties [list $net $row_name $x1 $x2 $ty]
        foreach riser $risers {
            lassign $riser riser_row riser_net riser_x riser_y
            if {$riser_row eq $row_name && $riser_net eq $net} {
                rect m1 [expr {$riser_x - 0.15}] [expr {$riser_y - 0.15}] [expr {$riser_x + 0.15}] $ty
            }
        }
        if {$ty + 1.0 > $top} {set top [expr {$ty + 1.0}]}
        if {$net ne "vss"} {
            lappend wells [list $net $x1 $x2 $bottom $ty]
        }
    }
    set y $top
}

# WELLS
# neighbouring strips on one net share a well
set joined {}
foreach group $wells {
    lassign $group net x1 x2 bottom ty
    set last [lindex $joined end]
    if {$last ne "" && [lindex $last 0] eq $net && [lindex $last 4] == $ty} {
        set joined [lreplace $joined end end [list $net [lindex $last 1] $x2 [expr {min($bottom, [lindex $last 3])}] $ty]]
    } else {
        lappend joined $group
    }
}
foreach group $joined {
    lassign $group net x1 x2 bottom ty
    rect nwell [expr {$x1 - 0.9}] [expr {$bottom - 1.8}] [expr {$x2 + 0.9}] [expr {$ty + 0.7}]
}

# TRUNK POSITIONS
set trunk_x {}
set k 0
foreach net $left_trunks {
    dict set trunk_x $net [expr {-2.5 - $pitch * $k}]
    incr k
}
set k 0
foreach net $right_trunks {
    dict set trunk_x $net [expr {$right_edge + 2.5 + $pitch * $k}]
    incr k
}

# TRACKS
set trunk_y {}
foreach row_name $row_list {
    lassign [dict get $tracks $row_name] sd_y gate_y
    foreach {kind track_y} [list sd $sd_y gate $gate_y] {
        dict for {net ty} $track_y {
            set xs {}
            foreach point [dict get $points $net] {
                lassign $point point_kind name px
                if {$point_kind eq $kind && $name eq $row_name} {lappend xs $px}
            }
            if {[dict exists $shields $row_name] && [dict get $shields $row_name] eq $net && $kind eq "sd"} {
                lappend xs -1.0 [expr {$right_edge + 1.0}]
            }
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                via via2 [dict get $trunk_x $net] $ty
                dict lappend trunk_y $net $ty
            }
            set xs [lsort -real $xs]
            rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.15}]
        }
    }
}

# nets that need a trunk
foreach row_name $row_list {
    lassign [dict get $tracks $row_name] sd_y gate_y
    foreach net [concat [dict keys $sd_y] [dict keys $gate_y]] {
        dict incr track_count $net
    }
}
dict for {net count} $track_count {
    if {$count > 1 && ![dict exists $trunk_x $net]} {
        error "net $net is on $count tracks and has no trunk"
    }
}

# TAP ROWS
foreach tie $ties {
    lassign $tie net row_name x1 x2 ty
    set tx [dict get $trunk_x $net]
    rect m1 [expr {min($tx - 0.3, $x1)}] [expr {$ty - 0.3}] [expr {max($tx + 0.3, $x2)}] [expr {$ty + 0.3}]
    if {$net eq "vss"} {
        rect psd [expr {$x1 + 0.1}] [expr {$ty - 0.15}] [expr {$x2 - 0.1}] [expr {$ty + 0.15}]
        rect psc [expr {$x1 + 0.17}] [expr {$ty - 0.08}] [expr {$x2 - 0.17}] [expr {$ty + 0.08}]
    } else {
        rect nsd [expr {$x1 + 0.1}] [expr {$ty - 0.15}] [expr {$x2 - 0.1}] [expr {$ty + 0.15}]
        rect nsc [expr {$x1 + 0.17}] [expr {$ty - 0.08}] [expr {$x2 - 0.17}] [expr {$ty + 0.08}]
    }
    via via1 $tx $ty
    rect m2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
    via via2 $tx $ty
    dict lappend trunk_y $net $ty
}

# TRUNKS
# The input trunks run over the same span, so that each sees the same
# neighbours: the other input and a grounded shield column.
set ys [lsort -real [concat [dict get $trunk_y vip] [dict get $trunk_y vin]]]
foreach net {vip vin} {
    dict lappend trunk_y $net [lindex $ys 0] [lindex $ys end]
}
set shield_x [dict get $trunk_x shield]
foreach tie $ties {
    lassign $tie net row_name x1 x2 ty
    if {$net ne "vss" || $ty < [lindex $ys 0] || $ty > [lindex $ys end]} continue
    via via1 $shield_x $ty
    rect m2 [expr {$shield_x - 0.2}] [expr {$ty - 0.2}] [expr {$shield_x + 0.2}] [expr {$ty + 0.2}]
    via via2 $shield_x $ty
}
rect m3 [expr {$shield_x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$shield_x + 0.15}] [expr {[lindex $ys end] + 0.15}]

# A trunk on one track still gets a micron of metal3 for its label.
dict for {net ys} $trunk_y {
    set ys [lsort -real $ys]
    set tx [dict get $trunk_x $net]
    set y1 [expr {min([lindex $ys 0] - 0.15, [lindex $ys end] - 0.5)}]
    set y2 [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.5)}]
    rect m3 [expr {$tx - 0.15}] $y1 [expr {$tx + 0.15}] $y2
}

# PORTS
set order 1
foreach net {vdd vss vip vin outp outn vcmfb d1 d2 ib vcm_in rst} {
    set ys [lsort -real [dict get $trunk_y $net]]
    tag $net m3 [dict get $trunk_x $net] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    select clear
    findlabel $net
    port make $order
    incr order
}

# OUTPUT
select top cell
gds write ota.gds

# SIZE, width and height in um for the area estimate (make area)
set size [open ota.size w]
puts $size [box size]
close $size
quit -noprompt
