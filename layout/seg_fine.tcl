# Fine stage of the delay segment, cell seg_fine
#
# Devices sit in rows, and each row faces a channel of horizontal metal2
# tracks. Every source, drain and gate reaches the track of its net on metal1,
# and nets that leave a channel run on vertical metal3 trunks. Devices are
# aligned on the edge that faces their channel. The fast path is one cluster
# at the top edge, an nfet row and a pfet row facing one channel, the true
# ramp left of xc and the complement ramp its mirror image on the right.

namespace eval seg_fine {
    variable drawing 1
    variable pins {}
    variable channels {}
    variable trunks {}
    variable ports {}
    variable anchors {}
    variable shift 0.6
    variable barside far
    variable rails {}
}

# painting
proc seg_fine::rect {layer x1 y1 x2 y2} {
    variable drawing
    if {!$drawing} return
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc seg_fine::pin {channel net x y} {
    variable pins
    lappend pins [list $channel $net $x $y]
}

# one device, fingers left to right
# The diffusion's edge toward the channel lies at y, the channel above for
# face 1 and below for face -1. The gate bar runs along the far edge, or along
# the near one in rows where barside is near, with its pad on one side.
# Returns the right edge of what it drew.
proc seg_fine::mos {channel kind x y face w l nf nets gate {side left} {pad 1}} {
    variable barside
    variable rails
    lassign [dict get {nfet {ndiff ndc nmos} nlvt {ndiff ndc nmoslvt} pfet {pdiff pdc pmos}} $kind] diff cont gatetype
    set wf [expr {double($w) / $nf}]
    set len [expr {0.29 * ($nf + 1) + $nf * $l}]
    set far [expr {$y - $face * $wf}]
    if {$barside eq "near"} {
        lassign [list $y $far $face] root tip out
    } else {
        lassign [list $far $y [expr {-$face}]] root tip out
    }
    set xd $x
    if {$pad && $side eq "left"} {set xd [expr {$x + 0.725}]}
    rect $diff $xd $y [expr {$xd + $len}] $far

    set bar1 [expr {$root + $out * 0.2}]
    set bar2 [expr {$root + $out * 0.55}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$xd + 0.29 + $i * ($l + 0.29)}]
        rect $gatetype $gx $y [expr {$gx + $l}] $far
        rect poly $gx $root [expr {$gx + $l}] $bar2
        rect poly $gx $tip [expr {$gx + $l}] [expr {$tip - $out * 0.13}]
    }
    rect poly [expr {$xd + 0.29}] $bar1 [expr {$xd + $len - 0.29}] $bar2

    if {$pad} {
        if {$side eq "left"} {
            set px [expr {$xd - 0.55}]
            rect poly [expr {$px - 0.175}] $bar1 [expr {$xd + 0.29}] $bar2
        } else {
            set px [expr {$xd + $len + 0.55}]
            rect poly [expr {$xd + $len - 0.29}] $bar1 [expr {$px + 0.175}] $bar2
        }
        gatepad $channel $px [expr {$root + $out * 0.375}] $gate
    }

    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$xd + 0.145 + $j * ($l + 0.29)}]
        set c1 [expr {$y - $face * 0.06}]
        set c2 [expr {$far + $face * 0.06}]
        rect $cont [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
        rect li [expr {$cx - 0.085}] [expr {$y + $face * 0.02}] [expr {$cx + 0.085}] [expr {$far - $face * 0.02}]
        set net [lindex $nets $j]
        set rail [dict exists $rails $net]

        # In the fast cluster a column is li1 along its finger, with metal1 only
        # where it leaves the device, since full metal1 columns side by side
        # added a third of a femtofarad to each ramp node. Source columns of
        # fingers over 3 um keep their metal1, so that the tails see no source
        # resistance. Along the 7 um of li1 of a tail's drain column the code-0
        # tail current drops less than 0.1 V.
        if {$rails ne "" && (!$rail || $wf <= 3)} {
            if {$rail} {lassign [list $far $y] end other} else {lassign [list $y $far] end other}
            set dir [expr {$end == $y ? -$face : $face}]
            rect mcon [expr {$cx - 0.085}] [expr {$end + $dir * 0.06}] [expr {$cx + 0.085}] [expr {$end + $dir * 0.29}]
            rect m1 [expr {$cx - 0.115}] $end [expr {$cx + 0.115}] [expr {$end + $dir * 0.35}]
        } else {
            rect mcon [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
            rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] $far
        }
        if {$rail} {
            rect m1 [expr {$cx - 0.115}] $far [expr {$cx + 0.115}] [dict get $rails $net]
        } else {
            pin $channel $net $cx $y
        }
    }
    if {$pad && $side eq "right"} {return [expr {$xd + $len + 0.725}]}
    return [expr {$xd + $len}]
}

proc seg_fine::gatepad {channel px yc net} {
    rect poly [expr {$px - 0.175}] [expr {$yc - 0.175}] [expr {$px + 0.175}] [expr {$yc + 0.175}]
    rect pc [expr {$px - 0.085}] [expr {$yc - 0.085}] [expr {$px + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$px - 0.175}] [expr {$yc - 0.175}] [expr {$px + 0.175}] [expr {$yc + 0.175}]
    rect mcon [expr {$px - 0.085}] [expr {$yc - 0.085}] [expr {$px + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {$px - 0.175}] [expr {$yc - 0.175}] [expr {$px + 0.175}] [expr {$yc + 0.175}]
    pin $channel $net $px $yc
}

# a device and its mirror image about xc, each with its own nets and gate
# The right one is placed at x with its pad outside. Returns its right edge.
# A width of two values gives the left and the right one their own.
proc seg_fine::mirror {channel kind xc x y face w l nf nets gate} {
    set width [expr {0.29 * ($nf + 1) + $nf * $l + 0.725}]
    if {[llength $w] == 1} {set w [list $w $w]}
    set right [mos $channel $kind $x $y $face [lindex $w 1] $l $nf [lindex $nets 1] [lindex $gate 1] right]
    mos $channel $kind [expr {2 * $xc - $x - $width}] $y $face [lindex $w 0] $l $nf [lindex $nets 0] [lindex $gate 0] left
    return $right
}

# a gate pad bridged on metal1 to the drain column beside it, in the zone of
# the gate bars, with the column's own stub dropped
# The pad and the column are given by their offsets from xc on the right,
# and the left side is joined alike.
proc seg_fine::bridge {channel nets xc pad column y face} {
    variable pins
    set yj [expr {$y + $face * 0.375}]
    foreach net $nets sign {-1 1} {
        if {$net eq ""} continue
        set ends {}
        foreach want [list $pad $column] {
            set hit [lsearch -all -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $pins $channel] $net]
            set hit [lmap p $hit {expr {abs([lindex $p 2] - $xc - $sign * $want) < 0.01 ? $p : [continue]}}]
            if {[llength $hit] != 1} {error "seg_fine: no pin of $net at $want from xc"}
            lappend ends [lindex $hit 0]
        }
        lassign $ends padpin colpin
        lassign $padpin - - a
        lassign $colpin - - b ycol
        rect m1 $a [expr {$yj - 0.115}] $b [expr {$yj + 0.115}]
        rect m1 [expr {$b - 0.115}] $ycol [expr {$b + 0.115}] $yj
        set pins [lsearch -all -inline -not -exact $pins $colpin]
    }
}

# substrate or well tap along the far side of a row, from y away from the devices
proc seg_fine::tap {channel kind x1 x2 y face net {px ""}} {
    if {$kind eq "pfet"} {lassign {nsd nsc} diff cont} else {lassign {psd psc} diff cont}
    if {$px eq ""} {set px [expr {$x1 + 0.3}]}
    set ym [expr {$y - $face * 0.205}]
    rect $diff $x1 $y $x2 [expr {$y - $face * 0.41}]
    rect $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$ym - 0.115}] [expr {$x2 - 0.06}] [expr {$ym + 0.115}]
    if {$px ne "none"} {pin $channel $net $px $ym}
}

# vias from metal1 up to a trunk of metal3
proc seg_fine::stack {x y {reach 0}} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m1 $x [expr {$y - 0.115}] $reach [expr {$y + 0.115}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# high-po resistor lying along x, its edge toward the channel at y
# Its body is 0.35 by 0.92, which Magic extracts as l = 1.08. The kit draws
# this resistor at fixed widths only, and 0.35 is the nearest to the earlier 0.5.
proc seg_fine::resistor {channel x y face nets} {
    set yc [expr {$y - $face * 0.175}]
    foreach {x1 x2 net} [list $x [expr {$x + 2.16}] [lindex $nets 0] [expr {$x + 3.08}] [expr {$x + 5.24}] [lindex $nets 1]] {
        rect xpc $x1 [expr {$yc - 0.175}] $x2 [expr {$yc + 0.175}]
        rect mcon [expr {$x1 + 0.09}] [expr {$yc - 0.095}] [expr {$x2 - 0.09}] [expr {$yc + 0.095}]
        rect m1 [expr {$x1 + 0.03}] [expr {$yc - 0.125}] [expr {$x2 - 0.03}] [expr {$yc + 0.125}]
        pin $channel $net [expr {($x1 + $x2) / 2}] $yc
    }
    rect xhrpoly [expr {$x + 2.16}] [expr {$yc - 0.175}] [expr {$x + 3.08}] [expr {$yc + 0.175}]
    return [expr {$x + 5.24}]
}

# channel from y up, slots from the bottom, each slot a list of nets
# Returns the top of the channel.
proc seg_fine::channel {name y slots} {
    variable channels
    dict set channels $name [list $y $slots]
    return [expr {$y + 0.6 * [llength $slots] + 0.3}]
}

# a point that a track must reach, with no stub
proc seg_fine::anchor {channel net x} {
    variable anchors
    lappend anchors [list $channel $net $x]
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
    variable anchors
    set reach [dict create]
    dict for {name channel} $channels {
        lassign $channel y slots
        set stubs {}
        foreach slot $slots k [lsearch -all $slots *] {
            set ty [expr {$y + 0.15 + 0.6 * $k}]
            set spans {}
            foreach net $slot {
                set xs {}
                foreach p $pins {
                    lassign $p c n x ys
                    if {$c ne $name || $n ne $net} continue
                    lappend xs $x
                    set y1 [expr {min($ys, $ty - 0.01)}]
                    set y2 [expr {max($ys, $ty + 0.31)}]
                    set mine [list [list [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2] \
                        [list [expr {$x - 0.16}] [expr {$ty - 0.01}] [expr {$x + 0.16}] [expr {$ty + 0.31}]]]
                    foreach stub $stubs {
                        lassign $stub sn a1 b1 a2 b2
                        if {$sn eq $net} continue
                        foreach r $mine {
                            lassign $r c1 d1 c2 d2
                            if {$c1 < $a2 + 0.14 && $c2 > $a1 - 0.14 && $d1 < $b2 + 0.14 && $d2 > $b1 - 0.14} {
                                error "seg_fine: $net meets $sn at x $x in channel $name"
                            }
                        }
                    }
                    foreach r $mine {lappend stubs [list $net {*}$r]}
                    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
                    rect m1 [expr {$x - 0.16}] [expr {$ty - 0.01}] [expr {$x + 0.16}] [expr {$ty + 0.31}]
                }
                if {[llength $xs] == 0} continue

                # stubs closer than a via pitch share one pad and one via
                set xs [lsort -real $xs]
                set last -1e9
                foreach xa $xs xb [lrange $xs 1 end] {
                    if {$xb ne "" && $xb - $xa < 0.7} {rect m1 [expr {$xa - 0.16}] [expr {$ty - 0.01}] [expr {$xb + 0.16}] [expr {$ty + 0.31}]}
                    if {$xa - $last < 0.45} continue
                    rect via1 [expr {$xa - 0.13}] [expr {$ty + 0.02}] [expr {$xa + 0.13}] [expr {$ty + 0.28}]
                    set last $xa
                }
                foreach anchor $anchors {
                    lassign $anchor c n x
                    if {$c eq $name && $n eq $net} {lappend xs $x}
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

    variable bars {}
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
        if {$edge in {top both}} {lappend ports [list $net $x [expr {$top - 0.4}]]}
        if {$edge in {bottom both}} {lappend ports [list $net $x $bottom]}
    }
}

proc seg_fine::label_ports {} {
    variable ports
    variable shift
    variable drawing
    if {!$drawing} return
    set done {}
    foreach p $ports {
        lassign $p net x y
        if {$net in $done} continue
        lappend done $net
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
        label [lindex [split $net .] 0] c metal3
        port make
        set name [lindex [split $net .] 0]
        set ::fine_pin($name) [list metal3 [expr {$x + $shift - 0.2}] $y [expr {$x + $shift + 0.2}] [expr {$y + 0.4}]]
        puts [string map {-0.000 0.000} [format "seg_fine: port %s on metal3 at %.3f %.3f %.3f %.3f" $name {*}[lrange $::fine_pin($name) 1 end]]]
    }
}

# decoupling MIM on vp over the middle of the DAC, bottom plate on vdd
# Its plate at x, y is drawn as the kit draws it, and it reaches the vdd and vp
# tracks of the channel at ch, whose slots 0 and 1 they are.
proc seg_fine::mim {x y ch} {
    rect m3 $x $y [expr {$x + 10.8}] [expr {$y + 10.4}]
    rect mimcap [expr {$x + 0.4}] [expr {$y + 0.2}] [expr {$x + 10.4}] [expr {$y + 10.2}]
    rect mimcapcontact [expr {$x + 0.6}] [expr {$y + 0.4}] [expr {$x + 10.2}] [expr {$y + 10.0}]
    rect m4 [expr {$x + 0.595}] [expr {$y + 0.395}] [expr {$x + 10.205}] [expr {$y + 10.005}]

    rect m3 [expr {$x - 1.0}] [expr {$ch + 0.135}] [expr {$x + 0.1}] [expr {$ch + 0.465}]
    rect via2 [expr {$x - 0.74}] [expr {$ch + 0.16}] [expr {$x - 0.46}] [expr {$ch + 0.44}]

    rect m3 [expr {$x + 12.1}] [expr {$ch + 0.6}] [expr {$x + 12.7}] [expr {$ch + 1.2}]
    rect m4 [expr {$x + 10.0}] [expr {$ch + 0.6}] [expr {$x + 12.7}] [expr {$ch + 1.2}]
    rect via2 [expr {$x + 12.26}] [expr {$ch + 0.76}] [expr {$x + 12.54}] [expr {$ch + 1.04}]
    rect via3 [expr {$x + 12.24}] [expr {$ch + 0.74}] [expr {$x + 12.56}] [expr {$ch + 1.06}]
}

# DAC islands, each drawn once and placed
# An end island holds one unit and a dummy, whose gate has its own pad so it
# can sit on vdd.
proc seg_fine::island {kind x y {channel none} {a a} {b b}} {
    switch $kind {
        pair {
            mos $channel pfet $x $y 1 4 4 2 [list $a vdd $b] vp left 0
        }
        left {
            mos $channel pfet $x $y 1 2 4 1 {vdd vdd} vdd left
            mos $channel pfet [expr {$x + 5.015}] $y 1 2 4 1 [list vdd $b] vp left 0
        }
        right {
            mos $channel pfet $x $y 1 2 4 1 [list $a vdd] vp left 0
            mos $channel pfet [expr {$x + 4.29}] $y 1 2 4 1 {vdd vdd} vdd right
        }
    }
}

proc seg_fine::islands {} {
    foreach kind {pair left right} {
        load seg_fine_unit_$kind -silent
        select top cell
        erase *
        island $kind 0 0
        rect nwell -0.18 -2.18 [expr {$kind eq "pair" ? 9.05 : 9.775}] 0.18
    }
}

proc seg_fine::build {} {
    variable shift
    variable drawing
    variable pins {}
    variable channels {}
    variable trunks {}
    variable ports {}
    variable anchors {}

    set caller [cellname list window]
    set savesnap [snap list]
    snap internal
    islands
    set pins {}
    load seg_fine -silent
    select top cell
    erase *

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
    set y [expr {1.16 + 3}]
    tap bias nlvt 0.0 $width [expr {$y - 3 - 0.75}] 1 vss
    mos bias nlvt [expr {$xc - 37.74}] $y 1 18 12 6 {vss ibias vss vp vss ibias vss} ibias
    set y [channel bias [expr {$y + 0.45}] {vss ibias vp}]

    # row C, code inverter nfets, vn and dump diodes, tail filters
    set y [expr {$y + 1.16 + 4}]
    tap rowc nfet 0.0 $width [expr {$y - 4 - 0.75}] 1 vss
    set bitx {}
    set x 3.0
    foreach i {0 1 2} {
        lappend bitx $x
        mos rowc nfet $x $y 1 0.84 0.15 1 [list fb$i vss] f$i
        set x [expr {$x + 6.2}]
    }
    set x [mos rowc nlvt [expr {$xc + 1.8}] $y 1 4 1.4 1 {vss vn} vn right]
    set x [resistor rowc [expr {$x + 1.0}] $y 1 {vn vnc}]
    set x [mos rowc nlvt [expr {$x + 1.0}] $y 1 3 3 1 {vss vss} vnc right]
    set left [expr {2 * $xc - $x}]
    resistor rowc [expr {$left + 5.305}] $y 1 {vnt vn}
    mos rowc nlvt $left $y 1 3 3 1 {vss vss} vnt left
    mos rowc nlvt [expr {$xc - 3.4}] $y 1 1.6 1 1 {dump vss} dump
    set x [expr {$x + 2.0}]
    foreach i {3 4 5} {
        lappend bitx $x
        mos rowc nfet $x $y 1 0.84 0.15 1 [list fb$i vss] f$i
        set x [expr {$x + 6.2}]
    }
    set y [channel rowc [expr {$y + 0.45}] {vss vn dump {vnt vnc} {f0 f1 f2 f3 f4 f5} {fb0 fb1 fb2 fb3 fb4 fb5}}]

    # row D, leg switches, dumps and code inverter pfets
    set y [expr {$y + 1.16 + 3.36}]
    tap rowd pfet 0.0 $width [expr {$y - 3.36 - 0.75}] 1 vdd
    rect nwell -0.18 [expr {$y - 3.36 - 1.34}] [expr {$width + 0.18}] [expr {$y + 0.18}]
    set switch {0.42 0.42 0.42 0.84 1.68 3.36}
    foreach i {0 1 2 3 4 5} x $bitx {
        set w [lindex $switch $i]
        set x [mos rowd pfet $x $y 1 0.42 0.5 1 [list vdd fb$i] f$i]
        set x [mos rowd pfet [expr {$x + 0.3}] $y 1 $w 0.15 1 [list vn db$i] f$i]
        mos rowd pfet [expr {$x + 0.3}] $y 1 $w 0.15 1 [list db$i dump] fb$i
    }
    mos rowd pfet [expr {$xc - 0.8}] $y 1 1.26 0.15 1 {dfix vn} vss
    set y [channel rowd [expr {$y + 0.45}] {vdd vss vn dump dfix {db0 db1 db2 db3 db4 db5} {fb0 fb1 fb2 fb3 fb4 fb5} {f0 f1 f2 f3 f4 f5}}]

    # DAC rows
    # The vp pads sit in the two gaps either side of the middle island.
    set n 0
    foreach line $pattern {
        incr n
        set name dac$n
        set y [expr {$y + 1.16 + 2}]
        tap $name pfet 0.0 $width [expr {$y - 2.75}] 1 vdd
        rect nwell -0.18 [expr {$y - 3.34}] [expr {$width + 0.18}] [expr {$y + 0.18}]
        rect poly [expr {[lindex $islandx 0] + 4.87}] [expr {$y - 2.2}] [expr {[lindex $islandx end] + 4.0}] [expr {$y - 2.55}]
        foreach k {3 4} {
            gatepad $name [expr {[lindex $islandx $k] + 9.47}] [expr {$y - 2.375}] vp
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

            # pins alone, the island's cell is drawn already
            set drawing 0
            island $kind $x $y $name $a $b
            set drawing 1
        }
        if {$n == 3} {set ymim [expr {$y + 0.45}]}
        set y [channel $name [expr {$y + 0.45}] {vdd vp db0 db1 db2 db3 db4 db5 dfix}]
    }

    # fast cluster, nfets below one channel and pfets above it
    # The complement side lies right of xc and the true side is its mirror
    # image, xgaten and xgatep standing where xoutn and xtwin stand. The output
    # pull-up and the comp inverter sit at xc. Sources run to the row taps, so
    # the channel carries signals only and every track spans a few devices.
    variable barside near
    variable rails
    set yn [expr {$y + 1.16 + 7}]
    set ytapn [expr {$yn - 7.75}]
    set slots {{tailt tailc senset sensec out} {gate} {in.l comp.r} {vnt vnc} {rampt rampc comp.l in.r}}
    set base [expr {$yn + 0.6}]
    set yp [expr {[channel ramps $base $slots] + 0.3}]
    set ytapp [expr {$yp + 3.75}]
    set top [expr {$ytapp + 0.6}]
    set rails [dict create vss [expr {$ytapn - 0.205}] vdd [expr {$ytapp + 0.205}]]
    tap ramps nlvt 0.0 $width $ytapn 1 vss none
    tap ramps pfet 0.0 $width $ytapp -1 vdd none
    stack -0.4 [expr {$ytapp + 0.205}] 0.1
    stack [expr {$width + 0.6}] [expr {$ytapn - 0.205}] [expr {$width - 0.1}]

    mos ramps nlvt [expr {$xc - 0.4}] $yn 1 1.4 0.15 1 {vss comp.r} in.l left
    set x [expr {$xc + 1.455}]
    foreach spec {
        {{3 5} 0.15 2 {{vss gate vss} {vss out vss}} {senset sensec}}
        {1 0.15 1 {{vss senset} {sensec vss}} {comp.l in.r}}
        {0.42 0.15 1 {{vss senset} {sensec vss}} {rampt rampc}}
        {1.5 0.15 1 {{tailt rampt} {rampc tailc}} {in.l comp.r}}
        {14 1.4 2 {{vss tailt vss} {vss tailc vss}} {vnt vnc}}
    } {
        lassign $spec w l nf nets gate
        set x [expr {[mirror ramps nlvt $xc $x $yn 1 $w $l $nf $nets $gate] + 0.4}]
    }

    mos ramps pfet [expr {$xc - 2.02}] $yp -1 6 0.15 2 {vdd out vdd} gate left
    mos ramps pfet [expr {$xc + 0.125}] $yp -1 5.2 0.15 2 {vdd comp.r vdd} in.r left
    set x [expr {$xc + 3.1}]
    foreach spec {
        {2 0.15 1 {{vdd gate} {vdd vdd}} {senset sensec}}
        {3 0.15 2 {{vdd senset vdd} {vdd sensec vdd}} {rampt rampc}}
        {0.75 0.15 1 {{vdd rampt} {rampc vdd}} {in.l comp.r}}
        {1.5 0.15 1 {{vdd tailt} {tailc vdd}} {in.l comp.r}}
    } {
        lassign $spec w l nf nets gate
        set x [expr {[mirror ramps pfet $xc $x $yp -1 $w $l $nf $nets $gate] + 0.4}]
    }
    bridge ramps {senset sensec} $xc 4.38 5.54 $yp -1
    bridge ramps {rampt rampc} $xc 6.885 7.605 $yn 1
    bridge ramps {senset sensec} $xc 3.175 3.895 $yn 1
    bridge ramps {rampt rampc} $xc 6.675 7.395 $yp -1
    bridge ramps {gate {}} $xc 1.845 3.245 $yp -1

    set x [expr {$x - 0.4 - $xc + 0.2}]
    rect nwell [expr {$xc - $x}] [expr {$yp - 0.2}] [expr {$xc + $x}] [expr {$ytapp + 0.59}]
    rect nwell -0.18 [expr {$ytapp - 0.3}] [expr {$width + 0.18}] [expr {$ytapp + 0.59}]
    set rails {}
    variable barside far

    # Nets in and comp each run on two tracks, in.l and comp.r on one and comp.l
    # and in.r on the other, so that each ramp sees its own input where its
    # mirror sees the other's. in changes track at xc on metal2 and comp on
    # metal3 beside it, and the slot between the two carries nothing across xc.
    set yx [expr {$base + 0.15 + 0.6 * [lsearch $slots {*in.l*}]}]
    set yy [expr {$base + 0.15 + 0.6 * [lsearch $slots {*in.r*}]}]
    anchor ramps in.l [expr {$xc + 0.15}]
    anchor ramps in.r [expr {$xc - 0.15}]
    anchor ramps comp.r [expr {$xc + 0.85}]
    anchor ramps comp.l [expr {$xc - 0.85}]

    rect m2 [expr {$xc - 0.15}] $yx [expr {$xc + 0.15}] [expr {$yy + 0.3}]
    foreach {vx vy} [list [expr {$xc + 0.85}] $yx [expr {$xc - 0.85}] $yy] {
        rect via2 [expr {$vx - 0.14}] [expr {$vy + 0.01}] [expr {$vx + 0.14}] [expr {$vy + 0.29}]
        rect m3 [expr {$vx - 0.2}] [expr {$vy - 0.015}] [expr {$vx + 0.2}] [expr {$vy + 0.315}]
    }
    rect m3 [expr {$xc - 1.05}] [expr {$yx - 0.05}] [expr {$xc + 1.05}] [expr {$yx + 0.25}]
    rect m3 [expr {$xc - 1.05}] [expr {$yx - 0.05}] [expr {$xc - 0.65}] [expr {$yy + 0.315}]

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
    trunk dfix [expr {$xc + 12.0}]
    trunk vnt [expr {$xc - 14.6}]
    trunk vnc [expr {$xc + 14.6}]
    trunk in.r $xc top
    trunk out [expr {$xc + 2.04}] top

    route 0.0 $top
    mim [expr {$xc - 5.4}] [expr {$ymim - 4.2}] $ymim
    label_ports

    # origin at the lower left corner
    select top cell
    select area
    move e ${shift}um
    select clear
    select top cell
    if {$caller ne "" && $caller ne "seg_fine"} {load $caller -silent}
    snap $savesnap
}

seg_fine::build
