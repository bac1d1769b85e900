# the output buffer's spine wire and its surroundings, extracted for the bench's wire estimate
set variant [lindex $argv end]
drc off
cellname rename (UNNAMED) spine

# spine
box 0um 0um 500um 2um
paint metal4
label spine c metal4

# met4 neighbours 2 um away
box 0um 4um 500um 6um
paint metal4
label neighbour_a c metal4
box 0um -4um 500um -2um
paint metal4
label neighbour_b c metal4

# met3 routing across, a third of its tracks
for {set x 0.0} {$x < 500} {set x [expr {$x + 1.5}]} {
    box ${x}um -6um [expr {$x + 0.5}]um 8um
    paint metal3
}

# met5 straps over a fifth of the length
for {set x 0} {$x < 500} {incr x 10} {
    box ${x}um -6um [expr {$x + 2}]um 8um
    paint metal5
}

extract style ngspice$variant
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice
quit -noprompt
