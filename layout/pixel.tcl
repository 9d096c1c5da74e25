# brume-pixel drawn with the kit's device generators: `make layout` runs this in Magic
set here [file dirname [file normalize [info script]]]
foreach part {fe core logic caparray top} { source [file join $here $part.tcl] }

draw_pixel
load pixel
select top cell
gds write pixel.gds
quit -noprompt
