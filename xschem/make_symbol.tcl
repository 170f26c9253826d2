# Writes the box symbol of a subcell: tclsh make_symbol.tcl NAME PIN[:DIRECTION]...
# The pins come out in the order given, which is the order of the subcircuit's ports.
# The direction (in or inout, the default) must match the pin on the schematic.

lassign $argv name
set pins [lrange $argv 1 end]
set height [expr {([llength $pins] + 1) * 20}]

set out [open $name.sym w]
puts $out "v {xschem version=3.4.5 file_version=1.2}"
puts $out "G {}"
puts $out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\ngenerator=\"written by xschem/make_symbol.tcl (make symbols), edit that, not this file\"\n}"
puts $out "V {}\nS {}\nE {}"
puts $out "L 4 -80 -20 80 -20 {}\nL 4 -80 $height 80 $height {}"
puts $out "L 4 -80 -20 -80 $height {}\nL 4 80 -20 80 $height {}"

set y 0
foreach entry $pins {
    lassign [split $entry :] pin direction
    if {$direction eq ""} { set direction inout }
    incr y 20
    puts $out "L 7 -100 $y -80 $y {}"
    puts $out "B 5 -102.5 [expr {$y - 3}] -97.5 [expr {$y + 3}] {name=$pin dir=$direction}"
    puts $out "T {$pin} -75 [expr {$y - 6}] 0 0 0.15 0.15 {}"
}
puts $out "T {@symname} -60 [expr {$height + 5}] 0 0 0.25 0.25 {}"
puts $out "T {@name} -60 -40 0 0 0.2 0.2 {}"
close $out
