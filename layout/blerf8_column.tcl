# blerf8 column slice

# Work in build/layout, from a clean slate
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag blerf8_column.gds] { file delete $stale }
load blerf8_column

# Slice outline and the fixed vertical tracks (microns)
set left -3.12
set right 1.30
set rbl_x -2.85
set vss_x -1.53
set wbl_x -1.02
set wblb_x 1.02
set vssa_strap 0.0
set vdd_strap 0.55

# Row pitch is 2.42 um, pairs of rows mirror about their VSSA rail
set rail_half 2.42
set pair_centers {}
for {set k 0} {$k < 8} {incr k} {
    lappend pair_centers [expr {4.84 * $k + ($k >= 4 ? 3.0 : 0.0)}]
}
set tie_rows [list -3.92 18.44 40.80]

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y name} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Vias are drawn as 0.2 um squares, and the metal below and above them by the caller
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    via v1 $x $y
}

# Stack from a Metal1 rail up to a Metal4 strap, with pads large enough for M2.d and M3.d
proc rail_stack {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.38}] [expr {$y - 0.1}] [expr {$x + 0.38}] [expr {$y + 0.1}]
    via1 $x $y
    via v2 $x $y
    via v3 $x $y
}

proc well_tie {x1 x2 y} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc substrate_tie {x1 x2 y} {
    box values $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    sg13g2::subconn_draw
}

proc net_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# Row-local drawing: y is measured from the pair's VSSA rail, away from it
proc lrect {layer x1 y1 x2 y2} {
    global row_y row_dir
    if {$row_dir > 0} {
        rect $layer $x1 [expr {$row_y + $y1}] $x2 [expr {$row_y + $y2}]
    } else {
        rect $layer $x1 [expr {$row_y - $y2}] $x2 [expr {$row_y - $y1}]
    }
}

proc ly {y} {
    global row_y row_dir
    return [expr {$row_y + $row_dir * $y}]
}

# Device generators, one cell for each size
proc device {type w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 gate_ring 0 conn_gates 0]
}
set nmos_pair [device nmos 0.3 0.13 2]
set nmos_access [device nmos 0.3 0.13 1]
set pmos_pair [device pmos 0.15 0.4 2]
set pmos_precharge [device pmos 0.6 0.13 1]
set pmos_keeper [device pmos 0.15 0.5 1]
set pmos_wide [device pmos 0.8 0.13 1]
set nmos_sense [device nmos 0.15 0.13 1]
set nmos_wide [device nmos 0.8 0.13 1]
load blerf8_column

# Draw one 8T cell. Devices keep the mirror symmetry of the write cell about x = 0.
proc bit_cell {index y dir} {
    global row_y row_dir nmos_pair nmos_access pmos_pair
    set row_y $y
    set row_dir $dir
    set n_y 0.80
    set p_y 2.05

    # Pull-down pair on VSSA, access devices, pull-up pair, read stack
    place $nmos_pair 0 [ly $n_y] pd$index
    place $nmos_access -0.765 [ly $n_y] mal$index
    place $nmos_access 0.765 [ly $n_y] mar$index
    place $pmos_pair 0 [ly $p_y] pu$index
    place $nmos_pair -2.04 [ly $n_y] rd$index

    # Inverter gates, each a poly bar from its pull-down to its pull-up
    lrect poly -0.42 1.02 -0.22 1.84
    lrect poly 0.22 1.02 0.42 1.84
    polycontact -0.19 [ly 1.20]
    polycontact 0.19 [ly 1.67]

    # Storage node Q: drains, right gate and the read gate
    lrect m1 -0.67 0.72 -0.51 2.05
    lrect m1 -0.97 1.97 -0.51 2.13
    lrect m1 -1.865 1.59 0.32 1.75
    lrect m1 -1.865 1.20 -1.705 1.75
    polycontact -1.785 [ly 1.20]

    # Storage node QB: drains and left gate
    lrect m1 0.51 0.72 0.67 2.05
    lrect m1 0.51 1.97 0.97 2.13
    lrect m1 -0.32 1.12 0.67 1.28

    # Name both storage nodes as the schematic does, so that benches reach them
    net_label x${index}_q m1 -0.67 [ly 0.90] -0.51 [ly 0.90]
    net_label x${index}_qb m1 0.51 [ly 0.90] 0.67 [ly 0.90]

    # Sources to the VSSA and VDD rails
    lrect m1 -0.08 0 0.08 0.80
    lrect m1 -0.08 2.05 0.08 $::rail_half

    # Write wordline: gate contacts below the access devices, up to Metal3
    foreach side {-1 1} {
        polycontact [expr {$side * 0.765}] [ly 0.40]
        set x1 [expr {$side * 0.405}]
        set x2 [expr {$side * 0.895}]
        lrect m1 [expr {min($x1, $x2)}] 0.295 [expr {max($x1, $x2)}] 0.505
        lrect m2 [expr {$side * 0.55 - 0.145}] 0.20 [expr {$side * 0.55 + 0.145}] 0.70
        via v1 [expr {$side * 0.55}] [ly 0.40]
        via v2 [expr {$side * 0.55}] [ly 0.45]
    }

    # Bitline contacts
    lrect m1 -1.165 0.695 -0.875 1.01
    via v1 $::wbl_x [ly $n_y]
    lrect m1 0.875 0.695 1.165 1.01
    via v1 $::wblb_x [ly $n_y]
    lrect m1 -3.0 0.695 -2.42 0.905
    via v1 $::rbl_x [ly $n_y]

    # Read stack: VSS source, the unused middle node, read wordline up to Metal3
    lrect m1 -1.675 0.55 -1.385 0.905
    via v1 $::vss_x [ly $n_y]
    lrect m1 -2.17 0.53 -1.91 0.88
    polycontact -2.295 [ly 1.20]
    lrect m1 -2.445 1.095 -2.155 1.45
    lrect m2 -2.445 0.95 -2.155 1.45
    via v1 -2.30 [ly 1.20]
    via v2 -2.30 [ly 1.20]
}

# Array: eight mirrored pairs of rows
set vdd_rails {}
foreach y $pair_centers k {0 1 2 3 4 5 6 7} {
    set low [expr {2 * $k}]
    set high [expr {2 * $k + 1}]
    bit_cell $low $y -1
    bit_cell $high $y 1

    # Shared VSSA contact and the shared VSS diffusion of the two read stacks
    rect ndiff -0.12 [expr {$y - 0.65}] 0.12 [expr {$y + 0.65}]
    rect ndiff -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
    rect ndc -0.08 [expr {$y - 0.08}] 0.08 [expr {$y + 0.08}]
    rect ndiff -1.65 [expr {$y - 0.65}] -1.41 [expr {$y + 0.65}]

    # VSSA rail
    rect m1 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    rail_stack $vssa_strap $y

    # Wordlines on Metal3
    foreach index [list $low $high] dir {-1 1} {
        set wwl [expr {$y + $dir * 0.45}]
        set rwl [expr {$y + $dir * 1.20}]
        rect m3 $left [expr {$wwl - 0.1}] $right [expr {$wwl + 0.1}]
        rect m3 $left [expr {$rwl - 0.1}] $right [expr {$rwl + 0.1}]
        net_label WWL$index m3 $left [expr {$wwl - 0.1}] [expr {$left + 0.2}] [expr {$wwl + 0.1}]
        net_label RWL$index m3 $left [expr {$rwl - 0.1}] [expr {$left + 0.2}] [expr {$rwl + 0.1}]
    }

    foreach rail [list [expr {$y - $rail_half}] [expr {$y + $rail_half}]] {
        if {[lsearch -real $vdd_rails $rail] < 0} { lappend vdd_rails $rail }
    }
}

# VDD rails, each in its own n-well stripe with a well tie
foreach y $vdd_rails {
    rect nwell $left [expr {$y - 1.02}] $right [expr {$y + 1.02}]
    rect m1 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    well_tie -2.53 -1.47 $y
    rail_stack $vdd_strap $y
}

# Substrate tie rows on VSS, never on VSSA
foreach y $tie_rows {
    rect m1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    substrate_tie -2.9 -1.9 $y
    substrate_tie -0.4 0.8 $y
    rail_stack $vss_x $y
}

# Periphery: n-well, rails and their ties
rect nwell $left -8.30 $right -4.45
rect m1 $left -5.0 $right -4.8
well_tie -0.6 0.6 -4.9
rail_stack $vdd_strap -4.9
rect m1 $left -6.8 $right -6.6
rect m1 $left -10.55 $right -10.25
substrate_tie -2.0 -1.0 -10.4
substrate_tie 0.4 1.1 -10.4
rail_stack $vss_x -10.4

# Read precharge and keeper, both onto RBL
place $pmos_precharge -2.4 -5.9 precharge
place $pmos_keeper -1.16 -5.9 keeper
rect m1 -2.275 -5.98 -1.50 -5.82
via1 -2.05 -5.9
rect m2 -2.96 -6.0 -1.905 -5.8
rect m1 -2.735 -6.7 -2.575 -5.9
rect m1 -0.77 -6.7 -0.61 -5.9
polycontact -2.4 -5.36
rect m1 -2.7 -5.44 -2.1 -5.28
rect poly -1.31 -5.70 -1.01 -5.21
polycontact -1.16 -5.36
rect m1 -1.695 -5.465 -1.03 -5.255
via v1 -1.55 -5.36
rect m2 -1.66 -7.695 -1.44 -5.215

# Sense inverter and write driver pull-ups
place $pmos_wide -2.35 -7.55 sense_p
place $pmos_wide -0.30 -7.55 wbl_p
place $pmos_wide 0.21 -7.55 wblb_p
rect m1 -2.685 -7.55 -2.525 -6.7
rect m1 -0.125 -7.55 0.035 -6.7

# Pull-downs on VSS
place $nmos_sense -2.35 -9.40 sense_n
place $nmos_wide -0.30 -9.40 wbl_n
place $nmos_wide 0.21 -9.40 wblb_n
rect m1 -2.715 -10.4 -2.555 -9.40
rect m1 -0.125 -10.4 0.035 -9.40

# Inverter gates between the rows
rect poly -2.415 -9.20 -2.285 -8.05
polycontact -2.50 -8.20
rect m1 -2.995 -8.305 -2.37 -8.095
via v1 $rbl_x -8.20
rect poly -0.365 -8.90 -0.235 -8.05
polycontact -0.20 -8.20
rect poly 0.145 -8.90 0.275 -8.05
polycontact 0.10 -8.70
rect m1 -0.30 -8.78 0.27 -8.62

# Sense output RDO and its way up to the keeper gate
rect m1 -2.16 -9.40 -2.0 -7.55
rect m1 -2.0 -7.655 -1.405 -7.445
via v1 -1.55 -7.55

# Write bitlines: drains, crossing to the bitline tracks, WBLB to the WBL driver gate
rect m1 -0.68 -9.40 -0.52 -7.55
rect m1 -1.165 -7.655 -0.685 -7.445
via v1 $wbl_x -7.55
rect m1 0.47 -9.40 0.63 -7.55
rect m1 0.595 -7.655 1.165 -7.445
via v1 $wblb_x -7.55
rect m1 -0.33 -8.28 0.63 -8.12

# Vertical Metal2 tracks and Metal4 straps
set array_top [expr {[lindex $pair_centers end] + 1.0}]
set tie_top [lindex $tie_rows end]
rect m2 [expr {$rbl_x - 0.11}] -8.345 [expr {$rbl_x + 0.11}] $array_top
rect m2 [expr {$wbl_x - 0.11}] -7.695 [expr {$wbl_x + 0.11}] $array_top
rect m2 [expr {$wblb_x - 0.11}] -7.695 [expr {$wblb_x + 0.11}] $array_top
rect m2 [expr {$vss_x - 0.11}] [lindex $tie_rows 0] [expr {$vss_x + 0.11}] $tie_top
rect m4 [expr {$vss_x - 0.15}] -10.55 [expr {$vss_x + 0.15}] [expr {$tie_top + 0.15}]
rect m4 [expr {$vssa_strap - 0.15}] -0.15 [expr {$vssa_strap + 0.15}] [expr {[lindex $pair_centers end] + 0.15}]
rect m4 [expr {$vdd_strap - 0.15}] -5.0 [expr {$vdd_strap + 0.15}] [expr {[lindex $vdd_rails end] + 0.15}]

# Ports
net_label PCHB m1 -2.7 -5.44 -2.1 -5.28
net_label D m1 -0.30 -8.78 0.27 -8.62
net_label RDO m1 -2.16 -9.40 -2.0 -8.40
net_label VDD m1 $left [expr {[lindex $vdd_rails 0] - 0.1}] [expr {$left + 0.2}] [expr {[lindex $vdd_rails 0] + 0.1}]
net_label VDDP m1 $left -6.8 [expr {$left + 0.2}] -6.6
net_label VSSA m1 $left -0.1 [expr {$left + 0.2}] 0.1
net_label VSS m1 $left -10.55 [expr {$left + 0.2}] -10.25

# Save the slice and its device cells, then write GDS
select top cell
writeall force
gds write blerf8_column.gds
puts "blerf8_column: written to $out"
quit -noprompt
