# Coarse cells of the delay segment and the line of ten
#
# The nmos row hangs from y_n and the pmos row stands on y_p, with the gate pads
# in the band between. Metal3 tracks sit at the same heights in every cell, so
# the cells abut. A cell takes its input and gives its output at the same
# height, so inside the cell the output runs on a second track and changes over
# in a metal2 slot at the cell end.

set coarse(y_n) 5.4
set coarse(y_p) 6.7
set coarse(height) 12.08

# metal3 tracks
set coarse(t_hb) 2.55
set coarse(t_turn) 3.55
set coarse(t_fo) 4.55
set coarse(t_fwd) 5.55
set coarse(t_ret) 6.55
set coarse(t_ro) 7.55
set coarse(t_h) 9.55

# A unit drawn with coarse(mirror) set is reflected about x = coarse(mirror) / 2.
set coarse(mirror) {}

proc rect {layer x0 y0 x1 y1} {
    global coarse
    if {$coarse(mirror) ne ""} {
        lassign [list [expr {$coarse(mirror) - $x1}] [expr {$coarse(mirror) - $x0}]] x0 x1
    }
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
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

# gate pad beside the island, joined to a via1 over the first stripe
proc gate_pad {kind x0 nf ref} {
    if {$kind eq "p"} {
        set pc_y0 [expr {$ref - 0.405}]
        set bar_y0 [expr {$ref - 0.485}]; set bar_y1 [expr {$ref - 0.155}]
        set li_y0 [expr {$ref - 0.435}]; set li_y1 [expr {$ref - 0.235}]
    } else {
        set pc_y0 [expr {$ref + 0.21}]
        set bar_y0 [expr {$ref + 0.13}]; set bar_y1 [expr {$ref + 0.46}]
        set li_y0 [expr {$ref + 0.21}]; set li_y1 [expr {$ref + 0.41}]
    }
    set pc_y1 [expr {$pc_y0 + 0.17}]
    set cy [expr {$pc_y0 + 0.085}]
    if {$nf == 1} {
        set cx [gate_x $x0 1]
        rect poly [expr {$cx - 0.135}] $bar_y0 [expr {$cx + 0.135}] $bar_y1
    } else {
        set cx [stripe_x $x0 1]
        rect poly [expr {[gate_x $x0 1] - 0.075}] $bar_y0 [expr {[gate_x $x0 $nf] + 0.075}] $bar_y1
    }
    set vx [stripe_x $x0 0]
    rect li [expr {$cx - 0.165}] $li_y0 [expr {$cx + 0.165}] $li_y1
    rect pc [expr {$cx - 0.085}] $pc_y0 [expr {$cx + 0.085}] $pc_y1
    rect mcon [expr {$cx - 0.085}] $pc_y0 [expr {$cx + 0.085}] $pc_y1
    rect m1 [expr {$vx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.145}] [expr {$cy + 0.13}]
    rect via1 [expr {$vx - 0.13}] [expr {$cy - 0.13}] [expr {$vx + 0.13}] [expr {$cy + 0.13}]
    rect m2 [expr {$vx - 0.14}] [expr {$cy - 0.16}] [expr {$vx + 0.14}] [expr {$cy + 0.16}]
}

# source stripe to its rail
proc stripe_rail {kind x y0 y1} {
    if {$kind eq "p"} {
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.21}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.27}] [expr {$x + 0.115}] 11.8
    } else {
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y0 + 0.21}]
        rect m1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$y0 + 0.27}]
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

proc m2_run {x y0 y1} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.185}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.185}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc m3_run {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
}

# metal2 from a pad up or down to a track, with its via2
proc to_track {x y_from y} {
    m2_run $x $y_from $y
    via2_at $x $y
}

# two-input NAND: A on the output side of the nmos stack, B below it
# Each device is {w nf}. Mirrored, B sits to the right of A. Returns the metal2
# x of gate B, gate A and the output, and the right edge.
proc nand {x0 mirror n_a n_b p_a p_b} {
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
    island p $x0 [expr {double($wpb) / $nfpb}] $nfpb $y_p
    island p $xa [expr {double($wpa) / $nfpa}] $nfpa $y_p
    foreach kind {nlvt p} ref [list $y_n $y_p] nfb [list $nfnb $nfpb] nfa [list $nfna $nfpa] {
        gate_pad $kind $x0 $nfb $ref
        gate_pad $kind $xa $nfa $ref
    }

    # nmos: B sources to vss, B drain and A sources on the mid wire
    set y_bot [expr {$y_n - double($wnb) / $nfnb}]
    for {set i 0} {$i <= $nfnb} {incr i 2} {
        stripe_rail n [stripe_x $x0 $i] $y_bot $y_n
    }
    set mids [list [stripe_x $x0 1]]
    for {set i 0} {$i <= $nfna} {incr i 2} {
        lappend mids [stripe_x $xa $i]
    }
    foreach x $mids {
        rect mcon [expr {$x - 0.085}] [expr {$y_n - 0.835}] [expr {$x + 0.085}] [expr {$y_n - 0.665}]
    }
    rect m1 [expr {[lindex $mids 0] - 0.145}] [expr {$y_n - 0.88}] [expr {[lindex $mids end] + 0.145}] [expr {$y_n - 0.62}]
    set x_out [stripe_x $xa 1]
    stripe_via n $x_out $y_n

    # pmos: sources to vdd, drains on one wire
    foreach x1 [list $x0 $xa] nf [list $nfpb $nfpa] w [list $wpb $wpa] {
        for {set i 0} {$i <= $nf} {incr i 2} {
            stripe_rail p [stripe_x $x1 $i] $y_p [expr {$y_p + double($w) / $nf}]
        }
    }
    set x_bd [stripe_x $x0 1]
    rect mcon [expr {$x_bd - 0.085}] [expr {$y_p + 0.105}] [expr {$x_bd + 0.085}] [expr {$y_p + 0.275}]
    rect m1 [expr {$x_bd - 0.13}] [expr {$y_p + 0.03}] [expr {$x_out + 0.13}] [expr {$y_p + 0.35}]
    stripe_via p $x_out $y_p

    # metal2 risers
    set x_gb [stripe_x $x0 0]
    set x_ga [stripe_x $xa 0]
    rect m2 [expr {$x_gb - 0.14}] [expr {$y_n + 0.135}] [expr {$x_gb + 0.14}] [expr {$y_p - 0.16}]
    rect m2 [expr {$x_ga - 0.14}] [expr {$y_n + 0.135}] [expr {$x_ga + 0.14}] [expr {$y_p - 0.16}]
    rect m2 [expr {$x_out - 0.14}] [expr {$y_n - 0.35}] [expr {$x_out + 0.14}] [expr {$y_p + 0.35}]

    set xs [list $x_gb $x_ga $x_out]
    if {$mirror} {
        set xs [lmap x $xs {expr {$coarse(mirror) - $x}}]
        set coarse(mirror) {}
    }
    return [concat $xs $x_right]
}

# thermometer stage: houtb = not (sel or hin), hout = not houtb
# The two wide diffusions on the right leave room for the metal2 risers between
# the fingers.
# The gates run through from nmos to pmos, as the chain is static.
proc thermometer {x0} {
    global coarse
    set y_n $coarse(y_n)
    set y_p $coarse(y_p)
    set xs {}; set xg {}
    set x $x0
    foreach region {0.29 0.29 0.73 0.73} {
        lappend xs [expr {$x + $region / 2}]
        set x [expr {$x + $region}]
        lappend xg [expr {$x + 0.075}]
        set x [expr {$x + 0.15}]
    }
    set length [expr {$x - 0.15 - $x0}]
    lassign $xs s0 s1 s2 s3
    lassign $xg g1 g2 g3
    set xg [lrange $xg 0 2]

    rect ndiff $x0 [expr {$y_n - 0.42}] [expr {$x0 + $length}] $y_n
    rect pdiff $x0 $y_p [expr {$x0 + $length}] [expr {$y_p + 0.42}]
    foreach g $xg {
        rect poly [expr {$g - 0.075}] [expr {$y_n - 0.55}] [expr {$g + 0.075}] [expr {$y_p + 0.55}]
        rect nfet [expr {$g - 0.075}] [expr {$y_n - 0.42}] [expr {$g + 0.075}] $y_n
        rect pfet [expr {$g - 0.075}] $y_p [expr {$g + 0.075}] [expr {$y_p + 0.42}]
    }
    foreach s $xs {
        rect li [expr {$s - 0.085}] [expr {$y_n - 0.46}] [expr {$s + 0.085}] [expr {$y_n + 0.04}]
        rect ndc [expr {$s - 0.085}] [expr {$y_n - 0.38}] [expr {$s + 0.085}] [expr {$y_n - 0.04}]
    }
    foreach s [list $s0 $s1 $s3] {
        rect li [expr {$s - 0.085}] [expr {$y_p - 0.04}] [expr {$s + 0.085}] [expr {$y_p + 0.46}]
        rect pdc [expr {$s - 0.085}] [expr {$y_p + 0.04}] [expr {$s + 0.085}] [expr {$y_p + 0.38}]
    }

    # sources to the rails
    foreach s [list $s1 $s3] {
        rect mcon [expr {$s - 0.085}] [expr {$y_n - 0.295}] [expr {$s + 0.085}] [expr {$y_n - 0.125}]
        rect m1 [expr {$s - 0.115}] 0.3 [expr {$s + 0.115}] [expr {$y_n - 0.065}]
    }
    rect mcon [expr {$s1 - 0.085}] [expr {$y_p + 0.125}] [expr {$s1 + 0.085}] [expr {$y_p + 0.295}]
    rect m1 [expr {$s1 - 0.115}] [expr {$y_p + 0.065}] [expr {$s1 + 0.115}] 11.8

    # drains up to metal2
    foreach s [list $s0 $s2] { stripe_via n $s $y_n }
    foreach s [list $s0 $s3] { stripe_via p $s $y_p }

    # gate pads, houtb high and the inputs low
    foreach g $xg y0 [list 6.29 5.61 5.61] {
        rect poly [expr {$g - 0.135}] [expr {$y0 - 0.08}] [expr {$g + 0.135}] [expr {$y0 + 0.25}]
        set li_y0 [expr {$y0 < 6 ? $y0 : $y0 - 0.03}]
        rect li [expr {$g - 0.165}] $li_y0 [expr {$g + 0.165}] [expr {$li_y0 + 0.2}]
        rect pc [expr {$g - 0.085}] $y0 [expr {$g + 0.085}] [expr {$y0 + 0.17}]
        rect mcon [expr {$g - 0.085}] $y0 [expr {$g + 0.085}] [expr {$y0 + 0.17}]
    }
    set cy_hi 6.375; set cy_lo 5.695
    rect m1 [expr {$g1 - 0.145}] [expr {$cy_hi - 0.13}] [expr {$s2 + 0.16}] [expr {$cy_hi + 0.13}]
    rect via1 [expr {$s2 - 0.13}] [expr {$cy_hi - 0.13}] [expr {$s2 + 0.13}] [expr {$cy_hi + 0.13}]
    foreach g [list $g2 $g3] {
        rect m1 [expr {$g - 0.16}] [expr {$cy_lo - 0.13}] [expr {$g + 0.16}] [expr {$cy_lo + 0.13}]
        rect via1 [expr {$g - 0.13}] [expr {$cy_lo - 0.13}] [expr {$g + 0.13}] [expr {$cy_lo + 0.13}]
    }

    # houtb: nmos drain, pmos drain and the inverter gate
    rect m2 [expr {$s2 - 0.14}] [expr {$y_n - 0.35}] [expr {$s2 + 0.14}] [expr {$cy_hi + 0.16}]
    rect m2 [expr {$s2 - 0.14}] [expr {$y_n - 0.35}] [expr {$s3 + 0.14}] [expr {$y_n - 0.03}]
    to_track $s3 [expr {$y_p + 0.2}] $coarse(t_hb)

    # hout, sel and hin
    m2_run $s0 [expr {$y_n - 0.2}] [expr {$y_p + 0.2}]
    to_track $s0 [expr {$y_p + 0.2}] $coarse(t_h)
    rect m2 [expr {$g2 - 0.14}] 0 [expr {$g2 + 0.14}] [expr {$cy_lo + 0.16}]
    to_track $g3 $cy_lo $coarse(t_h)

    return [list $s0 $g2 $g3 $s3 [expr {$x0 + $length}]]
}

# rails, taps and well
proc frame {width} {
    global coarse
    set x0 0.18; set x1 [expr {$width - 0.18}]
    set c0 0.3; set c1 [expr {$width - 0.3}]
    rect nwell 0 6.1 $width 12.2
    rect m1 0 0 $width 0.48
    rect m1 0 11.6 $width $coarse(height)
    rect psd $x0 0.07 $x1 0.41
    rect li $x0 0.07 $x1 0.41
    rect psc $c0 0.155 $c1 0.325
    rect mcon $c0 0.155 $c1 0.325
    rect nsd $x0 11.67 $x1 12.01
    rect li $x0 11.67 $x1 12.01
    rect nsc $c0 11.755 $c1 11.925
    rect mcon $c0 11.755 $c1 11.925
}

proc pin {name layer x0 y0 x1 y1 index} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# one coarse cell: the thermometer, then the dummy, return, turn and forward NANDs
# The return side runs right to left, so its NANDs are mirror images.
# Sizes are {w nf} as in the schematic. The return NAND of cell 0 takes turn on
# its output side, so its A and B tracks swap.
proc coarse_cell {name forward turn return dummy return_turn_on_a} {
    global coarse
    load $name -silent
    drc off
    lassign [thermometer 0.35] x_hout x_sel x_hin x_houtb x
    set rout_taps {}
    if {[llength $dummy]} {
        lassign [nand [expr {$x + 0.3}] 1 {*}$dummy] d_gb d_ga d_out x
        lappend rout_taps $d_ga
        # dummy B gate on vss
        rect m2 [expr {$d_gb - 0.14}] 0.08 [expr {$d_gb + 0.14}] [expr {$coarse(y_n) + 0.3}]
        rect via1 [expr {$d_gb - 0.13}] 0.11 [expr {$d_gb + 0.13}] 0.37
    }
    set x_jog_ret [expr {$x + 0.3}]
    lassign [nand [expr {$x_jog_ret + 0.6}] 1 {*}$return] r_gb r_ga r_out x
    if {$return_turn_on_a} {
        set r_turn $r_ga; set r_rin $r_gb
    } else {
        set r_turn $r_gb; set r_rin $r_ga
    }
    lassign [nand [expr {$x + 0.3}] 0 {*}$turn] t_gb t_ga t_out x
    lassign [nand [expr {$x + 0.3}] 0 {*}$forward] f_gb f_ga f_out x
    set x_jog_fwd [expr {$x + 0.2}]
    set width [expr {$x_jog_fwd + 0.3}]
    frame $width
    set y_mid [expr {($coarse(y_n) + $coarse(y_p)) / 2}]

    # forward in and out
    foreach xg [list $f_ga $t_ga] { to_track $xg $y_mid $coarse(t_fwd) }
    m3_run $coarse(t_fwd) 0 [expr {$f_ga + 0.165}]
    to_track $f_out $y_mid $coarse(t_fo)
    m3_run $coarse(t_fo) [expr {$f_out - 0.165}] [expr {$x_jog_fwd + 0.165}]
    via2_at $x_jog_fwd $coarse(t_fo)
    to_track $x_jog_fwd $coarse(t_fo) $coarse(t_fwd)
    m3_run $coarse(t_fwd) [expr {$x_jog_fwd - 0.5}] $width

    # return in and out
    to_track $r_rin $y_mid $coarse(t_ret)
    m3_run $coarse(t_ret) [expr {$r_rin - 0.165}] $width
    to_track $r_out $y_mid $coarse(t_ro)
    m3_run $coarse(t_ro) [expr {$x_jog_ret - 0.165}] [expr {$r_out + 0.165}]
    via2_at $x_jog_ret $coarse(t_ro)
    to_track $x_jog_ret $coarse(t_ro) $coarse(t_ret)
    foreach xg $rout_taps { to_track $xg $y_mid $coarse(t_ret) }
    m3_run $coarse(t_ret) 0 [expr {$x_jog_ret + 0.165}]

    # turn
    to_track $t_out $y_mid $coarse(t_turn)
    to_track $r_turn $y_mid $coarse(t_turn)
    m3_run $coarse(t_turn) [expr {$r_turn - 0.165}] [expr {$t_out + 0.165}]

    # thermometer chain
    to_track $f_gb $y_mid $coarse(t_h)
    m3_run $coarse(t_h) [expr {$x_hin - 0.165}] $width
    m3_run $coarse(t_h) 0 [expr {$x_hout + 0.4}]
    to_track $t_gb $y_mid $coarse(t_hb)
    m3_run $coarse(t_hb) [expr {$t_gb - 0.165}] $width
    m3_run $coarse(t_hb) 0 [expr {$x_houtb + 0.165}]

    # ports in the order of the schematic
    set y $coarse(t_fwd)
    pin fin metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 1
    pin fout metal3 [expr {$width - 0.3}] [expr {$y - 0.17}] $width [expr {$y + 0.17}] 2
    set y $coarse(t_ret)
    pin rin metal3 [expr {$width - 0.3}] [expr {$y - 0.17}] $width [expr {$y + 0.17}] 3
    pin rout metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 4
    pin sel metal2 [expr {$x_sel - 0.14}] 0 [expr {$x_sel + 0.14}] 0.28 5
    set y $coarse(t_h)
    pin hin metal3 [expr {$width - 0.3}] [expr {$y - 0.17}] $width [expr {$y + 0.17}] 6
    set y $coarse(t_hb)
    pin hinb metal3 [expr {$width - 0.3}] [expr {$y - 0.17}] $width [expr {$y + 0.17}] 7
    set y $coarse(t_h)
    pin hout metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 8
    set y $coarse(t_hb)
    pin houtb metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 9
    pin vdd metal1 0 11.6 $width $coarse(height) 10
    pin vss metal1 0 0 $width 0.48 11

    set coarse(width,$name) $width
    set coarse(sel,$name) $x_sel
}

# cells 2 to 9
coarse_cell seg_coarse \
    {{2 2} {4 2} {4 2} {0.42 1}} \
    {{1.3 1} {2.6 2} {1.98 1} {0.42 1}} \
    {{2 2} {4 2} {4 2} {4 2}} \
    {{1.3 1} {2.6 2} {1.98 1} {0.42 1}} 0

# cell 1, no dummy
coarse_cell seg_coarse_feed \
    {{2 2} {4 2} {4 2} {0.42 1}} \
    {{3 2} {6 2} {6 2} {0.42 1}} \
    {{3 2} {8 2} {7 2} {8 2}} \
    {} 0

# cell 0, turn on the output side of the return NAND
coarse_cell seg_coarse_out \
    {{1.75 1} {5 2} {3.5 2} {0.42 1}} \
    {{2.5 2} {7.5 2} {6 2} {0.42 1}} \
    {{4 2} {9 2} {9 2} {8 2}} \
    {} 1

# the line: cell 0 at the left, nearest the output
proc coarse_line {} {
    global coarse
    load seg_line -silent
    drc off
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
    set x_rin [expr {$x_end + 0.5}]
    set x_hinb [expr {$x_end + 1.0}]
    set x_hin [expr {$x_end + 1.5}]
    set x1 [expr {$x_end + 1.9}]
    rect m1 [expr {$x_end - 0.3}] 0 $x1 0.48
    rect m1 [expr {$x_end - 0.3}] 11.6 $x1 $coarse(height)
    foreach xv [list $x_rin $x_hinb] y [list $coarse(t_ret) $coarse(t_hb)] {
        m3_run $y [expr {$x_end - 0.3}] [expr {$xv + 0.165}]
        via2_at $xv $y
        rect m2 [expr {$xv - 0.14}] [expr {$y - 0.185}] [expr {$xv + 0.14}] 12.0
        rect via1 [expr {$xv - 0.13}] 11.71 [expr {$xv + 0.13}] 11.97
    }
    m3_run $coarse(t_h) [expr {$x_end - 0.3}] [expr {$x_hin + 0.165}]
    via2_at $x_hin $coarse(t_h)
    rect m2 [expr {$x_hin - 0.14}] 0.08 [expr {$x_hin + 0.14}] [expr {$coarse(t_h) + 0.185}]
    rect via1 [expr {$x_hin - 0.13}] 0.11 [expr {$x_hin + 0.13}] 0.37

    # ports
    set y $coarse(t_fwd)
    rect m3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}]
    pin fwd0 metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 1
    set y $coarse(t_ret)
    rect m3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}]
    pin out metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}] 2
    for {set i 0} {$i < 10} {incr i} {
        set xs [expr {$coarse(x,$i) + $coarse(sel,[lindex $cells $i])}]
        rect m2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28
        pin sel$i metal2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28 [expr {$i + 3}]
        set coarse(pin,sel$i) $xs
    }
    pin vdd metal1 [expr {$x_end - 0.3}] 11.6 $x1 $coarse(height) 13
    pin vss metal1 [expr {$x_end - 0.3}] 0 $x1 0.48 14
    set coarse(width,seg_line) $x1
}

coarse_line
