# Fine stage alone, written to build/gds/seg_fine.gds
source [file join [file dirname [info script]] seg_fine.tcl]
load seg_fine
gds write build/gds/seg_fine.gds
quit -noprompt
