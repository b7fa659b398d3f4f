# Delay segment: the fine stage, then the coarse line
# Run headless from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/seg.tcl

set layout_dir [file dirname [info script]]
source [file join $layout_dir seg_coarse.tcl]
source [file join $layout_dir seg_fine.tcl]

load seg -silent
drc off

# fine stage
# seg_fine.tcl gives each port of the stage in fine_pin(name) as
# {layer x0 y0 x1 y1}, in the stage's own microns, every one on metal3 at its
# top or bottom edge. The line sits above the stage with its left end just past
# the stage's out pin, so fwd0 is a short riser. The stage's vdd and vss
# trunks reach the line's rails through the gap between the two.
set x_line 0
set y_line 0
set vdd_y0 [expr {$coarse(y_m) - 0.24}]
set vdd_y1 [expr {$coarse(y_m) + 0.24}]
set h $coarse(height)
foreach name {in out f0 f1 f2 f3 f4 f5 ibias vdd vss} {
    if {![info exists fine_pin($name)]} {
        error "seg_fine.tcl gives no fine_pin($name)"
    }
}
load seg_fine -silent
select top cell
lassign [box values] fine_x0 fine_y0 fine_x1 fine_y1
set fine_top [expr {$fine_y1 / 200.0}]
load seg -silent
drc off
box 0um 0um 0um 0um
getcell seg_fine child 0 0 parent 0um 0um

lassign $fine_pin(out) layer x0 y0 x1 y1
set x_out [expr {($x0 + $x1) / 2}]
set x_line [expr {$x1 + 1.6}]
set y_line [expr {$fine_top + 2.0}]

# fwd0: metal3 riser from the stage's out, down to the line's forward track
set y_fwd [expr {$y_line + $coarse(t_fwd)}]
rect m3 [expr {$x_out - 0.2}] $y0 [expr {$x_out + 0.2}] [expr {$y_fwd + 0.2}]
via2_at $x_out $y_fwd
rect m2 [expr {$x_out - 0.14}] [expr {$y_fwd - 0.185}] [expr {$x_out + 0.14}] [expr {$y_fwd + 0.185}]
rect via1 [expr {$x_out - 0.13}] [expr {$y_fwd - 0.13}] [expr {$x_out + 0.13}] [expr {$y_fwd + 0.13}]
rect m1 [expr {$x_out - 0.16}] [expr {$y_fwd - 0.145}] [expr {$x_out + 0.16}] [expr {$y_fwd + 0.145}]
m1_run $y_fwd [expr {$x_out - 0.07}] [expr {$x_line + 0.3}]

# vdd: the stage's trunk up the left edge, across on metal3, onto the rail
lassign $fine_pin(vdd) layer x0 y0 x1 y1
set y_vdd [expr {$y_line + $coarse(y_m)}]
set x_via [expr {$x_line - 0.8}]
rect m3 $x0 $y0 $x1 [expr {$y_vdd + 0.2}]
rect m3 $x0 [expr {$y_vdd - 0.2}] [expr {$x_via + 0.2}] [expr {$y_vdd + 0.2}]
via2_at $x_via $y_vdd
rect m2 [expr {$x_via - 0.14}] [expr {$y_vdd - 0.185}] [expr {$x_via + 0.14}] [expr {$y_vdd + 0.185}]
rect via1 [expr {$x_via - 0.13}] [expr {$y_vdd - 0.13}] [expr {$x_via + 0.13}] [expr {$y_vdd + 0.13}]
rect m1 [expr {$x_via - 0.16}] [expr {$y_line + $vdd_y0}] [expr {$x_line + 0.5}] [expr {$y_line + $vdd_y1}]

# vss: the stage's trunk at the right edge meets the line's lower rail
lassign $fine_pin(vss) layer x0 y0 x1 y1
set x_vss [expr {($x0 + $x1) / 2}]
set y_via [expr {$fine_top + 0.8}]
rect m3 $x0 $y0 $x1 [expr {$y_via + 0.2}]
via2_at $x_vss $y_via
rect m2 [expr {$x_vss - 0.14}] [expr {$y_via - 0.185}] [expr {$x_vss + 0.14}] [expr {$y_via + 0.185}]
rect via1 [expr {$x_vss - 0.13}] [expr {$y_via - 0.13}] [expr {$x_vss + 0.13}] [expr {$y_via + 0.13}]
rect m1 [expr {$x_vss - 0.16}] [expr {$y_via - 0.145}] [expr {$x_vss + 0.16}] [expr {$y_line + 0.48}]

# the stage's other ports, drawn again in the top cell for their labels
foreach name {in f0 f1 f2 f3 f4 f5 ibias} {
    lassign $fine_pin($name) layer x0 y0 x1 y1
    rect m3 $x0 $y0 $x1 $y1
}

# coarse line
box [format %.3fum $x_line] [format %.3fum $y_line] [format %.3fum $x_line] [format %.3fum $y_line]
getcell seg_line child 0 0 parent [format %.3fum $x_line] [format %.3fum $y_line]
set y [expr {$y_line + $coarse(t_ret)}]
rect m1 $x_line [expr {$y - 0.07}] [expr {$x_line + 0.3}] [expr {$y + 0.07}]
for {set i 0} {$i < 10} {incr i} {
    set xs [expr {$x_line + $coarse(pin,sel$i)}]
    rect m2 [expr {$xs - 0.14}] $y_line [expr {$xs + 0.14}] [expr {$y_line + 0.28}]
}
set x_end [expr {$x_line + $coarse(width,seg_line)}]
foreach {y0 y1} [list 0 0.48 $vdd_y0 $vdd_y1 [expr {$h - 0.48}] $h] {
    rect m1 [expr {$x_end - 1.0}] [expr {$y_line + $y0}] $x_end [expr {$y_line + $y1}]
}

# ports in the order of the schematic
set index 1
lassign $fine_pin(in) layer x0 y0 x1 y1
pin in $layer $x0 $y0 $x1 $y1 $index
incr index
pin out metal1 $x_line [expr {$y - 0.07}] [expr {$x_line + 0.3}] [expr {$y + 0.07}] $index
for {set i 0} {$i < 10} {incr i} {
    set xs [expr {$x_line + $coarse(pin,sel$i)}]
    pin sel$i metal2 [expr {$xs - 0.14}] $y_line [expr {$xs + 0.14}] [expr {$y_line + 0.28}] [incr index]
}
foreach name {f0 f1 f2 f3 f4 f5 ibias} {
    lassign $fine_pin($name) layer x0 y0 x1 y1
    pin $name $layer $x0 $y0 $x1 $y1 [incr index]
}
pin vdd metal1 [expr {$x_end - 1.0}] [expr {$y_line + $vdd_y0}] $x_end [expr {$y_line + $vdd_y1}] [incr index]
pin vss metal1 [expr {$x_end - 1.0}] $y_line $x_end [expr {$y_line + 0.48}] [incr index]

# GDS of the segment, and of the line and its cells alone
file mkdir build/gds
foreach cell {seg_coarse seg_coarse_feed seg_coarse_out seg_line seg_fine} {
    load $cell
    gds write build/gds/$cell.gds
}
load seg
gds write build/gds/seg.gds
quit -noprompt
