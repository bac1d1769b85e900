# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring.tcl

# parts that change with the stage, the bias and the tuning branch: MOSFETs as total w, l and
# fingers, the resistors as w, total l and segments in series
set sizes {
    invp          {64 0.15 8}
    invn          {32 0.15 8}
    starvep       {105 0.35 12}
    starven       {42 0.35 8}
    diode         {1.68 0.6 1}
    copy          {7.55 0.6 2}
    dioden        {3.37 1 1}
    mirrorn       {3.37 1 1}
    diodep        {8.4 1 1}
    supply        {0.77 8.5 1}
    supplydiode   {2 1 1}
    supplycopy    {2 1 1}
    tune          {16 0.5 2}
    preset        {16 0.5 2}
    presetdiode   {8 1 1}
    presetcopy    {8 1 1}
    taildiode     {4 1 1}
    tailcopy      {4 1 1}
    tailreference {32 1 4}
    sinktune      {16 1 2}
    sinkpreset    {16 1 2}
    degen         {0.35 248 8}
    supplyres     {0.35 127 4}
}

snap internal
set pitch 0.7
# bank column pitch, which keeps each MIM 1.34 um from its neighbour's plate (capm.11)
set column 5.05

# um to Magic's internal grid of 5 nm
proc grid {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 mcon 0.085} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    switch $layer {
        via1 { rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
        via2 { rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}] }
        via3 { rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
               rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
        mcon { rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}] }
    }
}

# rectangles of a generated cell, by layer, in um about its origin
proc shapes {def} {
    writeall force $def
    set layers [dict create]
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> x y]} { dict set layers origin [list [expr {-$x / 200.0}] [expr {-$y / 200.0}]] }
    }
    close $file
    return $layers
}

# whether a rectangle lies within one of a list
proc over {inner boxes} {
    lassign $inner x1 y1 x2 y2
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} { return 1 }
    }
    return 0
}

proc shift {boxes dx dy} {
    set moved {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

# place a generated cell with its bounding box's left edge at x and its bottom (b) or top (t) edge at y
proc place {name gencell params x y {edge b}} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    set layers [shapes [instance list celldef $name]]
    lassign [dict get $layers origin] ox oy
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1 / 200.0}]
    set dy [expr {$edge eq "b" ? $y - $by1 / 200.0 : $y - $by2 / 200.0}]
    move to [grid $x] [grid [expr {$edge eq "b" ? $y : $y - ($by2 - $by1) / 200.0}]]
    select clear
    set width [expr {($bx2 - $bx1) / 200.0}]
    set height [expr {($by2 - $by1) / 200.0}]
    set bottom [expr {$edge eq "b" ? $y : $y - $height}]
    set ::box($name) [list $x $bottom [expr {$x + $width}] [expr {$bottom + $height}]]
    set ::right($name) [expr {$x + $width}]
    lappend ::devices($::cell) $name
    return [list [expr {$ox + $dx}] [expr {$oy + $dy}] $layers]
}

# a MOSFET with its gate contacts on the side of the gate channel: top of an nfet, bottom of a pfet,
# unless a side is given
proc mos {name type w l x y {nf 1} {edge b} {side ""}} {
    if {$type in {pfet plvt}} { set c {topc 0 botc 1}; set tap nsubdiffcont } else { set c {topc 1 botc 0}; set tap psubdiffcont }
    if {$side eq "top"} { set c {topc 1 botc 0} } elseif {$side eq "bottom"} { set c {topc 0 botc 1} }
    # a gate contact over 3 um long would be wide metal beside the drains: local interconnect only,
    # with one contact to metal in its middle
    if {$l > 3} { lappend c viagate 0 }
    set device [dict get {nfet nfet_01v8 pfet pfet_01v8 lvt nfet_01v8_lvt plvt pfet_01v8_lvt} $type]
    lassign [place $name sky130_fd_pr__$device [concat [list w $w l $l nf $nf] $c] $x $y $edge] ox oy layers
    set ::G($name) {}
    set ::SD($name) {}
    foreach contact [dict get $layers viali] {
        set moved [lindex [shift [list $contact] $ox $oy] 0]
        if {[over $contact [dict get $layers polycont]]} { lappend ::G($name) $moved } else { lappend ::SD($name) $moved }
    }
    # a gate of local interconnect alone: gate puts the contact to metal where its stub leaves
    if {$::G($name) eq ""} {
        set ::GL($name) [shift [dict get $layers polycont] $ox $oy]
        foreach contact $::GL($name) {
            lassign $contact x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            set yc [expr {($y1 + $y2) / 2}]
            lappend ::G($name) [list [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]]
        }
    }
    set ::SD($name) [lsort -real -index 0 $::SD($name)]
    set ::G($name) [lsort -real -index 0 $::G($name)]
    set taps [lsort -real -index 0 [dict get $layers $tap]]
    set ::B($name) [lindex [shift [list [lindex $taps 0]] $ox $oy] 0]
    set ::BR($name) [lindex [shift [list [lindex [lsort -real -index 2 $taps] end]] $ox $oy] 0]
    return $::right($name)
}

# a MOSFET of the size table, by its key
proc sized {key type x y} {
    lassign [dict get $::sizes $key] w l nf
    return [mos x$key $type [expr {double($w) / $nf}] $l $x $y $nf]
}

# high-resistance poly in straight segments, so that each drawn length is its length, joined in
# series in metal1 at alternate ends; an odd count's far end turns down beside the guard ring
proc resistor {key x y} {
    lassign [dict get $::sizes $key] w l segments
    set name x$key
    set length [expr {double($l) / $segments}]
    lassign [place $name sky130_fd_pr__res_high_po_0p35 [list w $w l $length nx $segments] $x $y] ox oy layers
    set ends [lsort -real -index 0 [shift [dict get $layers viali] $ox $oy]]
    set pairs {}
    foreach {a b} $ends { lappend pairs [lsort -real -index 1 [list $a $b]] }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $pairs $k $end] x1 y1
        lassign [lindex $pairs [expr {$k + 1}] $end] - - x2 y2
        rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    set ::SD($name) [list [lindex $pairs 0 0]]
    if {$segments % 2 == 0} {
        lappend ::SD($name) [lindex $pairs end 0]
        set right [expr {$::right($name) + 0.6}]
    } else {
        lassign [lindex $pairs end 1] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set side [expr {$::right($name) + 0.4}]
        rect m1 [expr {$xc - 0.115}] [expr {$y2 - 0.445}] [expr {$side + 0.115}] [expr {$y2 - 0.155}]
        set bottom [lindex $::box($name) 1]
        rect m1 [expr {$side - 0.115}] [expr {$bottom + 0.2}] [expr {$side + 0.115}] [expr {$y2 - 0.155}]
        lappend ::SD($name) [list [expr {$side - 0.085}] [expr {$bottom + 0.2}] [expr {$side + 0.085}] [expr {$bottom + 0.4}]]
        set right [expr {$side + 1.0}]
    }
    set ::B($name) [lindex [shift [list [lindex [lsort -real -index 0 [dict get $layers psubdiffcont]] 0]] $ox $oy] 0]
    return $right
}

# tracks: horizontal metal2 of one net in one channel
proc track {net y} { set ::T($net,$y) [list $y 1e9 -1e9] }

proc reach {net y x} {
    lassign $::T($net,$y) ty x1 x2
    set ::T($net,$y) [list $ty [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

proc tracks {} {
    foreach key [array names ::T] {
        lassign $::T($key) y x1 x2
        if {$x2 < $x1} { continue }
        rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.17}] [expr {$x2 + 0.3}] [expr {$y + 0.17}]
    }
    array unset ::T
    select top cell
    set ::size($::cell) [lmap v [box values] {expr {$v / 200.0}}]
    select clear
}

# metal1 stub from a contact to its track, with the via
proc stub {net y contact} {
    lassign $contact x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$y < $y1} {
        rect m1 [expr {$x1 - 0.03}] [expr {$y - 0.16}] [expr {$x2 + 0.03}] $y2
    } else {
        rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] [expr {$y + 0.16}]
    }
    via via1 $x $y
    reach $net $y $x
}

# the generator alternates the gate contacts of short multi-finger devices between both ends of the
# fingers: each row is joined in metal1 and the far row comes round over the right guard ring; the
# stub leaves from the row's middle contact, or for a gate of local interconnect alone from x = at
proc gate {name net y {at ""}} {
    lassign $::box($name) - low - high
    set middle [expr {($low + $high) / 2}]
    set rows [dict create]
    foreach pad $::G($name) {
        lassign $pad - y1 - y2
        dict lappend rows [expr {($y1 + $y2) / 2 > $middle ? "upper" : "lower"}] $pad
    }
    # a gate of local interconnect alone is joined in it already
    foreach row [expr {[info exists ::GL($name)] ? {} : [dict keys $rows]}] {
        set pads [dict get $rows $row]
        lassign [lindex $pads 0] x1 y1
        lassign [lindex $pads end] - - x2 y2
        if {[dict size $rows] > 1} {
            lassign $::BR($name) gx1 - gx2 -
            set x2 [expr {($gx1 + $gx2) / 2 + 0.055}]
        }
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    }
    if {[dict size $rows] > 1} {
        lassign [lindex [dict get $rows lower] 0] - y1
        lassign [lindex [dict get $rows upper] 0] - - - y2
        lassign $::BR($name) gx1 - gx2 -
        set xg [expr {($gx1 + $gx2) / 2}]
        rect m1 [expr {$xg - 0.115}] [expr {$y1 - 0.03}] [expr {$xg + 0.115}] [expr {$y2 + 0.03}]
    }
    set near [expr {$y > $middle ? "upper" : "lower"}]
    if {![dict exists $rows $near]} { set near [lindex [dict keys $rows] 0] }
    set pads [dict get $rows $near]
    set pad [lindex $pads [expr {[llength $pads] / 2}]]
    if {[info exists ::GL($name)]} {
        lassign $pad x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        set xc [expr {($x1 + $x2) / 2}]
        if {$at ne ""} {
            set best 1e9
            foreach strip $::GL($name) {
                lassign $strip sx1 sy1 sx2 sy2
                if {$yc < $sy1 || $yc > $sy2} { continue }
                set x [expr {min(max($at, $sx1 + 0.085), $sx2 - 0.085)}]
                if {abs($x - $at) < $best} { set best [expr {abs($x - $at)}]; set xc $x }
            }
        }
        via mcon $xc $yc
        set pad [list [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]]
    }
    stub $net $y $pad
}

proc drain {name index net y} { stub $net $y [lindex $::SD($name) $index] }

# alternate stripes: even ones to the first net, odd ones to the second
proc fingers {name even odd yeven yodd} {
    set k 0
    foreach contact $::SD($name) {
        if {$k % 2 == 0} { stub $even $yeven $contact } else { stub $odd $yodd $contact }
        incr k
    }
}

proc body {name net y} {
    lassign $::B($name) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    via mcon $x $yc
    stub $net $y [list [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]]
}

# a device's gate on the gate channel, its diffusions and its body on one source-drain channel
proc hookup {name gatenet channel first second bodynet} {
    gate $name $gatenet [y gates $gatenet]
    fingers $name $first $second [y $channel $first] [y $channel $second]
    body $name $bodynet [y $channel $bodynet]
}

# vertical metal3 through every track of a net, down to the cell's edge for a port
proc riser {net x {bottom ""} {top ""}} {
    set ys {}
    foreach key [array names ::T $net,*] {
        set y [lindex $::T($key) 0]
        lappend ys $y
        reach $net $y $x
        via via2 $x $y
    }
    if {$top ne ""} { lappend ys $top }
    set high [tcl::mathfunc::max {*}$ys]
    set low [expr {$bottom eq "" ? [tcl::mathfunc::min {*}$ys] : $bottom}]
    if {$high - $low < 0.5} { set high [expr {$low + 0.5}] }
    rect m3 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    if {$bottom ne ""} { set ::port($::cell,$net) $x }
}

# one track a net, upwards from y; returns the next free height
proc channel {name nets y} {
    foreach net $nets {
        if {$net eq "-"} { set y [expr {$y + $::pitch}]; continue }
        set ::Y($name,$net) $y
        track $net $y
        set y [expr {$y + $::pitch}]
    }
    return $y
}

proc y {name net} { return $::Y($name,$net) }

proc begin {name} {
    set ::cell $name
    cellname create $name
    load $name
    array unset ::T
}

proc ports {nets} {
    set x 0.5
    foreach net $nets {
        riser $net $x 0
        set x [expr {$x + 0.8}]
    }
    return [expr {$x + 0.5}]
}

proc top {names} {
    set high -1e9
    foreach name $names { set high [expr {max($high, [lindex $::box($name) 3])}] }
    return $high
}

# stripes of a device, the even (0) or the odd (1) ones
proc stripes {name parity} {
    set picked {}
    set k 0
    foreach contact $::SD($name) {
        if {$k % 2 == $parity} { lappend picked $contact }
        incr k
    }
    return $picked
}

# heights that the stripes of every device in the list cover
proc span {names} {
    set low -1e9
    set high 1e9
    foreach name $names {
        foreach contact $::SD($name) {
            lassign $contact - y1 - y2
            set low [expr {max($low, $y1)}]
            set high [expr {min($high, $y2)}]
        }
    }
    return [list $low $high]
}

# metal2 of a net across devices at height y, with a via on each of the given stripes
proc cross {net y contacts} {
    if {![info exists ::T($net,$y)]} { track $net $y }
    foreach contact $contacts {
        lassign $contact x1 - x2 -
        set x [expr {($x1 + $x2) / 2}]
        via via1 $x $y
        reach $net $y $x
    }
}

# ring stage: multi-finger inverter between its starving devices, the injection switch or its dummy
# as three 2 um devices left of the inverter. the output and the two inner nodes run in metal2 over
# the stripes, and the output rises in metal3 over the inverter.
proc stage {} {
    begin ring_stage
    set y [channel nsd {vss} 0.8]
    set yn [expr {$y + 0.2}]
    set x 6.5
    set injectors {xinject_0 xinject_1 xinject_2}
    foreach name $injectors { set x [mos $name nfet 2 0.15 $x $yn] }
    set left $x
    set x [sized invn nfet $x $yn]
    set x [sized starven nfet $x $yn]
    set y [channel gates {vbn g - in - vbp} [expr {[top $::devices(ring_stage)] + 0.8}]]
    set yp [expr {$y + 0.2}]
    set x [sized invp pfet $left $yp]
    set x [sized starvep plvt $x $yp]
    channel psd {vdd} [expr {[top {xinvp xstarvep}] + 0.8}]

    # nfet row
    lassign [span [concat $injectors xinvn]] low
    set yout [expr {$low + 0.4}]
    set ybottom [expr {$yout + 0.8}]
    foreach name $injectors {
        gate $name g [y gates g]
        cross out $yout [stripes $name 0]
        foreach contact [stripes $name 1] { stub vss [y nsd vss] $contact }
        body $name vss [y nsd vss]
    }
    gate xinvn in [y gates in]
    cross out $yout [stripes xinvn 1]
    cross bottom $ybottom [stripes xinvn 0]
    body xinvn vss [y nsd vss]
    gate xstarven vbn [y gates vbn]
    cross bottom $ybottom [stripes xstarven 1]
    foreach contact [stripes xstarven 0] { stub vss [y nsd vss] $contact }
    body xstarven vss [y nsd vss]

    # pfet row
    lassign [span xinvp] low
    set yout [expr {$low + 0.4}]
    set ytop [expr {$yout + 0.8}]
    gate xinvp in [y gates in]
    cross out $yout [stripes xinvp 1]
    cross top $ytop [stripes xinvp 0]
    body xinvp vdd [y psd vdd]
    gate xstarvep vbp [y gates vbp]
    cross top $ytop [stripes xstarvep 1]
    foreach contact [stripes xstarvep 0] { stub vdd [y psd vdd] $contact }
    body xstarvep vdd [y psd vdd]

    ports {vss vdd vbn vbp g in}
    lassign $::box(xinvn) x1 - x2 -
    riser out [expr {($x1 + $x2) / 2 + 0.24}] 0
    tracks
}

# tap buffer: three inverters, each twice the last
proc tap {} {
    begin ring_tap
    set y [channel nsd {vss stage1 stage2 out} 0.8]
    set yn [expr {$y + 0.2}]
    set x 6.5
    foreach {name w} {xn1 0.42 xn2 0.84 xn3 1.68} { set x [mos $name nfet $w 0.15 $x $yn] }
    set y [channel gates {in stage1 stage2} [expr {[top {xn1 xn2 xn3}] + 0.8}]]
    set yp [expr {$y + 0.2}]
    set x 6.5
    foreach {name w} {xp1 0.84 xp2 1.68 xp3 3.36} { set x [mos $name pfet $w 0.15 $x $yp] }
    channel psd {vdd stage1 stage2 out} [expr {[top {xp1 xp2 xp3}] + 0.8}]

    foreach {stage input output} {1 in stage1 2 stage1 stage2 3 stage2 out} {
        foreach {type channel rail} {n nsd vss p psd vdd} {
            hookup x$type$stage $input $channel $output $rail $rail
        }
    }
    set x [ports {vss vdd in out}]
    riser stage1 $x
    riser stage2 [expr {$x + 0.8}]
    tracks
}

# vias from metal1 up to metal3, or metal4, at one point
proc stack {x y {upto m3}} {
    via via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    if {$upto eq "m4"} {
        via via3 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
    }
}

# metal1 from a contact to height y; returns its centre
proc lead {contact y} {
    lassign $contact x1 y1 x2 y2
    rect m1 [expr {$x1 - 0.03}] [expr {min($y - 0.16, $y1)}] [expr {$x2 + 0.03}] [expr {max($y + 0.16, $y2)}]
    return [expr {($x1 + $x2) / 2}]
}

# a MIM centred on x whose edge nearest the bus is at y, on the side dir of it (1 above, -1 below)
proc mim {name size x y dir} {
    lassign $size w l
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [expr {$x - 1.93}] $y [expr {$dir > 0 ? "b" : "t"}]] ox oy layers
    set ::M($name) [lindex [shift [dict get $layers mimcapcontact] $ox $oy] 0]
    set ::P($name) [lindex [shift [dict get $layers via3] $ox $oy] 0]
}

# one bank cell in the column centred on x, on the side dir of the bus edge y: switch and keeper
# against the bus, plate and node leads beyond them, then the MIM, and a divided cell's divider in
# the next column; returns the height of the node strap
proc cell {name size x y dir bit {divided 0}} {
    set side [expr {$dir > 0 ? "bottom" : "top"}]
    set edge [expr {$dir > 0 ? "b" : "t"}]
    set switch ${name}_switch
    set keeper ${name}_keeper
    set right [mos $switch nfet 0.84 0.15 [expr {$x - 1.75}] $y 1 $edge $side]
    mos $keeper nfet 0.42 0.15 $right $y 1 $edge $side
    lassign $::box($switch) - low - high
    set bar [expr {$dir > 0 ? $high + 0.3 : $low - 0.3}]
    set strap [expr {$bar + $dir * 0.7}]
    set base [expr {$strap + $dir * 1.45}]

    gate $switch $bit [y bus $bit]
    gate $keeper ${bit}_n [y bus ${bit}_n]
    body $switch vss [y bus vss]
    lassign [lindex $::SD($switch) 0] x1 y1 x2 y2
    lassign $::B($switch) bx1 by1 bx2 by2
    set yc [expr {($by1 + $by2) / 2}]
    rect m1 [expr {($bx1 + $bx2) / 2}] [expr {$yc - 0.145}] $x2 [expr {$yc + 0.145}]

    # plate
    set left [lead [lindex $::SD($switch) 1] $bar]
    set middle [lead [lindex $::SD($keeper) 0] $bar]
    rect m1 [expr {$left - 0.145}] [expr {$bar - 0.16}] [expr {$middle + 0.145}] [expr {$bar + 0.16}]
    set xp [expr {($left + $middle) / 2}]
    stack $xp $bar
    rect m3 [expr {$xp - 0.17}] $bar [expr {$xp + 0.17}] [expr {$base + $dir * 0.5}]
    mim ${name}_cap $size $x $base $dir

    # node, or vdd around the keeper
    set far [lindex $::SD($keeper) 1]
    if {$divided} {
        set xn [lead $far $bar]
        set xh [expr {$::right($keeper) + 0.3}]
        rect m1 [expr {$xn - 0.145}] [expr {$bar - 0.16}] [expr {$xh + 0.115}] [expr {$bar + 0.16}]
        stub vdd [y bus vdd] [list [expr {$xh - 0.085}] [expr {$bar - 0.085}] [expr {$xh + 0.085}] [expr {$bar + 0.085}]]
    } else {
        stack [lead $far $strap] $strap m4
    }
    lassign $::M(${name}_cap) x1 y1 x2 y2
    rect m4 $x1 $strap $x2 [expr {($y1 + $y2) / 2}]

    if {$divided} {
        set xd [expr {$x + $::column}]
        mim ${name}_divider $size $xd $base $dir
        lassign $::P(${name}_cap) x1 y1 x2 y2
        lassign $::M(${name}_divider) - - x4 -
        set ym [expr {($y1 + $y2) / 2}]
        rect m4 $x1 [expr {$ym - 0.2}] $x4 [expr {$ym + 0.2}]
        rect m3 [expr {$xd - 0.17}] [expr {$base + $dir * 0.5}] [expr {$xd + 0.17}] [y bus vss]
        via via2 $xd [y bus vss]
        reach vss [y bus vss] $xd
    }
    return $strap
}

# band bank: the bus of bit lines and supplies between two rows of cells, bit 5 and bit 2 below
# it and the rest above, each row's MIMs beyond its devices, and a node strap in metal4 along
# each row between the two
proc bank {} {
    begin ring_bank
    set nets {bit5 bit5_n bit2 bit2_n vss vdd bit0 bit0_n bit1 bit1_n bit3 bit3_n bit4 bit4_n}
    set floor 9.6
    channel bus $nets $floor
    set below [expr {$floor - 0.7}]
    set above [expr {[y bus bit4_n] + 0.7}]
    set first 2.4
    set k 0
    foreach {name size bit} {
        unit5_0 {2 4.2} bit5 unit5_1 {2 4.2} bit5 unit5_2 {2 4.2} bit5 unit5_3 {2 4.2} bit5
        unit5_4 {2 4.2} bit5 unit5_5 {2 4.2} bit5 unit5_6 {2 4.2} bit5 unit5_7 {2 4.2} bit5 unit2_0 {2 4.2} bit2
    } {
        set lower [cell $name $size [expr {$first + $k * $::column}] $below -1 $bit]
        incr k
    }
    set k 0
    foreach {name size bit} {
        unit4_0 {2 4.2} bit4 unit4_1 {2 4.2} bit4 unit4_2 {2 4.2} bit4 unit4_3 {2 4.2} bit4
        unit3_0 {2 4.2} bit3 unit3_1 {2 4.2} bit3 half1 {2 2} bit1
    } {
        set upper [cell $name $size [expr {$first + $k * $::column}] $above 1 $bit]
        incr k
    }
    cell divided0 {2 2} [expr {$first + $k * $::column}] $above 1 bit0 1

    # node straps, joined past the last column and brought up to the top edge
    set edge [expr {$first + 8 * $::column + 2.6}]
    set height [expr {$above + 9.6}]
    foreach strap [list $lower $upper] {
        rect m4 [expr {$first - 2.0}] [expr {$strap - 0.25}] [expr {$edge + 0.2}] [expr {$strap + 0.25}]
    }
    rect m4 [expr {$edge - 0.2}] $lower [expr {$edge + 0.2}] $upper
    via via3 $edge $upper
    rect m3 [expr {$edge - 0.17}] $upper [expr {$edge + 0.17}] $height
    set ::port(ring_bank,node) $edge
    foreach net $nets {
        reach $net [y bus $net] 0.3
        reach $net [y bus $net] [expr {$edge + 0.7}]
    }
    tracks
}

# band bit drivers: band to bit_n to bit, one inverter pair a bit
proc drivers {} {
    begin ring_drivers
    set bits {0 1 2 3 4 5}
    set nets {}
    foreach bit $bits { lappend nets bit${bit}_n bit$bit }
    set y [channel nsd [concat vss $nets] 0.8]
    set yn [expr {$y + 0.2}]
    set x 18.0
    foreach bit $bits { foreach stage {buffer driver} { set x [mos x${stage}${bit}n nfet 0.42 0.15 $x $yn] } }
    set gates {}
    foreach bit $bits { lappend gates band$bit bit${bit}_n }
    set y [channel gates $gates [expr {[top $::devices(ring_drivers)] + 0.8}]]
    set yp [expr {$y + 0.2}]
    set x 18.0
    foreach bit $bits { foreach stage {buffer driver} { set x [mos x${stage}${bit}p pfet 0.84 0.15 $x $yp] } }
    channel psd [concat vdd $nets] [expr {[top $::devices(ring_drivers)] + 0.8}]

    foreach bit $bits {
        foreach {stage input output} [list buffer band$bit bit${bit}_n driver bit${bit}_n bit$bit] {
            foreach {type channel rail} {n nsd vss p psd vdd} {
                set name x${stage}${bit}$type
                gate $name $input [y gates $input]
                drain $name 0 $output [y $channel $output]
                drain $name 1 $rail [y $channel $rail]
                body $name $rail [y $channel $rail]
            }
        }
    }
    set ports {vss vdd}
    foreach bit $bits { lappend ports band$bit bit$bit bit${bit}_n }
    ports $ports
    tracks
}

# starving bias, tuning pair and its tail, the resistor beyond both rows of devices
proc bias {} {
    begin ring_bias
    set y [channel nsd {vss vbn vdd source_tune preset_drain source_preset tail_gate vbp supply_diode} 0.8]
    set yn [expr {$y + 0.2}]
    set x 15.0
    foreach key {dioden mirrorn supply supplydiode supplycopy} { set x [sized $key nfet $x $yn] }
    foreach key {tune preset} { set x [sized $key lvt [expr {$x + 0.5}] $yn] }
    foreach key {tailreference sinktune sinkpreset} { set x [sized $key nfet [expr {$x + 0.5}] $yn] }
    set nfets $::devices(ring_bias)
    set y [channel gates {vbn vctrl vpreset tail_gate preset_drain ibias_ring vbp ibias_tune vdd supply_diode} [expr {[top $nfets] + 0.8}]]
    set yp [expr {$y + 0.2}]
    set x 15.0
    foreach key {diode copy} { set x [sized $key pfet $x $yp] }
    set x [sized diodep plvt $x $yp]
    foreach key {presetdiode presetcopy taildiode tailcopy} { set x [sized $key pfet $x $yp] }
    set pfets [lrange $::devices(ring_bias) [llength $nfets] end]
    channel psd {vdd ibias_ring vbn vbp preset_drain ibias_tune tail_gate} [expr {[top $pfets] + 0.8}]
    set x [expr {max($x, $::right(xsinkpreset)) + 0.5}]
    set x [resistor degen $x $yn]
    resistor supplyres [expr {$x + 1.0}] $yn

    hookup xdioden vbn nsd vbn vss vss
    hookup xmirrorn vbn nsd vbp vss vss
    # xsupply's vdd stub rises through the gate channel, where the pfets' gate stubs come down: it leaves
    # from under the edge between xpresetdiode and xpresetcopy, midway between their stubs
    gate xsupply vdd [y gates vdd] $::right(xpresetdiode)
    fingers xsupply vbn vss [y nsd vbn] [y nsd vss]
    body xsupply vss [y nsd vss]
    hookup xsupplydiode supply_diode nsd supply_diode vss vss
    hookup xsupplycopy supply_diode nsd vbn vss vss
    hookup xtune vctrl nsd source_tune vdd vss
    hookup xpreset vpreset nsd source_preset preset_drain vss
    hookup xtailreference tail_gate nsd tail_gate vss vss
    hookup xsinktune tail_gate nsd source_tune vss vss
    hookup xsinkpreset tail_gate nsd source_preset vss vss
    hookup xdiode ibias_ring psd ibias_ring vdd vdd
    hookup xcopy ibias_ring psd vbn vdd vdd
    hookup xdiodep vbp psd vbp vdd vdd
    hookup xpresetdiode preset_drain psd preset_drain vdd vdd
    hookup xpresetcopy preset_drain psd ibias_ring vdd vdd
    hookup xtaildiode ibias_tune psd ibias_tune vdd vdd
    hookup xtailcopy ibias_tune psd tail_gate vdd vdd
    drain xdegen 0 source_tune [y nsd source_tune]
    drain xdegen 1 source_preset [y nsd source_preset]
    body xdegen vss [y nsd vss]
    drain xsupplyres 0 vdd [y nsd vdd]
    drain xsupplyres 1 supply_diode [y nsd supply_diode]
    body xsupplyres vss [y nsd vss]
    set x [ports {vss vdd vctrl vpreset ibias_ring ibias_tune vbn vbp}]
    foreach net {source_tune source_preset preset_drain tail_gate supply_diode} {
        riser $net $x
        set x [expr {$x + 0.8}]
    }
    tracks
}

# metal3 from a port at height edge to the tracks of its net between edge and far
proc drop {net x edge far} {
    set ends [list $edge]
    foreach key [array names ::T $net,*] {
        set y [lindex $::T($key) 0]
        if {$y < min($edge, $far) || $y > max($edge, $far)} { continue }
        reach $net $y $x
        via via2 $x $y
        lappend ends $y
    }
    if {[llength $ends] == 1} { error "port $net at $x has no track" }
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ends] - 0.17}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ends] + 0.17}]
}

# a cell with its bottom left corner at x y, and its ports dropped to the channel between y and far
proc put {piece map x y far} {
    lassign $::size($piece) x1 y1 x2 y2
    getcell $piece child 0 0 parent [grid [expr {$x - $x1}]] [grid [expr {$y - $y1}]]
    foreach key [array names ::port $piece,*] {
        set net [lindex [split $key ,] 1]
        if {[dict exists $map $net]} { set net [dict get $map $net] }
        set edge [expr {$far < $y ? $y : $y + $y2 - $y1}]
        drop $net [expr {$x - $x1 + $::port($key)}] $edge $far
    }
    return [expr {$x + $x2 - $x1}]
}

# top: the drivers, the bias and the three stages with their taps in one row over one channel,
# each bank below the channel under its own stage; the bank bus runs through the three banks and
# meets the channel left of the first
proc ring {} {
    begin ring
    set bus {bit5 bit5_n bit2 bit2_n vss vdd bit0 bit0_n bit1 bit1_n bit3 bit3_n bit4 bit4_n}
    set bands {band0 band1 band2 band3 band4 band5}
    lassign $::size(ring_bank) bx1 by1 bx2 by2
    set bankbase 0.8
    set floor [expr {$bankbase + $by2 - $by1 + 1.0}]

    # ring nodes nearest the stages, each between two empty tracks, because ring3 runs the width
    # of all three columns and its neighbours would otherwise load it most
    set nets [concat [lsort $bus] $bands ibias_ring ibias_tune vctrl vpreset vss vdd vbn vbp inj out_buf out_pre out_div - ring3 - ring2 - ring1]
    set ceiling [expr {[channel top $nets $floor] + 0.3}]

    set x 0.0
    set x [expr {[put ring_drivers {} $x $ceiling $floor] + 1.0}]
    set x [expr {[put ring_bias {} $x $ceiling $floor] + 1.0}]
    set first $x
    set outs {out_div out_pre out_buf}
    foreach k {1 2 3} {
        set before [expr {$k == 1 ? 3 : $k - 1}]
        set column($k) $x
        set map [list g [expr {$k == 1 ? "inj" : "vss"}] in ring$before out ring$k]
        set x [expr {[put ring_stage $map $x $ceiling $floor] + 1.0}]
        set x [expr {[put ring_tap [list in ring$k out [lindex $outs [expr {$k - 1}]]] $x $ceiling $floor] + 1.0}]
        set x [expr {max($x, $column($k) + $bx2 - $bx1 + 1.0)}]
    }
    foreach k {1 2 3} { set last [put ring_bank [list node ring$k] $column($k) $bankbase $ceiling] }

    # bank bus, through the banks and up to the channel left of the first
    set x [expr {$first - 1.0}]
    foreach net $bus {
        set y [expr {$bankbase - $by1 + [y bus $net]}]
        track $net $y
        reach $net $y $last
        drop $net $x $y $ceiling
        set x [expr {$x - 0.8}]
    }

    foreach net [concat vdd vss vctrl vpreset ibias_ring ibias_tune $bands inj out_div out_pre out_buf vbp vbn ring1 ring2 ring3] {
        foreach key [lsort [array names ::T $net,*]] {
            lassign $::T($key) y x1 x2
            if {$x2 < $x1} { continue }
            box values [grid $x1] [grid [expr {$y - 0.1}]] [grid [expr {$x1 + 0.2}]] [grid [expr {$y + 0.1}]]
            label $net c m2
            break
        }
    }
    tracks
}

stage
tap
bank
drivers
bias
ring
gds write ring
quit -noprompt
