# GEOMETRY HELPERS

# Paint one rectangle. The row procs pass local coordinates with a y origin,
# a y direction (1, or -1 for a mirrored row) and an x flip about the slice centre.
proc cells_paint {layer x1 y1 x2 y2 {y0 0} {dir 1} {flip 0}} {
    if {$flip} {
        set x1 [expr {5.0 - $x1}]
        set x2 [expr {5.0 - $x2}]
    }
    set y1 [expr {$y0 + $dir * $y1}]
    set y2 [expr {$y0 + $dir * $y2}]
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc cells_label {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    dict set ::part_ports $name [list $x1 $y1 $x2 $y2]
}

# Via stack from metal1 up to metal3 or metal4 on a 0.2 um square centred at (x, y)
proc cells_stack {x y top {padx 0.3} {pady 0.12}} {
    set x1 [expr {$x - 0.1}]
    set x2 [expr {$x + 0.1}]
    set y1 [expr {$y - 0.1}]
    set y2 [expr {$y + 0.1}]
    cells_paint metal2 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    cells_paint via1 $x1 $y1 $x2 $y2
    cells_paint metal3 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    cells_paint via2 $x1 $y1 $x2 $y2
    if {$top == 4} {
        cells_paint via3 $x1 $y1 $x2 $y2
    }
}

# BITCELL HALF

# Left half of a bitcell (flip 0 draws the Q side, flip 1 the QB side). The row
# origin y0 sits on the shared bitline contact, and dir is -1 for the upper row
# of a pair. wire_y is the height of this side's cross-coupling wire to the
# other side's gate, gate_y the height of the contact on this side's own gate.
proc cells_half {y0 dir flip wire_y gate_y} {
    set p [list $y0 $dir $flip]

    # access pair MA1/MA2 (MA3/MA4 on the QB side), 0.15/0.13 each, both on the
    # wordline, so a precharged bitline sees two off devices in hold. One vertical
    # diffusion crossed by two poly lines, the middle node left as plain diffusion.
    cells_paint ndiff 0.925 -0.15 1.075 1.295 {*}$p
    cells_paint ndiff 0.85 -0.15 1.15 0.15 {*}$p
    cells_paint ndiff 0.85 0.995 1.15 1.295 {*}$p
    cells_paint ndc 0.92 -0.08 1.08 0.08 {*}$p
    cells_paint ndc 0.92 1.065 1.08 1.225 {*}$p
    cells_paint poly 0.745 0.22 2.5 0.35 {*}$p
    cells_paint poly 0.745 0.58 2.5 0.71 {*}$p

    # pull-down MN1 (MN2) 0.15/0.13, source on VSSA (its own net, which the macro
    # ties to VSS), body on the substrate (VSS)
    cells_paint ndiff 0.925 1.07 1.72 1.22 {*}$p
    cells_paint ndiff 1.42 0.995 1.72 1.295 {*}$p
    cells_paint ndc 1.49 1.065 1.65 1.225 {*}$p

    # pull-up MP1 (MP2) 0.15/0.85, long and narrow so that the series access
    # pair can still write the cell. Source and body on VDDA.
    cells_paint pdiff 0.925 2.315 2.5 2.465 {*}$p
    cells_paint pdiff 0.85 2.24 1.15 2.54 {*}$p
    cells_paint pdiff 2.35 2.24 2.65 2.54 {*}$p
    cells_paint pdc 0.92 2.31 1.08 2.47 {*}$p
    cells_paint pdc 2.42 2.31 2.58 2.47 {*}$p

    # shared gate of the inverter, with its contact for the cross-coupling
    cells_paint poly 1.22 0.89 1.35 2.135 {*}$p
    cells_paint poly 1.22 2.135 2.07 2.645 {*}$p
    cells_paint poly 1.22 [expr {$gate_y - 0.15}] 1.52 [expr {$gate_y + 0.15}] {*}$p
    cells_paint pc 1.29 [expr {$gate_y - 0.08}] 1.45 [expr {$gate_y + 0.08}] {*}$p

    # storage node wiring and the wire to the opposite gate
    cells_paint metal1 0.895 -0.225 1.105 0.225 {*}$p
    cells_paint metal1 0.92 1.015 1.08 2.52 {*}$p
    cells_paint metal1 0.92 [expr {$wire_y - 0.13}] 3.71 [expr {$wire_y + 0.13}] {*}$p
    cells_paint via1 0.9 -0.1 1.1 0.1 {*}$p

    # supply contacts
    cells_paint metal1 1.44 1.03 2.5 1.245 {*}$p
    cells_paint metal1 2.37 2.31 2.63 2.47 {*}$p
}

# BITCELL

# One row: both halves, the wordline contact between the two access poly lines,
# and the VSSA stack onto its strap.
proc cells_bitcell {y0 dir} {
    cells_half $y0 $dir 0 1.555 1.995
    cells_half $y0 $dir 1 1.995 1.555

    cells_paint poly 2.35 0.22 2.65 0.71 $y0 $dir
    cells_paint pc 2.42 0.385 2.58 0.545 $y0 $dir
    cells_paint metal1 2.3 0.305 2.7 0.615 $y0 $dir
    cells_stack 2.5 [expr {$y0 + $dir * 0.465}] 3
    cells_paint metal3 0 0.365 5.0 0.565 $y0 $dir

    # The VSSA via sits 0.01 below the contact row, so that its 0.005 metal1
    # margin stays clear of the cross-coupling wire above.
    cells_stack 1.6 [expr {$y0 + $dir * 1.135}] 4 0.28 0.13
}

# Substrate tie on VSS at a pair boundary
proc cells_tie {y} {
    cells_paint psd 2.0 [expr {$y - 0.15}] 3.0 [expr {$y + 0.15}]
    cells_paint psc 2.42 [expr {$y - 0.08}] 2.58 [expr {$y + 0.08}]
    cells_paint metal1 2.3 [expr {$y - 0.12}] 2.7 [expr {$y + 0.12}]
    cells_stack 2.5 $y 4
}

# Two rows mirrored about their common NWell, with the well tap and the VDDA
# stack in the middle. The lower row has its bitline contacts at y0, the upper
# row at y0 + 6.0, each shared with the neighbouring pair.
proc cells_pair {y0} {
    cells_paint nwell 0 [expr {$y0 + 1.61}] 5.0 [expr {$y0 + 4.39}]
    cells_bitcell $y0 1
    cells_bitcell [expr {$y0 + 6.0}] -1

    set mid [expr {$y0 + 3.0}]
    cells_paint nsd 2.25 [expr {$mid - 0.15}] 2.75 [expr {$mid + 0.15}]
    cells_paint nsc 2.42 [expr {$mid - 0.08}] 2.58 [expr {$mid + 0.08}]
    cells_paint metal1 2.395 [expr {$y0 + 2.31}] 2.605 [expr {$y0 + 3.69}]
    cells_stack 2.5 [expr {$mid - 0.35}] 3
    cells_paint metal3 0.2 [expr {$mid - 0.45}] 2.8 [expr {$mid - 0.25}]
    cells_paint via3 0.3 [expr {$mid - 0.45}] 0.5 [expr {$mid - 0.25}]
}

# PRECHARGE

# Placed below the WL0 row. Its NWell keeps 1.2 um off the boundary at y = 0.
proc cells_precharge {} {
    cells_paint nwell 0 1.2 5.0 2.9

    # well tap and VDDA rail
    cells_paint nsd 0.3 1.45 4.7 1.75
    foreach x {0.49 2.5 4.51} {
        cells_paint nsc [expr {$x - 0.08}] 1.52 [expr {$x + 0.08}] 1.68
    }
    cells_paint metal1 0 1.495 5.0 1.705
    cells_paint metal2 0.11 1.475 0.69 1.725
    cells_paint via1 0.3 1.5 0.5 1.7
    cells_paint metal3 0.11 1.475 0.69 1.725
    cells_paint via2 0.3 1.5 0.5 1.7
    cells_paint via3 0.3 1.5 0.5 1.7

    # MP1 and MP2 0.5/0.13 pull BL and BLB to VDDA, MP3 0.3/0.13 equalizes them,
    # all on PRE_N (sizes of cells/precharge.sch). Diffusions are
    # VDDA | MP1 | BL | MP3 | BLB and BLB | MP2 | VDDA.
    cells_paint pdiff 0.34 2.08 1.12 2.58
    cells_paint pdiff 1.12 2.18 1.66 2.48
    cells_paint pdiff 3.85 2.08 4.66 2.58
    foreach x {0.49 1.0 1.51 4.0 4.51} {
        cells_paint pdc [expr {$x - 0.08}] 2.25 [expr {$x + 0.08}] 2.41
    }

    # PRE_N gates, joined above the diffusion
    cells_paint poly 0.68 1.9 0.81 2.89
    cells_paint poly 1.19 2.0 1.32 2.89
    cells_paint poly 4.19 1.9 4.32 2.89
    cells_paint poly 0.68 2.76 4.32 2.89
    cells_paint poly 2.35 2.76 2.65 3.06
    cells_paint pc 2.42 2.83 2.58 2.99
    cells_paint metal1 2.3 2.8 2.7 3.03
    cells_paint metal2 2.2 2.79 2.8 3.03
    cells_paint via1 2.4 2.81 2.6 3.01
    cells_paint via2 2.4 2.81 2.6 3.01
    cells_paint metal3 0 2.81 5.0 3.01

    # VDDA, BL and BLB wiring
    cells_paint metal1 0.41 1.5 0.57 2.46
    cells_paint metal1 4.43 1.5 4.59 2.46
    cells_paint metal1 0.895 2.105 1.105 2.555
    cells_paint via1 0.9 2.23 1.1 2.43
    cells_paint metal1 1.38 2.225 4.15 2.435
    cells_paint via1 3.9 2.23 4.1 2.43
}

# PART

proc cells_draw {} {
    set base 3.4
    set pairs 8
    set top [expr {$base + 6.0 * $pairs + 0.4}]

    cellname create column_cells
    load column_cells

    cells_precharge
    for {set k 0} {$k < $pairs} {incr k} {
        cells_pair [expr {$base + 6.0 * $k}]
    }
    for {set k 0} {$k <= $pairs} {incr k} {
        cells_tie [expr {$base + 6.0 * $k}]
    }

    # bitlines and supply straps
    cells_paint metal2 0.9 0 1.1 $top
    cells_paint metal2 3.9 0 4.1 $top
    cells_paint metal4 0.2 0.5 0.6 $top
    cells_paint metal4 1.4 0.5 1.8 $top
    cells_paint metal4 2.3 0 2.7 $top

    # ports
    cells_label BL metal2 1 0.9 0 1.1 0.2
    cells_label BLB metal2 2 3.9 0 4.1 0.2
    for {set i 0} {$i < 16} {incr i} {
        set pair [expr {$i / 2}]
        if {$i % 2 == 0} {
            set y [expr {$base + 6.0 * $pair + 0.465}]
        } else {
            set y [expr {$base + 6.0 * $pair + 6.0 - 0.465}]
        }
        cells_label WL$i metal3 [expr {$i + 3}] 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
    }
    cells_label PRE_N metal3 19 0 2.81 0.2 3.01
    cells_label VDDA metal4 20 0.2 0.5 0.6 0.9
    cells_label VSSA metal4 21 1.4 0.5 1.8 0.9
    cells_label VSS metal4 22 2.3 0 2.7 0.4

    select clear
    box 0 0 0 0
}
