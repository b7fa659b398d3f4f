# Fine stage of the delay segment, cell seg_fine
#
# Devices sit in rows, each row with a channel of horizontal metal2 tracks above
# it. Every source, drain and gate rises on metal1 to the track of its net, and
# nets that leave a channel run on vertical metal3 trunks. The true ramp is the
# left half of rows A and B and the complement ramp its mirror image about xc.

namespace eval seg_fine {
    variable drawing 1
    variable pins {}
    variable channels {}
    variable trunks {}
    variable ports {}
}

# painting
proc seg_fine::rect {layer x1 y1 x2 y2} {
    variable drawing
    if {!$drawing} return
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc seg_fine::pin {channel net x y} {
    variable pins
    lappend pins [list $channel $net $x $y]
}

# one device, fingers left to right, gate pad on one side
# Returns the right edge of what it drew.
proc seg_fine::mos {channel kind x y w l nf nets gate {side left} {pad 1}} {
    lassign [dict get {nfet {ndiff ndc nmos} nlvt {ndiff ndc nmoslvt} pfet {pdiff pdc pmos}} $kind] diff cont gatetype
    set wf [expr {double($w) / $nf}]
    set len [expr {0.29 * ($nf + 1) + $nf * $l}]
    set xd $x
    if {$pad && $side eq "left"} {set xd [expr {$x + 0.725}]}
    set yd [expr {$y + 1.16}]
    set top [expr {$yd + $wf}]
    rect $diff $xd $yd [expr {$xd + $len}] $top

    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$xd + 0.29 + $i * ($l + 0.29)}]
        rect $gatetype $gx $yd [expr {$gx + $l}] $top
        rect poly $gx [expr {$y + 0.61}] [expr {$gx + $l}] $yd
        rect poly $gx $top [expr {$gx + $l}] [expr {$top + 0.13}]
    }
    rect poly [expr {$xd + 0.29}] [expr {$y + 0.61}] [expr {$xd + $len - 0.29}] [expr {$y + 0.96}]

    if {$pad} {
        if {$side eq "left"} {
            set px [expr {$xd - 0.55}]
            rect poly [expr {$px - 0.175}] [expr {$y + 0.61}] [expr {$xd + 0.29}] [expr {$y + 0.96}]
        } else {
            set px [expr {$xd + $len + 0.55}]
            rect poly [expr {$xd + $len - 0.29}] [expr {$y + 0.61}] [expr {$px + 0.175}] [expr {$y + 0.96}]
        }
        gatepad $channel $px $y $gate
    }

    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$xd + 0.145 + $j * ($l + 0.29)}]
        rect $cont [expr {$cx - 0.085}] [expr {$yd + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$yd - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
        rect mcon [expr {$cx - 0.085}] [expr {$yd + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        rect m1 [expr {$cx - 0.115}] $yd [expr {$cx + 0.115}] $top
        pin $channel [lindex $nets $j] $cx $yd
    }
    if {$pad && $side eq "right"} {return [expr {$xd + $len + 0.725}]}
    return [expr {$xd + $len}]
}

proc seg_fine::gatepad {channel px y net} {
    rect poly [expr {$px - 0.175}] [expr {$y + 0.61}] [expr {$px + 0.175}] [expr {$y + 0.96}]
    rect pc [expr {$px - 0.085}] [expr {$y + 0.70}] [expr {$px + 0.085}] [expr {$y + 0.87}]
    rect li [expr {$px - 0.175}] [expr {$y + 0.61}] [expr {$px + 0.175}] [expr {$y + 0.96}]
    rect mcon [expr {$px - 0.085}] [expr {$y + 0.70}] [expr {$px + 0.085}] [expr {$y + 0.87}]
    rect m1 [expr {$px - 0.175}] [expr {$y + 0.61}] [expr {$px + 0.175}] [expr {$y + 0.96}]
    pin $channel $net $px [expr {$y + 0.61}]
}

# the mirror image of a device about xc, with its own nets
proc seg_fine::mirror {channel kind xc x y w l nf nets gate} {
    set len [expr {0.29 * ($nf + 1) + $nf * $l}]
    set width [expr {$len + 0.725}]
    set right [mos $channel $kind $x $y $w $l $nf [lindex $nets 1] [lindex $gate 1] right]
    mos $channel $kind [expr {2 * $xc - $x - $width}] $y $w $l $nf [lindex $nets 0] [lindex $gate 0] left
    return $right
}

# substrate or well tap along the bottom of a row
proc seg_fine::tap {channel kind x1 x2 y net} {
    if {$kind eq "pfet"} {lassign {nsd nsc} diff cont} else {lassign {psd psc} diff cont}
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y + 0.09}] [expr {$x2 - 0.06}] [expr {$y + 0.32}]
    pin $channel $net [expr {$x1 + 0.3}] [expr {$y + 0.09}]
}

proc seg_fine::well {x1 x2 y height} {
    rect nwell [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 1.16 + $height + 0.18}]
}

# high-po resistor lying along x, contacts at both ends
proc seg_fine::resistor {channel x y nets} {
    set yc [expr {$y + 1.16 + 0.175}]
    foreach {x1 x2 net} [list $x [expr {$x + 2.16}] [lindex $nets 0] [expr {$x + 3.08}] [expr {$x + 5.24}] [lindex $nets 1]] {
        rect xpc $x1 [expr {$yc - 0.175}] $x2 [expr {$yc + 0.175}]
        rect mcon [expr {$x1 + 0.09}] [expr {$yc - 0.095}] [expr {$x2 - 0.09}] [expr {$yc + 0.095}]
        rect m1 [expr {$x1 + 0.03}] [expr {$yc - 0.125}] [expr {$x2 - 0.03}] [expr {$yc + 0.125}]
        pin $channel $net [expr {($x1 + $x2) / 2}] [expr {$yc - 0.125}]
    }
    rect xhrpoly [expr {$x + 2.16}] [expr {$yc - 0.175}] [expr {$x + 3.08}] [expr {$yc + 0.175}]
    return [expr {$x + 5.24}]
}

# channel above a row, slots from the bottom, each slot a list of nets
proc seg_fine::channel {name y slots} {
    variable channels
    dict set channels $name [list $y $slots]
    return [expr {$y + 0.3 + 0.6 * [llength $slots] + 0.4}]
}

proc seg_fine::trunk {net x {edge ""}} {
    variable trunks
    dict set trunks $net [list $x $edge]
}

# tracks, stubs and vias of every channel, then the trunks
proc seg_fine::route {bottom top} {
    variable pins
    variable channels
    variable trunks
    variable ports
    set reach [dict create]
    dict for {name channel} $channels {
        lassign $channel y slots
        foreach slot $slots k [lsearch -all $slots *] {
            set ty [expr {$y + 0.15 + 0.6 * $k}]
            set spans {}
            foreach net $slot {
                set xs {}
                foreach p $pins {
                    lassign $p c n x ys
                    if {$c ne $name || $n ne $net} continue
                    lappend xs $x
                    rect m1 [expr {$x - 0.115}] $ys [expr {$x + 0.115}] [expr {$ty + 0.31}]
                    rect m1 [expr {$x - 0.16}] [expr {$ty - 0.01}] [expr {$x + 0.16}] [expr {$ty + 0.31}]
                    rect via1 [expr {$x - 0.13}] [expr {$ty + 0.02}] [expr {$x + 0.13}] [expr {$ty + 0.28}]
                }
                if {[llength $xs] == 0} continue
                set xs [lsort -real $xs]
                foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
                    if {$xb - $xa < 0.7} {rect m1 [expr {$xa - 0.16}] [expr {$ty - 0.01}] [expr {$xb + 0.16}] [expr {$ty + 0.31}]}
                }
                if {[dict exists $trunks $net]} {
                    set tx [lindex [dict get $trunks $net] 0]
                    lappend xs $tx
                    rect via2 [expr {$tx - 0.14}] [expr {$ty + 0.01}] [expr {$tx + 0.14}] [expr {$ty + 0.29}]
                    dict lappend reach $net $ty
                }
                if {[llength $xs] < 2} {error "seg_fine: net $net has one end in channel $name"}
                set xs [lsort -real $xs]
                set x1 [expr {[lindex $xs 0] - 0.2}]
                set x2 [expr {[lindex $xs end] + 0.2}]
                foreach span $spans {
                    lassign $span n a b
                    if {$x1 < $b + 0.3 && $x2 > $a - 0.3} {error "seg_fine: $net meets $n in channel $name"}
                }
                lappend spans [list $net $x1 $x2]
                rect m2 $x1 $ty $x2 [expr {$ty + 0.3}]
            }
        }
        foreach p $pins {
            lassign $p c n
            if {$c eq $name && [lsearch -exact [join $slots] $n] < 0} {error "seg_fine: no track for $n in channel $name"}
        }
    }

    set bars {}
    dict for {net trunk} $trunks {
        lassign $trunk x edge
        if {![dict exists $reach $net]} {error "seg_fine: trunk $net reaches no track"}
        set ys [lsort -real [dict get $reach $net]]
        set y1 [expr {[lindex $ys 0] - 0.05}]
        set y2 [expr {[lindex $ys end] + 0.35}]
        if {$edge in {bottom both}} {set y1 $bottom}
        if {$edge in {top both}} {set y2 $top}
        foreach bar $bars {
            lassign $bar n bx by1 by2
            if {abs($bx - $x) < 0.7 && $y1 < $by2 + 0.3 && $y2 > $by1 - 0.3} {error "seg_fine: trunk $net meets $n"}
        }
        lappend bars [list $net $x $y1 $y2]
        rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$edge in {bottom both}} {lappend ports [list $net $x $bottom]}
        if {$edge in {top both}} {lappend ports [list $net $x [expr {$top - 0.4}]]}
    }
}

proc seg_fine::label_ports {} {
    variable ports
    variable drawing
    if {!$drawing} return
    set done {}
    foreach p $ports {
        lassign $p net x y
        if {$net in $done} continue
        lappend done $net
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
        label $net c metal3
        port make
    }
}

# decoupling MIM on vp, bottom plate on vdd, as the kit draws it
proc seg_fine::mim {x y} {
    rect m3 $x $y [expr {$x + 10.8}] [expr {$y + 10.4}]
    rect mimcap [expr {$x + 0.4}] [expr {$y + 0.2}] [expr {$x + 10.4}] [expr {$y + 10.2}]
    rect mimcapcontact [expr {$x + 0.6}] [expr {$y + 0.4}] [expr {$x + 10.2}] [expr {$y + 10.0}]
    rect m4 [expr {$x + 0.595}] [expr {$y + 0.395}] [expr {$x + 10.205}] [expr {$y + 10.005}]
}

# DAC islands, each drawn once and placed
# An end island holds one unit and a dummy, whose gate has its own pad so it
# can sit on vdd.
proc seg_fine::island {kind x y {channel none} {a a} {b b}} {
    switch $kind {
        pair {
            mos $channel pfet $x $y 4 4 2 [list $a vdd $b] vp left 0
        }
        left {
            mos $channel pfet $x $y 2 4 1 {vdd vdd} vdd left
            mos $channel pfet [expr {$x + 5.015}] $y 2 4 1 [list vdd $b] vp left 0
        }
        right {
            mos $channel pfet $x $y 2 4 1 [list $a vdd] vp left 0
            mos $channel pfet [expr {$x + 4.29}] $y 2 4 1 {vdd vdd} vdd right
        }
    }
}

proc seg_fine::islands {} {
    foreach kind {pair left right} {
        load seg_fine_unit_$kind -silent
        select top cell
        erase *
        island $kind 0 0
        rect nwell -0.18 0.98 [expr {$kind eq "pair" ? 9.05 : 9.775}] 3.34
    }
}

proc seg_fine::build {} {
    variable drawing
    variable pins {}
    variable channels {}
    variable trunks {}
    variable ports {}

    set caller [cellname list self]
    islands
    set pins {}
    load seg_fine -silent
    select top cell
    erase *
    snap internal

    # DAC rows set the width, five rows of sixteen units on a common centroid
    # Legs 0 to 5 are b0 to b5, F the fixed leg, P the vp diode, D a dummy.
    set pattern {
        D53F553254F55FF45D
        D555F355244554F44D
        DP545P310P13P545PD
        D44F455442553F555D
        D54FF55F452355F35D
    }
    set legnet {0 db0 1 db1 2 db2 3 db3 4 db4 5 db5 F dfix P vp D vdd}
    set islandx {}
    for {set k 0} {$k < 9} {incr k} {
        lappend islandx [expr {1.625 + 9.27 * $k + ($k >= 4 ? 0.8 : 0) + ($k >= 5 ? 0.8 : 0)}]
    }
    set xc [expr {([lindex $islandx 0] + [lindex $islandx end] + 8.87) / 2}]
    set width [expr {[lindex $islandx end] + 8.87 + 1.325}]

    # bias row, diode fingers around the mirror's two
    set y 0.0
    tap bias nlvt 0.0 $width $y vss
    set x [expr {$xc - 37.0 - 0.725}]
    mos bias nlvt $x $y 18 12 6 {vss ibias vss vp vss ibias vss} ibias
    set y [channel bias [expr {$y + 1.16 + 3 + 0.45}] {vss ibias vp}]

    # row C, code inverter nfets, vn and dump diodes, tail filters
    set yc $y
    tap rowc nfet 0.0 $width $y vss
    set bitx {}
    set x 3.0
    foreach i {0 1 2} {
        lappend bitx $x
        mos rowc nfet $x $y 0.84 0.15 1 [list fb$i vss] f$i
        set x [expr {$x + 6.2}]
    }
    set x [expr {$xc + 1.8}]
    set x [mos rowc nlvt $x $y 4 1.4 1 {vss vn} vn right]
    set x [expr {$x + 1.0}]
    set x [resistor rowc $x $y {vn vnc}]
    set x [mos rowc nlvt [expr {$x + 1.0}] $y 3 3 1 {vss vss} vnc right]
    set left [expr {2 * $xc - $x}]
    resistor rowc [expr {$left + 5.305}] $y {vnt vn}
    mos rowc nlvt $left $y 3 3 1 {vss vss} vnt left
    mos rowc nlvt [expr {$xc - 3.4}] $y 1.6 1 1 {dump vss} dump
    set x [expr {$x + 2.0}]
    foreach i {3 4 5} {
        lappend bitx $x
        mos rowc nfet $x $y 0.84 0.15 1 [list fb$i vss] f$i
        set x [expr {$x + 6.2}]
    }
    set y [channel rowc [expr {$y + 1.16 + 4 + 0.45}] {vss vn dump {vnt vnc} {f0 f1 f2 f3 f4 f5} {fb0 fb1 fb2 fb3 fb4 fb5}}]

    # row D, leg switches, dumps and code inverter pfets
    set yd $y
    tap rowd pfet 0.0 $width $y vdd
    well 0.0 $width $y 3.36
    set switch {0.42 0.42 0.42 0.84 1.68 3.36}
    foreach i {0 1 2 3 4 5} x $bitx {
        set w [lindex $switch $i]
        set x [mos rowd pfet $x $y 0.42 0.5 1 [list vdd fb$i] f$i]
        set x [mos rowd pfet [expr {$x + 0.3}] $y $w 0.15 1 [list vn db$i] f$i]
        mos rowd pfet [expr {$x + 0.3}] $y $w 0.15 1 [list db$i dump] fb$i
    }
    mos rowd pfet [expr {$xc - 0.8}] $y 1.26 0.15 1 {dfix vn} vss
    set y [channel rowd [expr {$y + 1.16 + 3.36 + 0.45}] {vdd vss vn dump dfix {db0 db1 db2 db3 db4 db5} {fb0 fb1 fb2 fb3 fb4 fb5} {f0 f1 f2 f3 f4 f5}}]

    # DAC rows
    # The vp pads sit in the two gaps either side of the middle island.
    set ydac $y
    set n 0
    foreach line $pattern {
        incr n
        set name dac$n
        tap $name pfet 0.0 $width $y vdd
        well 0.0 $width $y 2
        rect poly [expr {[lindex $islandx 0] + 4.87}] [expr {$y + 0.61}] [expr {[lindex $islandx end] + 4.0}] [expr {$y + 0.96}]
        foreach k {3 4} {
            gatepad $name [expr {[lindex $islandx $k] + 9.47}] $y vp
        }
        foreach x $islandx k {0 1 2 3 4 5 6 7 8} {
            set kind [expr {$k == 0 ? "left" : ($k == 8 ? "right" : "pair")}]
            set a [dict get $legnet [string index $line [expr {2 * $k}]]]
            set b [dict get $legnet [string index $line [expr {2 * $k + 1}]]]
            if {$kind eq "left"} {set x [expr {$x - 0.725}]}
            if {$drawing} {
                box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
                getcell seg_fine_unit_$kind child 0 0
            }
            set drawing 0
            island $kind $x $y $name $a $b
            set drawing 1
        }
        set y [channel $name [expr {$y + 1.16 + 2 + 0.45}] {vdd vp db0 db1 db2 db3 db4 db5 dfix}]
    }

    # row A, ramp nfets, complement side to the right of xc
    set ya $y
    tap rowa nfet 0.0 $width $y vss
    mos rowa nlvt [expr {$xc - 0.73}] $y 1.4 0.15 1 {vss comp} in
    set x [expr {$xc + 1.2}]
    set x [mirror rowa nlvt $xc $x $y 1.5 0.15 1 {{rampt tailt} {tailc rampc}} {in comp}]
    set x [mirror rowa nlvt $xc [expr {$x + 0.4}] $y 14 1.4 2 {{vss tailt vss} {vss tailc vss}} {vnt vnc}]
    set x [mirror rowa nlvt $xc [expr {$x + 0.4}] $y 0.42 0.15 1 {{senset vss} {vss sensec}} {rampt rampc}]
    set x [mirror rowa nlvt $xc [expr {$x + 0.4}] $y 1 0.15 1 {{vss senset} {sensec vss}} {comp in}]
    set x [mirror rowa nlvt $xc [expr {$x + 0.4}] $y 3 0.15 2 {{vss gate vss} {vss out vss}} {senset sensec}]
    set y [channel rowa [expr {$y + 1.16 + 7 + 0.45}] {vss {rampt rampc} {tailt tailc} {senset sensec} in comp gate out {vnt vnc}}]

    # row B, ramp pfets and the output pull-up
    set yb $y
    tap rowb pfet 0.0 $width $y vdd
    well 0.0 $width $y 2.25
    mos rowb pfet [expr {$xc - 0.95}] $y 3 0.15 2 {vdd comp vdd} in
    set x [expr {$xc + 1.5}]
    set x [mirror rowb pfet $xc $x $y 0.75 0.15 1 {{rampt vdd} {vdd rampc}} {in comp}]
    set x [mirror rowb pfet $xc [expr {$x + 0.4}] $y 1.5 0.15 1 {{vdd tailt} {tailc vdd}} {in comp}]
    set x [mirror rowb pfet $xc [expr {$x + 0.4}] $y 3 0.15 2 {{vdd senset vdd} {vdd sensec vdd}} {rampt rampc}]
    set x [mirror rowb pfet $xc [expr {$x + 0.4}] $y 2 0.15 1 {{gate vdd} {vdd vdd}} {senset sensec}]
    mos rowb pfet [expr {2 * $xc - $x - 3.0}] $y 4.5 0.15 2 {vdd out vdd} gate
    set y [channel rowb [expr {$y + 1.16 + 2.25 + 0.45}] {vdd {rampt rampc} {tailt tailc} {senset sensec} in comp gate out}]
    set top [expr {$y + 0.6}]
    set bottom 0.0

    puts "seg_fine: xc $xc width $width rows at [list $yc $yd $ydac $ya $yb] top $top"
    set drawing 1

    # trunks
    trunk vdd -0.4 both
    trunk vss [expr {$width + 0.6}] both
    trunk vp 0.4
    trunk ibias [expr {$xc - 20.0}] bottom
    trunk vn [expr {$xc + 0.6}]
    trunk dump [expr {$xc - 4.4}]
    foreach i {0 1 2 3 4 5} x $bitx {
        trunk f$i [expr {$x + 0.3}] bottom
        trunk fb$i [expr {$x + 2.0}]
        trunk db$i [expr {$x + 3.0}]
    }
    trunk dfix [expr {$xc + 1.4}]
    trunk vnt [expr {$xc - 12.0}]
    trunk vnc [expr {$xc + 12.0}]
    foreach {t c d} {rampt rampc 3.0 tailt tailc 4.0 senset sensec 9.0} {
        trunk $t [expr {$xc - $d}]
        trunk $c [expr {$xc + $d}]
    }
    trunk in [expr {$xc - 2.0}] top
    trunk comp [expr {$xc + 2.0}]
    trunk gate [expr {$xc - 14.0}]
    trunk out [expr {$xc - 16.0}] top

    route $bottom $top
    mim -12.0 [expr {$ydac + 4.0}]
    rect m3 -1.2 [expr {$ydac + 4.0}] -0.4 [expr {$ydac + 14.4}]
    rect m4 -2.0 [expr {$ydac + 8.0}] 0.6 [expr {$ydac + 9.0}]
    rect via3 0.24 [expr {$ydac + 8.34}] 0.56 [expr {$ydac + 8.66}]
    label_ports

    select top cell
    if {$caller ne "" && $caller ne "seg_fine"} {load $caller -silent}
}

seg_fine::build
