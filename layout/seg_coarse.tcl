# Coarse cells of the delay segment and the line of ten
#
# A cell has two rows on a shared vdd rail: the forward row (turn-around and
# forward NANDs) at the bottom, and the return row (dummy and return NANDs)
# drawn upside down above it. In each row the nmos hang from y_n and the pmos
# stand on y_p, in the row's own frame. Every gate is contacted in the band
# between them, nmos pads low and pmos pads high, and the two pads of an input
# are joined by a local interconnect riser. The chain runs on one metal1 track
# in the middle of each band, split at each NAND into its input and output
# parts. The thermometer nets run on metal3 over the vdd rail.

set coarse(y_n) 2.7
set coarse(y_p) 4.2
set coarse(y_m) 6.65
set coarse(height) [expr {2 * $coarse(y_m)}]

# metal1 chain tracks, the return one the image of the forward one
set coarse(t_fwd) [expr {$coarse(y_n) + 0.74}]
set coarse(t_ret) [expr {$coarse(height) - $coarse(t_fwd)}]

# metal3 thermometer tracks
set coarse(t_h) [expr {$coarse(y_m) - 0.42}]
set coarse(t_hb) [expr {$coarse(y_m) + 0.42}]

# pad rows for vias, the nmos pads' and the pmos pads'
set coarse(z_n) [expr {$coarse(y_n) + 0.295}]
set coarse(z_p) [expr {$coarse(y_p) - 0.32}]

# A unit drawn with coarse(mirror) set is reflected about x = coarse(mirror) / 2,
# and the return row, drawn with coarse(flip) set, about the vdd rail.
set coarse(mirror) {}
set coarse(flip) 0

proc rect {layer x0 y0 x1 y1} {
    global coarse
    if {$coarse(mirror) ne ""} {
        lassign [list [expr {$coarse(mirror) - $x1}] [expr {$coarse(mirror) - $x0}]] x0 x1
    }
    if {$coarse(flip)} {
        lassign [list [expr {$coarse(height) - $y1}] [expr {$coarse(height) - $y0}]] y0 y1
    }
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# a height of the cell in the frame of the row being drawn
proc row_y {y} {
    global coarse
    expr {$coarse(flip) ? $coarse(height) - $y : $y}
}

# finger geometry, 0.29 um source and drain, 0.15 um gate
proc stripe_x {x0 i} { expr {$x0 + 0.145 + 0.44 * $i} }
proc gate_x {x0 j} { expr {$x0 + 0.44 * $j - 0.075} }
proc island_length {nf} { expr {0.29 + 0.44 * $nf} }

# contacted island, nmos hanging from ref or pmos standing on it
proc island {kind x0 w nf ref} {
    if {$kind eq "p"} {
        set y0 $ref
        set y1 [expr {$ref + $w}]
        set diff pdiff; set contact pdc; set gate pfet
        set cap_y0 $y1; set cap_y1 [expr {$y1 + 0.13}]
        set neck_y0 [expr {$y0 - 0.155}]; set neck_y1 $y0
    } else {
        set y0 [expr {$ref - $w}]
        set y1 $ref
        set diff ndiff; set contact ndc
        set gate [expr {$kind eq "nlvt" ? "nfetlvt" : "nfet"}]
        set cap_y0 [expr {$y0 - 0.13}]; set cap_y1 $y0
        set neck_y0 $y1; set neck_y1 [expr {$y1 + 0.155}]
    }
    rect $diff $x0 $y0 [expr {$x0 + [island_length $nf]}] $y1
    for {set j 1} {$j <= $nf} {incr j} {
        set gx [gate_x $x0 $j]
        rect poly [expr {$gx - 0.075}] $cap_y0 [expr {$gx + 0.075}] $cap_y1
        rect poly [expr {$gx - 0.075}] $neck_y0 [expr {$gx + 0.075}] $neck_y1
        rect $gate [expr {$gx - 0.075}] $y0 [expr {$gx + 0.075}] $y1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [stripe_x $x0 $i]
        rect li [expr {$sx - 0.085}] [expr {$y0 - 0.04}] [expr {$sx + 0.085}] [expr {$y1 + 0.04}]
        rect $contact [expr {$sx - 0.085}] [expr {$y0 + 0.04}] [expr {$sx + 0.085}] [expr {$y1 - 0.04}]
    }
}

# poly bar over the island's gates, contacted at x = cx
proc gate_bar {kind x0 nf ref cx} {
    if {$kind eq "p"} {
        set bar_y0 [expr {$ref - 0.485}]; set bar_y1 [expr {$ref - 0.155}]
        set pc_y0 [expr {$ref - 0.405}]
        set li_y0 [expr {$ref - 0.435}]; set li_y1 [expr {$ref - 0.235}]
    } else {
        set bar_y0 [expr {$ref + 0.13}]; set bar_y1 [expr {$ref + 0.46}]
        set pc_y0 [expr {$ref + 0.21}]
        set li_y0 [expr {$ref + 0.21}]; set li_y1 [expr {$ref + 0.41}]
    }
    set bx0 [expr {min([gate_x $x0 1] - 0.075, $cx - 0.135)}]
    set bx1 [expr {max([gate_x $x0 $nf] + 0.075, $cx + 0.135)}]
    rect poly $bx0 $bar_y0 $bx1 $bar_y1
    rect pc [expr {$cx - 0.085}] $pc_y0 [expr {$cx + 0.085}] [expr {$pc_y0 + 0.17}]
    rect li [expr {$cx - 0.165}] $li_y0 [expr {$cx + 0.165}] $li_y1
}

# source stripe to its rail, in local interconnect
proc stripe_rail {kind x y0 y1} {
    global coarse
    if {$kind eq "p"} {
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $coarse(y_m)
    } else {
        rect li [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] $y0
    }
}

# drain stripe up to metal2, next to the gate band
proc stripe_via {kind x ref} {
    set s [expr {$kind eq "p" ? 1 : -1}]
    set y0 [expr {$ref + $s * 0.03}]; set y1 [expr {$ref + $s * 0.35}]
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
    set y0 [expr {$ref + $s * 0.105}]; set y1 [expr {$ref + $s * 0.275}]
    rect mcon [expr {$x - 0.085}] [expr {min($y0, $y1)}] [expr {$x + 0.085}] [expr {max($y0, $y1)}]
    set y0 [expr {$ref + $s * 0.06}]; set y1 [expr {$ref + $s * 0.32}]
    rect via1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# local interconnect riser up to metal1
proc li_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# gate pad up to metal2
proc pad_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc m1_run {y x0 x1} {
    rect m1 $x0 [expr {$y - 0.07}] $x1 [expr {$y + 0.07}]
}

proc m2_run {x y0 y1} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.185}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.185}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc m3_run {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
}

# metal2 from a pad to a metal3 track, with its via2
proc to_track {x y_from y} {
    m2_run $x $y_from $y
    via2_at $x $y
}

# two-input NAND: A on the output side of the nmos stack, B below it
# Each device is {w nf} as drawn. Mirrored, B sits to the right of A. The
# output is one local interconnect stripe across the band, and each input has a
# riser beside it. With tie_b the B gates go to the nearest vss stripe. Returns
# the riser x of gate B, gate A and the output, and the right edge.
proc nand {x0 mirror n_a n_b p_a p_b {tie_b 0}} {
    global coarse
    set y_n $coarse(y_n)
    set y_p $coarse(y_p)
    lassign $n_a wna nfna
    lassign $n_b wnb nfnb
    lassign $p_a wpa nfpa
    lassign $p_b wpb nfpb
    set w_b [expr {max([island_length $nfnb], [island_length $nfpb])}]
    set xa [expr {$x0 + $w_b + 0.27}]
    set x_right [expr {$xa + max([island_length $nfna], [island_length $nfpa])}]
    if {$mirror} {
        set coarse(mirror) [expr {$x0 + $x_right}]
    }

    island nlvt $x0 [expr {double($wnb) / $nfnb}] $nfnb $y_n
    island nlvt $xa [expr {double($wna) / $nfna}] $nfna $y_n
    # a narrower pmos B sits against A, for a shorter drain strap
    set xpb [expr {$x0 + $w_b - [island_length $nfpb]}]
    island p $xpb [expr {double($wpb) / $nfpb}] $nfpb $y_p
    island p $xa [expr {double($wpa) / $nfpa}] $nfpa $y_p
    set x_gb [stripe_x $x0 1]
    set x_ga [stripe_x $xa 0]
    set x_out [stripe_x $xa 1]
    foreach kind {nlvt p} ref [list $y_n $y_p] xb [list $x0 $xpb] nfb [list $nfnb $nfpb] nfa [list $nfna $nfpa] {
        gate_bar $kind $xb $nfb $ref $x_gb
        gate_bar $kind $xa $nfa $ref $x_ga
    }
    foreach x [list $x_gb $x_ga] {
        rect li [expr {$x - 0.085}] [expr {$y_n + 0.21}] [expr {$x + 0.085}] [expr {$y_p - 0.235}]
    }
    rect li [expr {$x_out - 0.085}] $y_n [expr {$x_out + 0.085}] $y_p

    # nmos: B sources to vss, B drains and A sources on the mid wire
    set y_bot [expr {$y_n - double($wnb) / $nfnb}]
    for {set i 0} {$i <= $nfnb} {incr i 2} {
        stripe_rail n [stripe_x $x0 $i] $y_bot $y_n
    }
    set mids {}
    for {set i 1} {$i <= $nfnb} {incr i 2} {
        lappend mids [stripe_x $x0 $i]
    }
    for {set i 0} {$i <= $nfna} {incr i 2} {
        lappend mids [stripe_x $xa $i]
    }
    foreach x $mids {
        rect mcon [expr {$x - 0.085}] [expr {$y_n - 0.835}] [expr {$x + 0.085}] [expr {$y_n - 0.665}]
    }
    rect m1 [expr {[lindex $mids 0] - 0.145}] [expr {$y_n - 0.88}] [expr {[lindex $mids end] + 0.145}] [expr {$y_n - 0.62}]
    if {$tie_b} {
        set xs [stripe_x $x0 0]
        rect li [expr {$xs - 0.085}] $y_n [expr {$xs + 0.085}] [expr {$y_n + 0.41}]
        rect li [expr {$xs - 0.085}] [expr {$y_n + 0.21}] [expr {$x_gb + 0.165}] [expr {$y_n + 0.41}]
    }

    # pmos: sources to vdd, drains on one wire
    set outs {}
    foreach x1 [list $xpb $xa] nf [list $nfpb $nfpa] w [list $wpb $wpa] {
        for {set i 0} {$i <= $nf} {incr i 2} {
            stripe_rail p [stripe_x $x1 $i] $y_p [expr {$y_p + double($w) / $nf}]
        }
        for {set i 1} {$i <= $nf} {incr i 2} {
            lappend outs [stripe_x $x1 $i]
        }
    }
    foreach x $outs {
        rect mcon [expr {$x - 0.085}] [expr {$y_p + 0.105}] [expr {$x + 0.085}] [expr {$y_p + 0.275}]
    }
    rect m1 [expr {[lindex $outs 0] - 0.13}] [expr {$y_p + 0.03}] [expr {[lindex $outs end] + 0.13}] [expr {$y_p + 0.35}]

    set xs [list $x_gb $x_ga $x_out]
    if {$mirror} {
        set xs [lmap x $xs {expr {$coarse(mirror) - $x}}]
        set coarse(mirror) {}
    }
    return [concat $xs $x_right]
}

# thin gate pad in one of the pad rows, for the thermometer stages
proc stage_pad {kind g cx} {
    global coarse
    if {$kind eq "p"} {
        set ref $coarse(y_p)
        set bar_y0 [expr {$ref - 0.485}]; set pc_y0 [expr {$ref - 0.405}]; set li_y0 [expr {$ref - 0.435}]
        set cy $coarse(z_p)
    } else {
        set ref $coarse(y_n)
        set bar_y0 [expr {$ref + 0.13}]; set pc_y0 [expr {$ref + 0.21}]; set li_y0 $pc_y0
        set cy $coarse(z_n)
    }
    rect poly [expr {min($g - 0.075, $cx - 0.135)}] $bar_y0 [expr {max($g + 0.075, $cx + 0.135)}] [expr {$bar_y0 + 0.33}]
    rect li [expr {$cx - 0.165}] $li_y0 [expr {$cx + 0.165}] [expr {$li_y0 + 0.2}]
    rect pc [expr {$cx - 0.085}] $pc_y0 [expr {$cx + 0.085}] [expr {$pc_y0 + 0.17}]
    rect mcon [expr {$cx - 0.085}] $pc_y0 [expr {$cx + 0.085}] [expr {$pc_y0 + 0.17}]
    rect m1 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
}

# minimum devices with gates running through the band, one x per gate
proc stage_devices {x0 regions} {
    global coarse
    set y_n $coarse(y_n)
    set y_p $coarse(y_p)
    set xs {}; set xg {}
    set x $x0
    foreach region $regions {
        lappend xs [expr {$x + $region / 2}]
        set x [expr {$x + $region}]
        lappend xg [expr {$x + 0.075}]
        set x [expr {$x + 0.15}]
    }
    set x_end [expr {$x - 0.15}]
    set xg [lrange $xg 0 end-1]
    rect ndiff $x0 [expr {$y_n - 0.42}] $x_end $y_n
    rect pdiff $x0 $y_p $x_end [expr {$y_p + 0.42}]
    foreach g $xg {
        rect poly [expr {$g - 0.075}] [expr {$y_n - 0.55}] [expr {$g + 0.075}] [expr {$y_p + 0.55}]
        rect nfet [expr {$g - 0.075}] [expr {$y_n - 0.42}] [expr {$g + 0.075}] $y_n
        rect pfet [expr {$g - 0.075}] $y_p [expr {$g + 0.075}] [expr {$y_p + 0.42}]
    }
    return [list $xs $xg $x_end]
}

proc stage_contact {kind s} {
    global coarse
    if {$kind eq "p"} {
        set y $coarse(y_p)
        rect li [expr {$s - 0.085}] [expr {$y - 0.04}] [expr {$s + 0.085}] [expr {$y + 0.46}]
        rect pdc [expr {$s - 0.085}] [expr {$y + 0.04}] [expr {$s + 0.085}] [expr {$y + 0.38}]
    } else {
        set y $coarse(y_n)
        rect li [expr {$s - 0.085}] [expr {$y - 0.46}] [expr {$s + 0.085}] [expr {$y + 0.04}]
        rect ndc [expr {$s - 0.085}] [expr {$y - 0.38}] [expr {$s + 0.085}] [expr {$y - 0.04}]
    }
}

# thermometer gate in the forward row: houtb = not (sel or hin)
# The nmos drains sit at both ends, so the pmos drain above the right one is
# joined to them by a local interconnect riser. The wide right diffusion keeps
# the hin and houtb risers apart.
proc nor_stage {x0} {
    global coarse
    set y_n $coarse(y_n)
    set y_p $coarse(y_p)
    lassign [stage_devices $x0 {0.29 0.29 0.73}] xs xg x_end
    lassign $xs s1 s2 s3
    lassign $xg g_sel g_hin
    foreach s $xs { stage_contact n $s }
    foreach s [list $s1 $s3] { stage_contact p $s }
    stripe_rail n $s2 [expr {$y_n - 0.42}] $y_n
    stripe_rail p $s1 $y_p [expr {$y_p + 0.42}]

    # houtb: both nmos drains, the pmos drain, then up to its track
    foreach s [list $s1 $s3] {
        rect mcon [expr {$s - 0.085}] [expr {$y_n - 0.275}] [expr {$s + 0.085}] [expr {$y_n - 0.105}]
    }
    rect m1 [expr {$s1 - 0.13}] [expr {$y_n - 0.35}] [expr {$s3 + 0.13}] [expr {$y_n - 0.03}]
    rect li [expr {$s3 - 0.085}] $y_n [expr {$s3 + 0.085}] $y_p
    stripe_via p $s3 $y_p
    to_track $s3 [expr {$y_p + 0.2}] $coarse(t_hb)

    # sel from the cell edge, hin from its track
    stage_pad n $g_sel $g_sel
    rect m2 [expr {$g_sel - 0.14}] 0 [expr {$g_sel + 0.14}] [expr {$coarse(z_n) + 0.16}]
    stage_pad p $g_hin $g_hin
    to_track $g_hin $coarse(z_p) $coarse(t_h)

    return [list $g_sel $g_hin $s3 $x_end]
}

# thermometer inverter in the return row: hout = not houtb
proc inverter_stage {x0} {
    global coarse
    set y_n $coarse(y_n)
    set y_p $coarse(y_p)
    lassign [stage_devices $x0 {0.29 0.29}] xs xg x_end
    lassign $xs s0 s1
    set g [lindex $xg 0]
    foreach s $xs { stage_contact n $s; stage_contact p $s }
    stripe_rail n $s1 [expr {$y_n - 0.42}] $y_n
    stripe_rail p $s1 $y_p [expr {$y_p + 0.42}]

    # hout across the band and on to its track
    rect li [expr {$s0 - 0.085}] $y_n [expr {$s0 + 0.085}] $y_p
    stripe_via p $s0 $y_p
    to_track $s0 [expr {$y_p + 0.2}] [row_y $coarse(t_h)]

    # houtb from its track, contacted over the vdd stripe
    stage_pad p $g $s1
    to_track $s1 $coarse(z_p) [row_y $coarse(t_hb)]

    return [list $s0 $s1 $x_end]
}

# rails, taps and well: vss at both edges and vdd in the middle
proc frame {width} {
    global coarse
    set h $coarse(height)
    set y_m $coarse(y_m)
    set x0 0.18; set x1 [expr {$width - 0.18}]
    set c0 0.3; set c1 [expr {$width - 0.3}]
    set y_well [expr {($coarse(y_n) + $coarse(y_p)) / 2 + 0.25}]
    rect nwell 0 $y_well $width [expr {$h - $y_well}]
    foreach y [list 0.24 [expr {$h - 0.24}]] {
        rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        rect psd $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
        rect li $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
        rect psc $c0 [expr {$y - 0.085}] $c1 [expr {$y + 0.085}]
        rect mcon $c0 [expr {$y - 0.085}] $c1 [expr {$y + 0.085}]
    }
    rect m1 0 [expr {$y_m - 0.24}] $width [expr {$y_m + 0.24}]
    rect nsd $x0 [expr {$y_m - 0.17}] $x1 [expr {$y_m + 0.17}]
    rect li $x0 [expr {$y_m - 0.17}] $x1 [expr {$y_m + 0.17}]
    rect nsc $c0 [expr {$y_m - 0.085}] $c1 [expr {$y_m + 0.085}]
    rect mcon $c0 [expr {$y_m - 0.085}] $c1 [expr {$y_m + 0.085}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# one coarse cell
# Forward row: the thermometer gate, then the turn-around and forward NANDs.
# Return row: the thermometer inverter, then the dummy and return NANDs, which
# are mirror images as the return side runs right to left. Forward input and
# return output leave at the left edge. The return NAND of cell 0 takes turn on
# its output side, so its inputs swap.
proc coarse_cell {name forward turn return dummy return_turn_on_a} {
    global coarse
    load $name -silent
    drc off
    set h $coarse(height)
    set y_m $coarse(y_m)

    # forward row
    lassign [nor_stage 0.3] x_sel x_hin x_houtb x
    lassign [nand [expr {$x + 0.3}] 0 {*}$turn] t_gb t_ga t_out x
    lassign [nand [expr {$x + 0.3}] 0 {*}$forward] f_gb f_ga f_out x
    set width [expr {$x + 0.3}]

    # return row
    set coarse(flip) 1
    lassign [inverter_stage 0.3] x_hout x_hout_gate x
    set rout_taps {}
    if {[llength $dummy]} {
        lassign [nand [expr {$x + 0.3}] 1 {*}$dummy 1] d_gb d_ga d_out x
        lappend rout_taps $d_ga
    }
    lassign [nand [expr {$x + 0.3}] 1 {*}$return] r_gb r_ga r_out x
    if {$return_turn_on_a} {
        set r_turn $r_ga; set r_rin $r_gb
    } else {
        set r_turn $r_gb; set r_rin $r_ga
    }
    set width [expr {max($width, $x + 0.3)}]

    # return in and out, on the image of the forward track
    li_tap $r_rin $coarse(t_fwd)
    m1_run $coarse(t_fwd) $r_rin $width
    foreach xg [concat $r_out $rout_taps] { li_tap $xg $coarse(t_fwd) }
    m1_run $coarse(t_fwd) 0 $r_out
    set coarse(flip) 0
    frame $width

    # forward in and out
    foreach xg [list $t_ga $f_ga] { li_tap $xg $coarse(t_fwd) }
    m1_run $coarse(t_fwd) 0 $f_ga
    li_tap $f_out $coarse(t_fwd)
    m1_run $coarse(t_fwd) $f_out $width

    # turn, across the vdd rail and along the return pmos row
    # It leaves from the far end of the pmos drain stripe, 2 um nearer the
    # return row than the band. Along the rail itself the metal2 would pick up
    # 0.15 fF/um to vdd.
    lassign [lindex $turn 2] w nf
    set y_drain [expr {$coarse(y_p) + double($w) / $nf - 0.2}]
    set z_r [expr {$h - $coarse(z_p)}]
    set y_turn [expr {$y_m + 1.05}]
    pad_via $t_out $y_drain
    pad_via $r_turn $z_r
    rect m2 [expr {$t_out - 0.07}] $y_drain [expr {$t_out + 0.07}] [expr {$y_turn + 0.07}]
    rect m2 [expr {$t_out - 0.07}] [expr {$y_turn - 0.07}] [expr {$r_turn + 0.07}] [expr {$y_turn + 0.07}]
    rect m2 [expr {$r_turn - 0.07}] [expr {$y_turn - 0.07}] [expr {$r_turn + 0.07}] $z_r

    # thermometer chain
    pad_via $f_gb $coarse(z_p)
    to_track $f_gb $coarse(z_p) $coarse(t_h)
    m3_run $coarse(t_h) [expr {$x_hin - 0.165}] $width
    # the hout stub is widened to the metal3 minimum area
    rect m3 0 [expr {$coarse(t_h) - 0.2}] [expr {$x_hout + 0.165}] [expr {$coarse(t_h) + 0.2}]
    pad_via $t_gb $coarse(z_p)
    to_track $t_gb $coarse(z_p) $coarse(t_hb)
    m3_run $coarse(t_hb) [expr {$t_gb - 0.165}] $width
    m3_run $coarse(t_hb) 0 [expr {$x_houtb + 0.165}]

    # the two vss rails joined at the left edge
    # Metal4 crosses the chain tracks with the least coupling of any layer.
    set x 0.2
    foreach y [list 0.24 [expr {$h - 0.24}]] s {1 -1} {
        set y3 [expr {$y + $s * 0.38}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        via2_at $x $y
        rect m3 [expr {$x - 0.19}] [expr {min($y, $y3) - 0.2}] [expr {$x + 0.19}] [expr {max($y, $y3) + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y3 - 0.16}] [expr {$x + 0.16}] [expr {$y3 + 0.16}]
    }
    rect m4 [expr {$x - 0.17}] 0.3 [expr {$x + 0.17}] [expr {$h - 0.3}]

    # ports in the order of the schematic
    set w $width
    foreach {port x0 x1 y index} [list \
        fin 0 0.3 $coarse(t_fwd) 1 fout [expr {$w - 0.3}] $w $coarse(t_fwd) 2 \
        rin [expr {$w - 0.3}] $w $coarse(t_ret) 3 rout 0 0.3 $coarse(t_ret) 4] {
        pin $port metal1 $x0 [expr {$y - 0.07}] $x1 [expr {$y + 0.07}] $index
    }
    pin sel metal2 [expr {$x_sel - 0.14}] 0 [expr {$x_sel + 0.14}] 0.28 5
    foreach {port x0 x1 y index} [list \
        hin [expr {$w - 0.3}] $w $coarse(t_h) 6 hinb [expr {$w - 0.3}] $w $coarse(t_hb) 7 \
        hout 0 0.3 $coarse(t_h) 8 houtb 0 0.3 $coarse(t_hb) 9] {
        pin $port metal3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}] $index
    }
    pin vdd metal1 0 [expr {$y_m - 0.24}] $width [expr {$y_m + 0.24}] 10
    pin vss metal1 0 0 $width 0.48 11

    set coarse(width,$name) $width
    set coarse(sel,$name) $x_sel
}

# Sizes are {w nf} as drawn, in the schematic's order: nmos A, nmos B, pmos A,
# pmos B. Devices the schematic folds in two with fingers over 2 um are drawn
# with more fingers of at most 2 um, so that every cell fits the same rows.

# cells 2 to 9
coarse_cell seg_coarse \
    {{2 2} {4 2} {4 2} {0.42 1}} \
    {{1.3 1} {2.6 2} {1.98 1} {0.42 1}} \
    {{2 2} {4 2} {4 2} {4 2}} \
    {{1.3 1} {2.6 2} {1.98 1} {0.42 1}} 0

# cell 1, no dummy
coarse_cell seg_coarse_feed \
    {{2 2} {4 2} {4 2} {0.42 1}} \
    {{3 2} {6 4} {6 4} {0.42 1}} \
    {{3 2} {8 4} {7 4} {8 4}} \
    {} 0

# cell 0, turn on the output side of the return NAND
# Its 5 um forward nfet has four fingers, as a third of it is off the grid.
coarse_cell seg_coarse_out \
    {{1.75 1} {5 4} {3.5 2} {0.42 1}} \
    {{3.3 2} {10 5} {8 4} {0.42 1}} \
    {{4 2} {9 5} {9 5} {8 4}} \
    {} 1

# the line: cell 0 at the left, nearest the output
proc coarse_line {} {
    global coarse
    load seg_line -silent
    drc off
    set h $coarse(height)
    set y_m $coarse(y_m)
    set cells [concat seg_coarse_out seg_coarse_feed [lrepeat 8 seg_coarse]]
    set x 0
    set index 0
    foreach cell $cells {
        box [format %.3fum $x] 0um [format %.3fum $x] 0um
        getcell $cell child 0 0 parent [format %.3fum $x] 0um
        set coarse(x,$index) $x
        set x [expr {$x + $coarse(width,$cell)}]
        incr index
    }
    set x_end $x

    # cell 9: rin and hinb to vdd, hin to vss
    set x_rin [expr {$x_end + 0.4}]
    set x_hinb [expr {$x_end + 0.9}]
    set x_hin [expr {$x_end + 1.4}]
    set x1 [expr {$x_end + 1.8}]
    foreach y [list 0.24 $y_m [expr {$h - 0.24}]] {
        rect m1 [expr {$x_end - 0.3}] [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    }
    m1_run $coarse(t_ret) [expr {$x_end - 0.3}] [expr {$x_rin + 0.07}]
    rect m1 [expr {$x_rin - 0.07}] $y_m [expr {$x_rin + 0.07}] [expr {$coarse(t_ret) + 0.07}]
    m3_run $coarse(t_hb) [expr {$x_end - 0.3}] [expr {$x_hinb + 0.165}]
    via2_at $x_hinb $coarse(t_hb)
    rect m2 [expr {$x_hinb - 0.14}] [expr {$y_m - 0.16}] [expr {$x_hinb + 0.14}] [expr {$coarse(t_hb) + 0.185}]
    rect via1 [expr {$x_hinb - 0.13}] [expr {$y_m - 0.13}] [expr {$x_hinb + 0.13}] [expr {$y_m + 0.13}]
    m3_run $coarse(t_h) [expr {$x_end - 0.3}] [expr {$x_hin + 0.165}]
    via2_at $x_hin $coarse(t_h)
    rect m2 [expr {$x_hin - 0.14}] 0.08 [expr {$x_hin + 0.14}] [expr {$coarse(t_h) + 0.185}]
    rect via1 [expr {$x_hin - 0.13}] 0.11 [expr {$x_hin + 0.13}] 0.37

    # ports
    foreach {port y index} [list fwd0 $coarse(t_fwd) 1 out $coarse(t_ret) 2] {
        rect m1 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}]
        pin $port metal1 0 [expr {$y - 0.07}] 0.3 [expr {$y + 0.07}] $index
    }
    for {set i 0} {$i < 10} {incr i} {
        set xs [expr {$coarse(x,$i) + $coarse(sel,[lindex $cells $i])}]
        rect m2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28
        pin sel$i metal2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28 [expr {$i + 3}]
        set coarse(pin,sel$i) $xs
    }
    pin vdd metal1 [expr {$x_end - 0.3}] [expr {$y_m - 0.24}] $x1 [expr {$y_m + 0.24}] 13
    pin vss metal1 [expr {$x_end - 0.3}] 0 $x1 0.48 14
    set coarse(width,seg_line) $x1
}

coarse_line
