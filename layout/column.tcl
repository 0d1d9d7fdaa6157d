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
# BASIC SHAPES

proc periphery_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 with its Metal1 and Metal2 landings, long side along y ("v") or x ("h")
proc periphery_via1 {x y {dir v}} {
    if {$dir eq "v"} {
        set dx 0.105
        set dy 0.15
    } else {
        set dx 0.15
        set dy 0.105
    }
    periphery_rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    periphery_rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    periphery_rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc periphery_via2 {x y} {
    periphery_rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    periphery_rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    periphery_rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc periphery_via3 {x y} {
    periphery_rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    periphery_rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    periphery_rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal4 supply tie: Via1 and Via2 at x1, Metal3 over to the strap, Via3 at x2
proc periphery_stack {x1 x2 y} {
    periphery_via1 $x1 $y
    periphery_via2 $x1 $y
    periphery_rect m3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.19}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.19}]
    periphery_via3 $x2 $y
}

# Poly contact with a square Metal1 pad (0.30 x 0.31 clears the Metal1 area rule)
proc periphery_pc {x y} {
    periphery_rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    periphery_rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    periphery_rect m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}

# SUPPLY RAILS

# Metal1 rail across the full width over a tap row: substrate ties for VSS,
# NWell ties for VDD (the NWell itself is drawn with the PMOS rows)
proc periphery_rail {net y} {
    periphery_rect m1 0 [expr {$y - 0.15}] 5.0 [expr {$y + 0.15}]
    if {$net eq "VSS"} {
        periphery_rect psd 0 [expr {$y - 0.15}] 5.0 [expr {$y + 0.15}]
        periphery_rect psc 0.15 [expr {$y - 0.08}] 4.85 [expr {$y + 0.08}]
    } else {
        periphery_rect nsd 0.24 [expr {$y - 0.15}] 4.76 [expr {$y + 0.15}]
        periphery_rect nsc 0.31 [expr {$y - 0.08}] 4.69 [expr {$y + 0.08}]
    }
}

# DEVICE ROWS

# One diffusion strip of devices with vertical gates, drawn left to right from
# x0 (left edge of the first contact). The strip lines a routing channel at y
# edge and grows away from it (dir +1 upward, -1 downward) by each device width.
# Items: {c} contact, {d} node left uncontacted, {g W L} gate, {x} break.
# A contact or node may carry its own gate spacing ({c 0.27}).
# Returns the x centre of every item.
proc periphery_strip {side x0 edge dir items {sg 0.30}} {
    set diff [expr {$side eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$side eq "p" ? "pdc" : "ndc"}]

    # x positions
    set xs {}
    set x $x0
    set previous ""
    set space $sg
    foreach item $items {
        set kind [lindex $item 0]
        switch $kind {
            c - d {
                set space [expr {[llength $item] > 1 ? [lindex $item 1] : $sg}]
                if {$previous eq "g"} { set x [expr {$x + $space}] }
                lappend xs [expr {$x + 0.08}]
                set x [expr {$x + 0.16}]
            }
            g {
                set l [lindex $item 2]
                if {$previous eq "c" || $previous eq "d"} { set x [expr {$x + $space}] }
                lappend xs [expr {$x + $l / 2.0}]
                set x [expr {$x + $l}]
            }
            x {
                lappend xs [expr {$x + 0.175}]
                set x [expr {$x + 0.35}]
            }
        }
        set previous $kind
    }

    # diffusion under and beside each gate, reaching the neighbours' centres
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} continue
        set w [lindex $item 1]
        if {$w <= 0} continue
        set left [lindex $xs [expr {$i - 1}]]
        set right [lindex $xs [expr {$i + 1}]]
        set y2 [expr {$edge + $dir * $w}]
        periphery_rect $diff $left [expr {min($edge, $y2)}] $right [expr {max($edge, $y2)}]
    }

    # contacts: a patch as wide as the widest neighbour, at least 0.30
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        set kind [lindex $item 0]
        if {$kind ne "c" && $kind ne "d"} continue
        set w 0.30
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $n} continue
            set other [lindex $items $j]
            if {[lindex $other 0] eq "g"} { set w [expr {max($w, [lindex $other 1])}] }
        }
        set xc [lindex $xs $i]
        set y2 [expr {$edge + $dir * $w}]
        if {$kind eq "c"} {
            periphery_rect $diff [expr {$xc - 0.15}] [expr {min($edge, $y2)}] [expr {$xc + 0.15}] [expr {max($edge, $y2)}]
            set c1 [expr {$edge + $dir * 0.07}]
            set c2 [expr {$y2 - $dir * 0.07}]
            periphery_rect $cont [expr {$xc - 0.08}] [expr {min($c1, $c2)}] [expr {$xc + 0.08}] [expr {max($c1, $c2)}]
            periphery_rect m1 [expr {$xc - 0.08}] [expr {min($c1, $c2) - 0.05}] [expr {$xc + 0.08}] [expr {max($c1, $c2) + 0.05}]
        }
    }
    return $xs
}

# Gate poly across a strip: from beyond the far side of the diffusion to y1
proc periphery_gate {x l edge dir w y1} {
    set far [expr {$edge + $dir * ($w + 0.18)}]
    periphery_rect poly [expr {$x - $l / 2.0}] [expr {min($far, $y1)}] [expr {$x + $l / 2.0}] [expr {max($far, $y1)}]
}

# SENSE AMPLIFIER INPUT PAIR

# Dummy finger of the input pair: own diffusion, gate and both sides on VSS
proc periphery_dummy {ytop x1 x2} {
    periphery_rect ndiff $x1 [expr {$ytop - 0.83}] $x2 $ytop
    periphery_rect ndc [expr {$x1 + 0.12}] [expr {$ytop - 0.23}] [expr {$x2 - 0.12}] [expr {$ytop - 0.07}]
    periphery_rect ndc [expr {$x1 + 0.12}] [expr {$ytop - 0.76}] [expr {$x2 - 0.12}] [expr {$ytop - 0.60}]
    set gy [expr {$ytop - 0.415}]
    periphery_rect poly [expr {$x1 - 0.18}] [expr {$gy - 0.075}] [expr {$x2 + 0.18}] [expr {$gy + 0.075}]
    foreach px [list 0.28 4.72] {
        periphery_rect poly [expr {$px - 0.15}] [expr {$gy - 0.15}] [expr {$px + 0.15}] [expr {$gy + 0.15}]
        periphery_rect pc [expr {$px - 0.08}] [expr {$gy - 0.08}] [expr {$px + 0.08}] [expr {$gy + 0.08}]
    }
    periphery_rect m1 0.20 [expr {$ytop - 0.23}] 4.80 [expr {$ytop - 0.07}]
    periphery_rect m1 0.20 [expr {$ytop - 0.76}] 4.80 [expr {$ytop - 0.60}]
    periphery_rect m1 0.20 [expr {$ytop - 0.76}] 0.36 [expr {$ytop - 0.07}]
    periphery_rect m1 4.64 [expr {$ytop - 0.76}] 4.80 [expr {$ytop - 0.07}]
}

# XMIN1 (gate BL) and XMIN2 (gate BLB), 8.0/0.15 each: wide input pair for gain
# and area against offset. Each is drawn as two 4.0 um fingers with horizontal
# gates, stacked A B B A in y on three diffusions, [S A D_A] [D_B B S B D_B]
# [D_A A S], so the two devices share one centroid and each drain has two end
# strips of the same size. Do not merge the diffusions: on one strip drain_l
# takes both outer rows and drain_r a middle one, and that junction mismatch
# alone gives tens of mV of offset. The sides mirror about x = 2.5: BL gates
# are contacted on the left, BLB gates on the right, and drain_l, tail and
# drain_r leave on Metal2 at mirrored x.
# Returns the y of the top tail row, of the top drain row and the bottom edge.
proc periphery_input_pair {ytop} {
    set x1 0.5
    set x2 4.5

    # top dummy, tied straight up to the VSS strap
    periphery_dummy $ytop $x1 $x2
    set ytie [expr {$ytop - 0.15}]
    periphery_rect m1 2.35 [expr {$ytie - 0.105}] 2.65 [expr {$ytie + 0.105}]
    periphery_via1 2.5 $ytie h
    periphery_via2 2.5 $ytie
    periphery_via3 2.5 $ytie

    # bitline taps in the gap above the pair
    set ytap [expr {$ytop - 1.055}]
    set ymain [expr {$ytop - 1.28}]

    # active fingers: rows and gates alternate down each diffusion, rows 0.53
    # apart. The diffusions keep 0.50 apart, not the minimum, because the facing
    # drain_l and drain_r rows would add to the differential load of the pair.
    set islands {
        {tail BL drain_l}
        {drain_r BLB tail BLB drain_r}
        {drain_l BL tail}
    }
    set xvia {drain_l 1.7 tail 2.5 drain_r 3.3}
    set gap 0.50
    set top $ymain
    set rows {}
    set gates {}
    foreach island $islands {
        set count [expr {([llength $island] + 1) / 2}]
        set bottom [expr {$top - 0.30 - 0.53 * ($count - 1)}]
        periphery_rect ndiff $x1 $bottom $x2 $top
        set k 0
        foreach net $island {
            set y [expr {$top - 0.15 - 0.265 * $k}]
            if {$k % 2 == 0} {
                lappend rows $net $y
                periphery_rect ndc 0.62 [expr {$y - 0.08}] 4.38 [expr {$y + 0.08}]
                periphery_rect m1 0.57 [expr {$y - 0.08}] 4.43 [expr {$y + 0.08}]
                periphery_via1 [dict get $xvia $net] $y h
            } else {
                lappend gates $net $y
                periphery_rect poly [expr {$x1 - 0.18}] [expr {$y - 0.075}] [expr {$x2 + 0.18}] [expr {$y + 0.075}]
                set px [expr {$net eq "BL" ? 0.28 : 4.72}]
                periphery_rect poly [expr {$px - 0.15}] [expr {$y - 0.15}] [expr {$px + 0.15}] [expr {$y + 0.15}]
                periphery_rect pc [expr {$px - 0.08}] [expr {$y - 0.08}] [expr {$px + 0.08}] [expr {$y + 0.08}]
            }
            incr k
        }
        set top [expr {$bottom - $gap}]
    }
    set ybot [expr {$top + $gap}]

    # gate straps of equal length on both sides, down to the lowest gate
    set sbot [expr {[lindex $gates end] - 0.13}]
    periphery_rect m1 0.20 $sbot 0.36 [expr {$ytap + 0.105}]
    periphery_rect m1 4.64 $sbot 4.80 [expr {$ytap + 0.105}]
    periphery_rect m1 0.20 [expr {$ytap - 0.105}] 1.15 [expr {$ytap + 0.105}]
    periphery_rect m1 3.85 [expr {$ytap - 0.105}] 4.80 [expr {$ytap + 0.105}]
    periphery_via1 1.0 $ytap h
    periphery_via1 4.0 $ytap h

    # highest tail and drain rows, where the Metal2 columns start
    set ytail ""
    set ydrain ""
    foreach {net y} $rows {
        if {$net eq "tail" && $ytail eq ""} { set ytail $y }
        if {$net ne "tail" && $ydrain eq ""} { set ydrain $y }
    }

    # bottom dummy, tied down to the rail below
    set ydummy [expr {$ybot - 0.45}]
    periphery_dummy $ydummy $x1 $x2
    return [list $ytail $ydrain [expr {$ydummy - 0.83}]]
}

# SENSE AMPLIFIER CORE

# Below the input pair: a VSS tap rail, the tail device, the NMOS latch pair,
# a routing channel, the PMOS latch pair with the four resets, and a VDD rail.
# Every node is drawn mirrored about x = 2.5 (drain_l with drain_r, out_l with
# out_r) and sae_col is tied in at both sides, so that BL and BLB couple equally
# into their own halves.
# Returns the y of the VDD rail and of the sae_col tap at the tail gate.
proc periphery_sense_core {ytail ydrain ydummy} {
    # tap rail under the bottom dummy, tied to the strap beside the tail line
    set yrail [expr {$ydummy - 0.50}]
    periphery_rail VSS $yrail
    periphery_rect m1 0.20 $yrail 0.36 [expr {$ydummy + 0.07}]
    periphery_rect m1 4.64 $yrail 4.80 [expr {$ydummy + 0.07}]
    periphery_stack 0.4 2.5 $yrail
    periphery_stack 4.6 2.5 $yrail

    # XMTAIL 0.3/0.3, horizontal gate: weak tail, inputs integrate at low overdrive
    set top [expr {$yrail - 0.50}]
    set gc [expr {$top - 0.49}]
    set tc [expr {$gc - 0.50}]
    periphery_rect ndiff 2.35 [expr {$tc - 0.15}] 2.65 $top
    periphery_rect ndc 2.42 [expr {$top - 0.23}] 2.58 [expr {$top - 0.07}]
    periphery_rect m1 2.42 [expr {$top - 0.28}] 2.58 $yrail
    periphery_rect poly 1.98 [expr {$gc - 0.15}] 3.02 [expr {$gc + 0.15}]
    foreach {x xa xb xv} {2.13 0.25 2.26 0.4 2.87 2.74 4.75 4.6} {
        periphery_rect pc [expr {$x - 0.08}] [expr {$gc - 0.08}] [expr {$x + 0.08}] [expr {$gc + 0.08}]
        periphery_rect m1 $xa [expr {$gc - 0.105}] $xb [expr {$gc + 0.105}]
        periphery_via1 $xv $gc h
    }
    periphery_rect ndc 2.42 [expr {$tc - 0.08}] 2.58 [expr {$tc + 0.08}]
    periphery_rect m1 2.345 [expr {$tc - 0.15}] 2.655 [expr {$tc + 0.15}]
    periphery_via1 2.5 $tc v
    periphery_rect m2 2.4 [expr {$tc - 0.15}] 2.6 [expr {$ytail + 0.105}]

    # drain_l and drain_r come down on Metal2 and cross to the outer columns
    set yjog [expr {$gc - 0.45}]
    periphery_rect m2 1.6 $yjog 1.8 [expr {$ydrain + 0.105}]
    periphery_rect m2 3.2 $yjog 3.4 [expr {$ydrain + 0.105}]
    periphery_via1 1.7 $yjog h
    periphery_via1 3.3 $yjog h
    periphery_rect m1 0.64 [expr {$yjog - 0.105}] 1.85 [expr {$yjog + 0.105}]
    periphery_rect m1 3.15 [expr {$yjog - 0.105}] 4.36 [expr {$yjog + 0.105}]

    # XMX1, XMX2 2.0/0.4: latch, area for offset
    set ntop [expr {$yjog - 0.30}]
    set nbot [expr {$ntop - 2.0}]
    set ptop [expr {$nbot - 1.45}]
    set hi [expr {$nbot - 0.36}]
    set lo [expr {$ptop + 0.51}]
    foreach {d1 d2 g1 g2} {0.57 2.01 1.09 1.49 2.99 4.43 3.51 3.91} {
        periphery_rect ndiff $d1 $nbot $d2 $ntop
        periphery_rect poly $g1 [expr {$lo - 0.15}] $g2 [expr {$ntop + 0.18}]
    }
    foreach x {0.72 1.86 3.14 4.28} {
        periphery_rect ndc [expr {$x - 0.08}] [expr {$nbot + 0.07}] [expr {$x + 0.08}] [expr {$ntop - 0.07}]
        periphery_rect m1 [expr {$x - 0.08}] [expr {$nbot + 0.02}] [expr {$x + 0.08}] [expr {$ntop - 0.02}]
    }
    periphery_rect m1 0.64 [expr {$ntop - 0.02}] 0.80 $yjog
    periphery_rect m1 4.20 [expr {$ntop - 0.02}] 4.36 $yjog

    # channel: all four columns run through on Metal1, and each output crosses
    # to the opposite gates on Metal2 (out_l on the upper track, out_r on the
    # lower), so the two routes are mirror images apart from their height
    foreach x {0.72 1.86 3.14 4.28} {
        periphery_rect m1 [expr {$x - 0.08}] [expr {$ptop - 0.1}] [expr {$x + 0.08}] [expr {$nbot + 0.1}]
    }
    foreach {y xcolumn xpmos xnmos} [list $hi 1.86 2.73 3.58 $lo 3.14 2.27 1.42] {
        periphery_pc $xpmos $y
        periphery_pc $xnmos $y
        foreach x [list $xcolumn $xpmos $xnmos] {
            periphery_via1 $x $y v
        }
        periphery_rect m2 [expr {min($xcolumn, $xnmos) - 0.105}] [expr {$y - 0.105}] \
            [expr {max($xcolumn, $xnmos) + 0.105}] [expr {$y + 0.105}]
    }

    # XMR3 XMR1 XMPX1 | XMPX2 XMR2 XMR4, mirrored about x = 2.5
    # XMR1..4 0.3/0.13: reset, min L; XMPX1, XMPX2 0.6/0.2: small, larger raised offset
    set xs [periphery_strip p 0.64 $ptop -1 {
        {c} {g 0.3 0.13} {c} {g 0.3 0.13} {c} {g 0.6 0.2} {c}
        {g 0.6 0.2} {c} {g 0.3 0.13} {c} {g 0.3 0.13} {c}
    } 0.14]
    set ybar [expr {$ptop - 1.025}]
    foreach i {1 3 9 11} {
        set x [lindex $xs $i]
        periphery_rect poly [expr {$x - 0.065}] [expr {$ybar - 0.065}] [expr {$x + 0.065}] [expr {$ptop + 0.18}]
    }
    periphery_gate 2.18 0.2 $ptop -1 0.6 [expr {$hi + 0.15}]
    periphery_gate 2.82 0.2 $ptop -1 0.6 [expr {$hi + 0.15}]

    # the four reset gates share one poly bar, tied to sae_col at both ends
    periphery_rect poly 0.50 [expr {$ybar - 0.065}] 4.50 [expr {$ybar + 0.065}]
    foreach {x xa xb xv} {0.55 0.25 0.55 0.4 4.45 4.45 4.75 4.6} {
        periphery_pc $x $ybar
        periphery_rect m1 $xa [expr {$ybar - 0.105}] $xb [expr {$ybar + 0.105}]
        periphery_via1 $xv $ybar h
    }

    # outputs leave on Metal2 from their PMOS columns
    periphery_via1 1.86 [expr {$ptop - 0.30}] v
    periphery_via1 3.14 [expr {$ptop - 0.30}] v

    set yvdd [expr {$ptop - 1.55}]
    periphery_rail VDD $yvdd
    foreach i {2 6 10} {
        set x [lindex $xs $i]
        periphery_rect m1 [expr {$x - 0.08}] $yvdd [expr {$x + 0.08}] [expr {$ptop - 0.1}]
    }
    periphery_stack 2.5 0.4 $yvdd
    periphery_stack 2.5 4.6 $yvdd
    periphery_rect nwell 0 [expr {$yvdd - 0.5}] 5.0 [expr {$ptop + 0.65}]

    # out_l and out_r move clear of the set-reset latch gates before crossing the rail
    periphery_rect m2 1.755 [expr {$yvdd - 0.5}] 1.965 [expr {$ptop - 0.30}]
    periphery_rect m2 3.035 [expr {$yvdd - 0.5}] 3.245 [expr {$ptop - 0.30}]
    return [list $yvdd $gc]
}

# SET-RESET LATCH

# Two NAND2 gates mirrored about x = 2.5, with a break in the NMOS diffusion:
#   OUT   = NAND(out_l, out_b)   XMPSET XMPSETF XMNSETF XMNSET
#   out_b = NAND(out_r, OUT)     XMPRST XMPRSTF XMNRSTF XMNRST
# out_l and out_r arrive on Metal2 and reach the outer gates above the PMOS;
# the two feedback nets cross in the channel. Returns the y of the VSS rail.
proc periphery_latch {yvdd} {
    set pedge [expr {$yvdd - 1.15}]
    set hi [expr {$pedge - 0.36}]
    set mid [expr {$hi - 0.45}]
    set lo [expr {$mid - 0.45}]
    set nedge [expr {$lo - 0.36}]
    set yvss [expr {$nedge - 0.80}]

    # XMPSET XMPSETF XMPRSTF XMPRST 0.3/0.13: min load on latch node, set-reset feedback
    set xs [periphery_strip p 0.385 $pedge 1 {
        {c} {g 0.3 0.13} {c} {g 0.3 0.13} {c} {x} {c} {g 0.3 0.13} {c} {g 0.3 0.13} {c}
    }]
    # XMNSET XMNRST 0.15/0.13: min load, next to ground; XMNSETF XMNRSTF 0.3/0.13: feedback
    periphery_strip n 0.385 $nedge -1 {
        {c} {g 0.15 0.13} {d} {g 0.3 0.13} {c} {x} {c} {g 0.3 0.13} {d} {g 0.15 0.13} {c}
    }
    lassign $xs c0 g1 c2 g3 c4 - c5 g5 c6 g7 c8
    foreach {g w} [list $g1 0.15 $g7 0.15] {
        periphery_rect poly [expr {$g - 0.065}] [expr {$nedge - $w - 0.18}] [expr {$g + 0.065}] [expr {$pedge + 0.81}]
    }
    foreach {g w} [list $g3 0.3 $g5 0.3] {
        periphery_gate $g 0.13 $nedge -1 $w [expr {$pedge + 0.48}]
    }

    # inputs above the PMOS
    set band [expr {$pedge + 0.66}]
    periphery_pc $g1 $band
    periphery_pc $g7 $band
    periphery_via1 1.86 $band v
    periphery_via1 3.14 $band v
    periphery_rect m1 $g1 [expr {$band - 0.105}] 1.965 [expr {$band + 0.105}]
    periphery_rect m1 3.035 [expr {$band - 0.105}] $g7 [expr {$band + 0.105}]
    periphery_rect m2 1.755 $band 1.965 [expr {$yvdd + 0.1}]
    periphery_rect m2 3.035 $band 3.245 [expr {$yvdd + 0.1}]

    # supplies
    foreach x [list $c0 $c4 $c5 $c8] {
        periphery_rect m1 [expr {$x - 0.08}] [expr {$pedge + 0.1}] [expr {$x + 0.08}] $yvdd
    }
    foreach x [list $c0 $c8] {
        periphery_rect m1 [expr {$x - 0.08}] $yvss [expr {$x + 0.08}] [expr {$nedge - 0.1}]
    }

    # feedback: out_b over the top level to XMPSETF/XMNSETF, OUT under it to XMPRSTF/XMNRSTF
    periphery_pc $g3 $hi
    periphery_pc $g5 $lo
    periphery_rect m1 [expr {$g3 - 0.15}] [expr {$hi - 0.105}] [expr {$c6 + 0.08}] [expr {$hi + 0.105}]
    periphery_rect m1 [expr {$c2 - 0.08}] [expr {$mid - 0.105}] [expr {$c4 + 0.08}] [expr {$mid + 0.105}]
    periphery_rect m1 [expr {$c5 - 0.08}] [expr {$mid - 0.105}] [expr {$c6 + 0.08}] [expr {$mid + 0.105}]
    periphery_rect m1 [expr {$c4 - 0.08}] [expr {$lo - 0.105}] [expr {$g5 + 0.15}] [expr {$lo + 0.105}]
    periphery_rect m1 [expr {$c2 - 0.08}] [expr {$mid - 0.1}] [expr {$c2 + 0.08}] [expr {$pedge + 0.1}]
    periphery_rect m1 [expr {$c6 - 0.08}] [expr {$mid - 0.1}] [expr {$c6 + 0.08}] [expr {$pedge + 0.1}]
    periphery_rect m1 [expr {$c4 - 0.08}] [expr {$nedge - 0.1}] [expr {$c4 + 0.08}] [expr {$mid + 0.1}]
    periphery_rect m1 [expr {$c5 - 0.155}] [expr {$nedge - 0.30}] [expr {$c5 + 0.155}] $nedge
    periphery_via1 $c5 [expr {$nedge - 0.15}] h
    periphery_via1 $c5 $mid h
    periphery_rect m2 [expr {$c5 - 0.105}] [expr {$nedge - 0.15}] [expr {$c5 + 0.105}] $mid

    # OUT leaves on Metal2 for the mux leg
    periphery_via1 3.25 $lo v
    periphery_rect m2 3.15 [expr {$yvss - 0.5}] 3.35 $lo

    periphery_rail VSS $yvss
    periphery_stack 2.5 2.5 $yvss
    periphery_rect nwell 0 [expr {$pedge - 0.8}] 5.0 $yvdd
    return $yvss
}

# ROUTING

proc periphery_m1h {y x1 x2} { periphery_rect m1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}] }
proc periphery_m1v {x y1 y2} { periphery_rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2 }
proc periphery_m2v {x y1 y2} { periphery_rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc periphery_m3h {y x1 x2} { periphery_rect m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}] }

# CMOS ROWS

# A PMOS strip and an NMOS strip with the same item pattern, so that their
# gates line up across the channel between pedge and nedge. A drain that
# crosses the channel on Metal1 keeps 0.27 from its gates, so that a poly
# contact pad on the next gate still clears it. Supply contacts keep 0.14.
proc periphery_row {x0 pedge pdir pitems nedge ndir nitems} {
    set xs [periphery_strip p $x0 $pedge $pdir $pitems]
    periphery_strip n $x0 $nedge $ndir $nitems
    return $xs
}

# Gate column from the far side of the PMOS to the far side of the NMOS
proc periphery_column {x pedge pdir wp nedge ndir wn} {
    set y1 [expr {$pedge + $pdir * ($wp + 0.18)}]
    set y2 [expr {$nedge + $ndir * ($wn + 0.18)}]
    periphery_rect poly [expr {$x - 0.065}] [expr {min($y1, $y2)}] [expr {$x + 0.065}] [expr {max($y1, $y2)}]
}

# MUX LEG

# Two logic rows hung below the VSS rail at y0 and sharing a VDD rail:
#   upper row  sae_b = NAND(SAE, SEL), sae_col = NOT sae_b
#   lower row  sel_b = NOT SEL, out_b = NOT sa_out, DOUT tristate
# SEL comes up on Metal2 at x 2.8, sa_out comes down at x 3.25 and DOUT leaves
# downward at the tristate output. Returns the y of the VSS rail below, the y
# of the SAE line and the x of the DOUT line.
proc periphery_mux {y0} {
    set nedge [expr {$y0 - 1.0}]
    set ta [expr {$nedge - 0.36}]
    set tb [expr {$ta - 0.45}]
    set tc [expr {$tb - 0.45}]
    set pedge [expr {$tc - 0.36}]
    set y1 [expr {$pedge - 1.55}]

    # XMPSAEA XMPSAEB XMNSAEA XMNSAEB 0.4/0.13: SAE gate for the column
    # XMPSAE 1.0/0.13, XMNSAE 0.5/0.13: drive the tail and the four resets
    set xs [periphery_row 1.9 $pedge -1 {
        {c 0.27} {g 0.4 0.13} {c 0.27} {g 0.4 0.13} {c 0.14} {g 1.0 0.13} {c 0.27}
    } $nedge 1 {
        {c 0.27} {g 0.4 0.13} {d 0.27} {g 0.4 0.13} {c 0.14} {g 0.5 0.13} {c 0.27}
    }]
    lassign $xs c0 g1 c2 g3 c4 g5 c6
    foreach {x wp wn} [list $g1 0.4 0.4 $g3 0.4 0.4 $g5 1.0 0.5] {
        periphery_column $x $pedge -1 $wp $nedge 1 $wn
    }
    foreach x [list $c0 $c4] {
        periphery_m1v $x $y1 [expr {$pedge - 0.1}]
    }
    periphery_m1v $c4 [expr {$nedge + 0.1}] $y0

    # sae_b
    periphery_m1v $c0 [expr {$tb - 0.105}] [expr {$nedge + 0.1}]
    periphery_m1v $c2 [expr {$pedge - 0.1}] [expr {$tb + 0.105}]
    periphery_m1h $tb [expr {$c0 - 0.08}] $g5
    periphery_pc $g5 $tb

    # sae_col up to the amplifier on Metal2 at x 4.6
    periphery_m1v $c6 [expr {$pedge - 0.1}] [expr {$nedge + 0.1}]
    periphery_m1h $ta $c6 4.75
    periphery_via1 4.6 $ta h

    # SEL
    periphery_pc $g3 $ta
    periphery_rect m1 2.695 [expr {$ta - 0.155}] $g3 [expr {$ta + 0.155}]
    periphery_via1 2.8 $ta v

    # SAE line
    periphery_pc $g1 $tc
    periphery_m1h $tc 1.95 $g1
    periphery_via1 1.95 $tc v
    periphery_via2 1.95 $tc
    periphery_m3h $tc 0 5.0

    # VDD rail shared with the lower row, tied to both straps
    periphery_rail VDD $y1
    periphery_stack 0.4 4.6 $y1
    periphery_via3 0.4 $y1

    set pedge2 [expr {$y1 - 1.55}]
    set ta2 [expr {$pedge2 - 0.36}]
    set tb2 [expr {$ta2 - 0.45}]
    set tc2 [expr {$tb2 - 0.45}]
    set nedge2 [expr {$tc2 - 0.36}]
    set y2 [expr {$nedge2 - 1.0}]

    # XMPSEL 0.3/0.13, XMNSEL 0.15/0.13: min size
    # XMPT1 XMPT2 1.0/0.13, XMNT1 XMNT2 0.5/0.13: data line pull-up and pull-down,
    # the middle gate is split (sel_b on the PMOS, SEL on the NMOS)
    # XMPOUT 0.3/0.13, XMNOUT 0.15/0.13: min size
    set xs [periphery_row 0.405 $pedge2 1 {
        {c 0.27} {g 0.3 0.13} {c 0.14} {x} {c 0.27} {g 1.0 0.13} {d 0.14}
        {g 1.0 0.13} {c 0.14} {g 0.3 0.13} {c 0.27}
    } $nedge2 -1 {
        {c 0.27} {g 0.15 0.13} {c 0.14} {x} {c 0.27} {g 0.5 0.13} {d 0.14}
        {g 0.5 0.13} {c 0.14} {g 0.15 0.13} {c 0.27}
    }]
    lassign $xs c0 g1 c2 - c4 g5 - g7 c8 g9 c10
    foreach {x wp wn} [list $g1 0.3 0.15 $g7 1.0 0.5 $g9 0.3 0.15] {
        periphery_column $x $pedge2 1 $wp $nedge2 -1 $wn
    }
    periphery_rect poly [expr {$g5 - 0.065}] $ta2 [expr {$g5 + 0.065}] [expr {$pedge2 + 1.18}]
    periphery_rect poly [expr {$g5 - 0.065}] [expr {$nedge2 - 0.68}] [expr {$g5 + 0.065}] $tc2
    foreach x [list $c2 $c8] {
        periphery_m1v $x [expr {$pedge2 + 0.1}] $y1
        periphery_m1v $x $y2 [expr {$nedge2 - 0.1}]
    }

    # sel_b to the tristate PMOS
    periphery_m1v $c0 [expr {$nedge2 - 0.1}] [expr {$pedge2 + 0.1}]
    periphery_pc $g5 $ta2
    periphery_m1h $ta2 [expr {$c0 - 0.08}] $g5

    # SEL to the inverter and the tristate NMOS
    periphery_pc $g1 $tc2
    periphery_pc $g5 $tc2
    periphery_m1h $tc2 $g1 2.905
    periphery_via1 2.8 $tc2 h
    periphery_m2v 2.8 $y2 $ta

    # out_b
    periphery_m1v $c10 [expr {$nedge2 - 0.1}] [expr {$pedge2 + 0.1}]
    periphery_pc $g7 $tb2
    periphery_m1h $tb2 $g7 [expr {$c10 + 0.08}]

    # sa_out from the set-reset latch
    periphery_pc $g9 $ta2
    periphery_via1 3.25 $ta2 v
    periphery_m2v 3.25 $ta2 [expr {$y0 - 0.5}]

    # DOUT leaves on Metal2 from both tristate drains
    periphery_via1 $c4 [expr {$pedge2 + 0.5}] v
    periphery_via1 $c4 [expr {$nedge2 - 0.25}] v
    periphery_rect m1 [expr {$c4 - 0.105}] [expr {$nedge2 - 0.48}] [expr {$c4 + 0.105}] [expr {$nedge2 - 0.02}]
    periphery_m2v $c4 $y2 [expr {$pedge2 + 0.5}]

    periphery_rect nwell 0 [expr {$pedge2 - 0.5}] 5.0 [expr {$pedge + 0.5}]
    periphery_rail VSS $y2
    periphery_stack 2.2 2.5 $y2
    return [list $y2 $tc $c4]
}

# WRITE DRIVER AND WDEN GATE

# Narrow Via1 + Via2 stack: Metal2 0.21 wide and long enough for the area
# rule, so that it fits beside a Metal2 line 0.21 away
proc periphery_via12 {x y} {
    periphery_via1 $x $y v
    periphery_rect m2 [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
    periphery_rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    periphery_rect m3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# Via2 alone with a narrow Metal2 landing, for a hop between Metal2 lines
proc periphery_via2n {x y} {
    periphery_rect m2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    periphery_rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    periphery_rect m3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# Four rows below the VSS rail at y2, then the pins:
#   WDEN row   wden_b = NAND(WDEN, SEL), wden_col = NOT wden_b, enable_b = NOT wden_col
#   D row      data_b = NOT D
#   NOR row    pull_bl = NOR(enable_b, D), pull_blb = NOR(enable_b, data_b)
#   stack row  BL and BLB pulled to VSS through two series NMOS each
# Vertical Metal2 between the rows: wden_col 3.45, enable_b 3.0, data_b 4.45,
# D 1.99, pull_bl 1.55, pull_blb 4.48. SEL and DOUT arrive on Metal2 and go on
# to the bottom on Metal3 at x 0.9 and 1.31, over BL and clear of those lines.
# The VSS rails tie to the strap at x 2.5 and the VDD rails at x 0.4, where no
# vertical line crosses. Returns the y of the WDEN line and of the bottom.
proc periphery_write {y2 xdout} {
    # WDEN row
    set nedge [expr {$y2 - 0.8}]
    set ta [expr {$nedge - 0.36}]
    set tb [expr {$ta - 0.45}]
    set tc [expr {$tb - 0.45}]
    set pedge [expr {$tc - 0.36}]
    set y3 [expr {$pedge - 1.15}]

    # XMPWRA XMPWRB XMNWRA XMNWRB 0.3/0.13: WDEN gate for the column
    # XMPWR 0.6/0.13, XMNWR 0.3/0.13: drive the write stack gates
    # XMPEN 0.3/0.13, XMNEN 0.15/0.13: min size, local enable
    set xs [periphery_row 0.9 $pedge -1 {
        {c 0.27} {g 0.3 0.13} {c 0.27} {g 0.3 0.13} {c 0.14} {g 0.6 0.13} {c 0.27}
        {x} {c 0.14} {g 0.3 0.13} {c 0.27}
    } $nedge 1 {
        {c 0.27} {g 0.3 0.13} {d 0.27} {g 0.3 0.13} {c 0.14} {g 0.3 0.13} {c 0.27}
        {x} {c 0.14} {g 0.15 0.13} {c 0.27}
    }]
    lassign $xs c0 g1 c2 g3 c4 g5 c6 - c8 g9 c10
    foreach {x wp wn} [list $g1 0.3 0.3 $g3 0.3 0.3 $g5 0.6 0.3 $g9 0.3 0.15] {
        periphery_column $x $pedge -1 $wp $nedge 1 $wn
    }
    foreach x [list $c0 $c4 $c8] {
        periphery_m1v $x $y3 [expr {$pedge - 0.1}]
    }
    foreach x [list $c4 $c8] {
        periphery_m1v $x [expr {$nedge + 0.1}] $y2
    }

    # wden_b
    periphery_m1v $c0 [expr {$tb - 0.105}] [expr {$nedge + 0.1}]
    periphery_m1v $c2 [expr {$pedge - 0.1}] [expr {$tb + 0.105}]
    periphery_m1h $tb [expr {$c0 - 0.08}] $g5
    periphery_pc $g5 $tb

    # WDEN line
    periphery_pc $g1 $ta
    periphery_m1h $ta $g1 2.2
    periphery_via12 2.2 $ta
    periphery_m3h $ta 0 5.0

    # SEL arrives on Metal2 and leaves for the pin on Metal3
    periphery_pc $g3 $tc
    periphery_m1h $tc $g3 2.95
    periphery_via1 2.8 $tc h
    periphery_m2v 2.8 $tc $y2
    periphery_via2 2.8 $tc
    periphery_m3h $tc 0.8 2.8

    # wden_col to the enable inverter and down on Metal2 at x 3.45
    periphery_m1v $c6 [expr {$pedge - 0.1}] [expr {$nedge + 0.1}]
    periphery_pc $g9 $ta
    periphery_m1h $ta [expr {$c6 - 0.08}] $g9
    periphery_rect m1 [expr {$c6 - 0.08}] [expr {$ta - 0.15}] 3.555 [expr {$ta + 0.15}]
    periphery_via1 3.45 $ta v

    # enable_b leaves from the PMOS drain and hops over wden_col on Metal3
    periphery_m1v $c10 [expr {$pedge - 0.1}] [expr {$nedge + 0.1}]
    set yhop [expr {$pedge - 0.55}]
    periphery_via1 $c10 [expr {$pedge - 0.15}] v
    periphery_rect m1 [expr {$c10 - 0.105}] [expr {$pedge - 0.3}] [expr {$c10 + 0.105}] $pedge
    periphery_rect m2 [expr {$c10 - 0.105}] [expr {$yhop - 0.15}] [expr {$c10 + 0.105}] [expr {$pedge - 0.15}]
    periphery_via2n $c10 $yhop
    periphery_m3h $yhop 3.0 $c10
    periphery_via2n 3.0 $yhop

    periphery_rail VDD $y3
    periphery_stack 0.4 0.4 $y3
    periphery_via3 0.4 $y3

    # D row
    set pedge4 [expr {$y3 - 0.85}]
    set ta4 [expr {$pedge4 - 0.36}]
    set tb4 [expr {$ta4 - 0.45}]
    set tc4 [expr {$tb4 - 0.45}]
    set nedge4 [expr {$tc4 - 0.36}]
    set y4 [expr {$nedge4 - 0.8}]

    # XMPD 0.3/0.13, XMND 0.15/0.13: min size, local data
    set xs [periphery_row 3.67 $pedge4 1 {
        {c 0.14} {g 0.3 0.13} {c 0.27}
    } $nedge4 -1 {
        {c 0.14} {g 0.15 0.13} {c 0.27}
    }]
    lassign $xs d0 d1 d2
    periphery_column $d1 $pedge4 1 0.3 $nedge4 -1 0.15
    periphery_m1v $d0 [expr {$pedge4 + 0.1}] $y3
    periphery_m1v $d0 $y4 [expr {$nedge4 - 0.1}]
    periphery_m1v $d2 [expr {$nedge4 - 0.1}] [expr {$pedge4 + 0.1}]
    periphery_pc $d1 $tc4
    periphery_m1h $tc4 1.885 $d1
    periphery_via1 1.99 $tc4 v

    # DOUT moves to Metal3 above the D row
    set ydout [expr {$pedge4 + 0.15}]
    periphery_m2v $xdout $ydout $y2
    periphery_via2 $xdout $ydout
    periphery_rect m3 1.21 [expr {$ydout - 0.19}] $xdout [expr {$ydout + 0.19}]

    # data_b leaves from the NMOS drain
    periphery_via1 $d2 [expr {$nedge4 - 0.15}] v

    periphery_rect nwell 0 [expr {$pedge4 - 0.5}] 5.0 [expr {$pedge + 0.5}]
    periphery_rail VSS $y4
    periphery_stack 2.5 2.5 $y4

    # NOR row
    set nedge5 [expr {$y4 - 0.8}]
    set ta5 [expr {$nedge5 - 0.36}]
    set tb5 [expr {$ta5 - 0.45}]
    set tc5 [expr {$tb5 - 0.45}]
    set pedge5 [expr {$tc5 - 0.36}]
    set y5 [expr {$pedge5 - 1.15}]

    # XMPBLA XMPBLB XMPBLBA XMPBLBB 0.6/0.13 and XMNBLA XMNBLB XMNBLBA XMNBLBB
    # 0.15/0.13: each drives one stack gate
    set xs [periphery_row 1.47 $pedge5 -1 {
        {c 0.27} {g 0.6 0.13} {d 0.27} {g 0.6 0.13} {c 0.14} {g 0.6 0.13} {d 0.27}
        {g 0.6 0.13} {c 0.14}
    } $nedge5 1 {
        {c 0.27} {g 0.15 0.13} {c 0.27} {g 0.15 0.13} {c 0.14} {g 0.15 0.13} {c 0.27}
        {g 0.15 0.13} {c 0.14}
    }]
    lassign $xs n0 n1 n2 n3 n4 n5 n6 n7 n8
    foreach x [list $n1 $n3 $n5 $n7] {
        periphery_column $x $pedge5 -1 0.6 $nedge5 1 0.15
    }
    foreach x [list $n0 $n4 $n8] {
        periphery_m1v $x [expr {$nedge5 + 0.1}] $y4
    }
    periphery_m1v $n4 $y5 [expr {$pedge5 - 0.1}]

    # pull_bl and pull_blb join on the lowest track and leave from the PMOS drains
    foreach {p n} [list $n0 $n2 $n8 $n6] {
        periphery_m1v $n [expr {$tc5 - 0.105}] [expr {$nedge5 + 0.1}]
        periphery_m1v $p [expr {$pedge5 - 0.1}] [expr {$tc5 + 0.105}]
        periphery_m1h $tc5 [expr {min($p, $n) - 0.08}] [expr {max($p, $n) + 0.08}]
        periphery_via1 $p [expr {$pedge5 - 0.3}] v
    }

    # D, enable_b, data_b
    periphery_pc $n1 $ta5
    periphery_via1 1.99 $ta5 v
    periphery_m2v 1.99 $ta5 $tc4
    periphery_pc $n3 $tb5
    periphery_pc $n5 $tb5
    periphery_rect m1 [expr {$n3 - 0.15}] [expr {$tb5 - 0.155}] [expr {$n5 + 0.15}] [expr {$tb5 + 0.155}]
    periphery_via1 3.0 $tb5 v
    periphery_m2v 3.0 $tb5 $yhop
    periphery_pc $n7 $ta5
    periphery_m1h $ta5 $n7 4.555
    periphery_via1 4.45 $ta5 v
    periphery_m2v 4.45 $ta5 [expr {$nedge4 - 0.15}]

    periphery_rail VDD $y5
    periphery_stack 0.4 0.4 $y5
    periphery_via3 0.4 $y5
    periphery_rect nwell 0 [expr {$y5 - 0.5}] 5.0 [expr {$pedge5 + 0.5}]

    # stack row
    set y6 [expr {$y5 - 1.3}]
    set top6 [expr {$y6 - 0.5}]
    set nedge6 [expr {$top6 - 0.6}]
    set t1 [expr {$nedge6 - 0.36}]
    set t2 [expr {$t1 - 0.45}]
    set t3 [expr {$t2 - 0.45}]
    set ybottom [expr {$t3 - 0.5}]
    periphery_rail VSS $y6
    periphery_stack 2.5 2.5 $y6

    # XMN1 XMN2 XMN3 XMN4 0.6/0.13: write stack, min L leaks least
    set xs [periphery_strip n 0.92 $nedge6 1 {
        {c 0.23} {g 0.6 0.13} {d 0.23} {g 0.6 0.13} {c 0.23} {g 0.6 0.13} {d 0.23}
        {g 0.6 0.13} {c 0.23}
    }]
    lassign $xs s0 s1 - s3 s4 s5 - s7 s8
    foreach {x y} [list $s1 $t2 $s3 $t1 $s5 $t1 $s7 $t2] {
        periphery_rect poly [expr {$x - 0.065}] $y [expr {$x + 0.065}] [expr {$top6 + 0.18}]
        periphery_pc $x $y
    }
    periphery_m1v $s4 [expr {$top6 - 0.1}] $y6
    periphery_via1 $s0 [expr {$nedge6 + 0.3}] v
    periphery_via1 $s8 [expr {$nedge6 + 0.3}] v

    # pull_bl, pull_blb and wden_col
    periphery_m1h $t1 1.4 $s3
    periphery_via1 1.5 $t1 h
    periphery_m2v 1.55 $t1 [expr {$pedge5 - 0.3}]
    periphery_m1h $t1 $s5 4.63
    periphery_via1 4.48 $t1 h
    periphery_m2v 4.48 $t1 [expr {$pedge5 - 0.3}]
    periphery_m1h $t2 $s1 $s7
    periphery_via1 3.45 $t2 v
    periphery_m2v 3.45 $t2 $ta

    # pins: SEL and DOUT come down on Metal3, D on Metal2
    periphery_rect m3 0.8 $t3 1.0 $tc
    periphery_rect m3 1.21 $t3 1.41 $ydout
    periphery_m3h $t3 0.4 1.0
    periphery_via2 0.4 $t3
    periphery_m3h $t3 1.21 2.7
    periphery_via2 2.7 $t3
    periphery_rect m2 0.3 $ybottom 0.5 $t3
    periphery_rect m2 2.6 $ybottom 2.8 $t3
    periphery_rect m2 1.89 $ybottom 2.09 $ta5
    return [list $ta $ybottom]
}

# PART

proc periphery_draw {} {
    load column_periphery -silent
    box values -1 -200 6 1
    erase *
    erase labels

    lassign [periphery_input_pair -0.75] ytail ydrain ydummy
    lassign [periphery_sense_core $ytail $ydrain $ydummy] yvdd ysae
    set yvss [periphery_latch $yvdd]
    lassign [periphery_mux $yvss] yrail ysaeline xdout
    lassign [periphery_write $yrail $xdout] ywden ybottom

    # bitlines and straps over the full height
    periphery_rect m2 0.9 $ybottom 1.1 0
    periphery_rect m2 3.9 $ybottom 4.1 0
    periphery_rect m4 2.3 $ybottom 2.7 0
    periphery_rect m4 0.2 $ybottom 0.6 -0.5
    periphery_rect m4 4.4 $ybottom 4.8 -0.5

    # sae_col runs up both sides, so that its rising edge couples into BL as much as into BLB
    periphery_rect m2 4.5 [expr {$yvss - 1.51}] 4.7 $ysae
    periphery_rect m2 0.3 [expr {$yvss - 1.51}] 0.5 $ysae

    # ports
    set index 0
    set ypin [expr {$ybottom + 0.1}]
    foreach {name layer x y} [list \
        BL m2 1.0 -0.25 BLB m2 4.0 -0.25 SAE m3 0.1 $ysaeline WDEN m3 0.1 $ywden \
        SEL m2 0.4 $ypin D m2 1.99 $ypin DOUT m2 2.7 $ypin \
        VDD m4 0.4 -1.0 VSS m4 2.5 -0.25] {
        box values $x $y $x $y
        label $name c $layer
        port make [incr index]
        dict set ::part_ports $name [list $x $y $x $y]
    }
    return $ybottom
}
# TOP CELL
# The slice places both parts at the origin (the periphery lies below y = 0) and labels each
# port again in the top cell, over the part's own label, in the order of the subcircuit
# column in spice/column.spice.

proc column_port {name layer index} {
    lassign [dict get $::part_ports $name] x1 y1 x2 y2
    # a point label gets a small patch of its own metal, inside the part's line
    if {$x2 - $x1 < 0.1} {
        set x1 [expr {$x1 - 0.05}]
        set x2 [expr {$x2 + 0.05}]
    }
    if {$y2 - $y1 < 0.1} {
        set y1 [expr {$y1 - 0.05}]
        set y2 [expr {$y2 + 0.05}]
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make $index
}

proc column_draw {} {
    cells_draw
    periphery_draw

    cellname create column
    load column
    box values 0 0 0 0
    getcell column_cells child 0 0
    box values 0 0 0 0
    getcell column_periphery child 0 0

    set ports [list BL column_cells metal2 BLB column_cells metal2]
    for {set row 0} {$row < 16} {incr row} {
        lappend ports WL$row column_cells metal3
    }
    lappend ports PRE_N column_cells metal3 SAE column_periphery metal3 WDEN column_periphery metal3 \
        SEL column_periphery metal2 D column_periphery metal2 DOUT column_periphery metal2 \
        VDD column_periphery metal4 VDDA column_cells metal4 VSSA column_cells metal4 VSS column_cells metal4
    set index 0
    foreach {name part layer} $ports {
        column_port $name $layer [incr index]
    }
}

# RUN
# From the project's root: writes build/layout/column.mag with its parts, and the GDS for the
# rule measurements.

drc off
column_draw
file mkdir build/layout
cd build/layout
writeall force column column_cells column_periphery
select top cell
gds write column.gds
quit -noprompt
