# Delay segment: the fine stage, then the coarse line
# Run headless from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/seg.tcl

set layout_dir [file dirname [info script]]
source [file join $layout_dir seg_coarse.tcl]
set fine_script [file join $layout_dir seg_fine.tcl]
set have_fine [file exists $fine_script]
if {$have_fine} {
    source $fine_script
}

load seg -silent
drc off

# fine stage
# seg_fine.tcl draws the cell seg_fine and gives each of its ports in
# fine_pin(name) as {layer x0 y0 x1 y1}, in the cell's own microns. Its rails
# are at the line's heights, vss at the bottom and top edges and vdd in the
# middle, and reach its right edge. fwd0 may be on metal1, metal2 or metal3.
# It drops to metal1 in the gap and enters the line on the forward track.
set x_line 0
set vdd_y0 [expr {$coarse(y_m) - 0.24}]
set vdd_y1 [expr {$coarse(y_m) + 0.24}]
set h $coarse(height)
if {$have_fine} {
    foreach name {in fwd0 f0 f1 f2 f3 f4 f5 ibias vdd vss} {
        if {![info exists fine_pin($name)]} {
            error "seg_fine.tcl gives no fine_pin($name)"
        }
    }
    load seg_fine -silent
    select top cell
    lassign [box values] fine_x0 fine_y0 fine_x1 fine_y1
    set fine_x0 [expr {$fine_x0 / 200.0}]
    set fine_x1 [expr {$fine_x1 / 200.0}]
    load seg -silent
    drc off
    set x_fine [expr {-$fine_x0}]
    getcell seg_fine child 0 0 parent [format %.3fum $x_fine] 0um
    set x_gap [expr {$x_fine + $fine_x1}]
    set x_line [expr {$x_gap + 2.0}]

    # fwd0 across the gap, down to metal1 at x_turn
    lassign $fine_pin(fwd0) layer x0 y0 x1 y1
    set y_pin [expr {($y0 + $y1) / 2}]
    set x_turn [expr {$x_gap + 1.0}]
    set y_fwd $coarse(t_fwd)
    switch -- $layer {
        metal1 { set level 1 }
        metal2 { set level 2 }
        metal3 { set level 3 }
        default { error "fine_pin(fwd0) on $layer, not metal1 to metal3" }
    }
    set wire [lindex {{} m1 m2 m3} $level]
    rect $wire [expr {$x_fine + $x1 - 0.3}] [expr {$y_pin - 0.17}] [expr {$x_turn + 0.17}] [expr {$y_pin + 0.17}]
    if {$level == 1} {
        rect m1 [expr {$x_turn - 0.07}] [expr {min($y_pin, $y_fwd) - 0.07}] \
            [expr {$x_turn + 0.07}] [expr {max($y_pin, $y_fwd) + 0.07}]
    } else {
        if {$level == 3} {
            rect m3 [expr {$x_turn - 0.2}] [expr {$y_pin - 0.2}] [expr {$x_turn + 0.2}] [expr {$y_pin + 0.2}]
            via2_at $x_turn $y_pin
        }
        rect m2 [expr {$x_turn - 0.14}] [expr {min($y_pin, $y_fwd) - 0.185}] \
            [expr {$x_turn + 0.14}] [expr {max($y_pin, $y_fwd) + 0.185}]
        rect via1 [expr {$x_turn - 0.13}] [expr {$y_fwd - 0.13}] [expr {$x_turn + 0.13}] [expr {$y_fwd + 0.13}]
        rect m1 [expr {$x_turn - 0.16}] [expr {$y_fwd - 0.145}] [expr {$x_turn + 0.16}] [expr {$y_fwd + 0.145}]
    }
    m1_run $y_fwd [expr {$x_turn - 0.07}] [expr {$x_line + 0.3}]

    # rails across the gap, vss at both edges and vdd in the middle
    foreach {y0 y1} [list 0 0.48 $vdd_y0 $vdd_y1 [expr {$h - 0.48}] $h] {
        rect m1 [expr {$x_gap - 0.3}] $y0 [expr {$x_line + 0.3}] $y1
    }

    foreach name {in f0 f1 f2 f3 f4 f5 ibias} {
        lassign $fine_pin($name) layer x0 y0 x1 y1
        rect $layer [expr {$x_fine + $x0}] $y0 [expr {$x_fine + $x1}] $y1
    }
}

# coarse line
box [format %.3fum $x_line] 0um [format %.3fum $x_line] 0um
getcell seg_line child 0 0 parent [format %.3fum $x_line] 0um
set y $coarse(t_ret)
rect m1 $x_line [expr {$y - 0.07}] [expr {$x_line + 0.3}] [expr {$y + 0.07}]
for {set i 0} {$i < 10} {incr i} {
    set xs [expr {$x_line + $coarse(pin,sel$i)}]
    rect m2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28
}
set x_end [expr {$x_line + $coarse(width,seg_line)}]
foreach {y0 y1} [list 0 0.48 $vdd_y0 $vdd_y1 [expr {$h - 0.48}] $h] {
    rect m1 [expr {$x_end - 1.0}] $y0 $x_end $y1
}

# ports in the order of the schematic
set index 1
if {$have_fine} {
    lassign $fine_pin(in) layer x0 y0 x1 y1
    pin in $layer [expr {$x_fine + $x0}] $y0 [expr {$x_fine + $x1}] $y1 $index
}
incr index
pin out metal1 $x_line [expr {$y - 0.07}] [expr {$x_line + 0.3}] [expr {$y + 0.07}] $index
for {set i 0} {$i < 10} {incr i} {
    set xs [expr {$x_line + $coarse(pin,sel$i)}]
    pin sel$i metal2 [expr {$xs - 0.14}] 0 [expr {$xs + 0.14}] 0.28 [incr index]
}
if {$have_fine} {
    foreach name {f0 f1 f2 f3 f4 f5 ibias} {
        lassign $fine_pin($name) layer x0 y0 x1 y1
        pin $name $layer [expr {$x_fine + $x0}] $y0 [expr {$x_fine + $x1}] $y1 [incr index]
    }
} else {
    incr index 7
}
pin vdd metal1 [expr {$x_end - 1.0}] $vdd_y0 $x_end $vdd_y1 [incr index]
pin vss metal1 [expr {$x_end - 1.0}] 0 $x_end 0.48 [incr index]

# GDS of the segment, and of the line and its cells alone
file mkdir build/gds
foreach cell {seg_coarse seg_coarse_feed seg_coarse_out seg_line} {
    load $cell
    gds write build/gds/$cell.gds
}
load seg
gds write build/gds/seg.gds
if {!$have_fine} {
    puts "seg: no fine stage yet, seg.gds holds the coarse line only"
}
quit -noprompt
