# drawing procs shared by the layout scripts, in um on the 5 nm grid

proc snapped {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# horizontal and vertical wires, centred on their line
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# contacts with their metal pads
proc contact {kind x y} {
    switch $kind {
        li { square locali $x $y 0.17; square metal1 $x $y 0.29; square viali $x $y 0.17 }
        1  {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square via1 $x $y 0.26
        }
        2  { square metal2 $x $y 0.4; square metal3 $x $y 0.5; square via2 $x $y 0.28 }
        3  { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32 }
    }
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { contact $level $x $y }
}

# alternate gate pads above and below ymid, each row strapped out to x = link; the rows' centres
proc join_gate_rows {gates ymid link} {
    set tops {}; set bottoms {}
    foreach g $gates { if {[lindex [centre $g] 1] > $ymid} { lappend tops $g } else { lappend bottoms $g } }
    foreach row [list $tops $bottoms] {
        set y [lindex [centre [lindex $row 0]] 1]
        rect metal1 [expr {[lindex [lindex $row 0] 0] - 0.03}] [expr {$y - 0.115}] [expr {$link + 0.115}] [expr {$y + 0.115}]
    }
    return [list [lindex [centre [lindex $tops 0]] 1] [lindex [centre [lindex $bottoms 0]] 1]]
}

# kit devices: the generated cell's lower left corner goes to (x, y)
proc device {name generator x y parameters} {
    global devices
    box values ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sky130::$generator $name $parameters
    set cell [instance list celldef $name]
    if {![file exists $cell.mag]} { writeall force $cell }
    set layer ""
    set bbox {}
    set shapes [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> numbers]} { set bbox $numbers }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list $a $b $c $d]
        }
    }
    close $file
    set ox [expr {$x - [lindex $bbox 0] * 0.005}]
    set oy [expr {$y - [lindex $bbox 1] * 0.005}]
    set info [dict create x1 $x y1 $y \
        x2 [expr {$ox + [lindex $bbox 2] * 0.005}] y2 [expr {$oy + [lindex $bbox 3] * 0.005}]]
    foreach kind {viali via3 mimcapcontact} {
        set list {}
        if {[dict exists $shapes $kind]} {
            foreach r [dict get $shapes $kind] {
                lassign $r a b c d
                lappend list [list [expr {$ox + $a * 0.005}] [expr {$oy + $b * 0.005}] \
                                   [expr {$ox + $c * 0.005}] [expr {$oy + $d * 0.005}]]
            }
        }
        dict set info $kind [lsort -real -index 0 $list]
    }

    # contacts 0.17 high are gate pads, taller ones are diffusion strips
    set gates {}
    set strips {}
    foreach r [dict get $info viali] {
        lassign $r a b c d
        if {$d - $b < 0.2} { lappend gates $r } else { lappend strips $r }
    }
    dict set info gates $gates
    dict set info strips $strips
    dict set info ends [lsort -real -index 1 $strips]
    dict set info gate_ends [lsort -real -index 1 $gates]
    dict set devices $name $info
    return $info
}

proc centre {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}
proc width_of {name} {
    global devices
    set d [dict get $devices $name]
    return [expr {[dict get $d x2] - [dict get $d x1]}]
}
proc height_of {name} {
    global devices
    set d [dict get $devices $name]
    return [expr {[dict get $d y2] - [dict get $d y1]}]
}

# trial placement, to learn a generated cell's size before placing it for real
proc size_of {generator parameters} {
    set info [device sizeprobe $generator 0 0 $parameters]
    select cell sizeprobe
    delete
    return [list [expr {[dict get $info x2] - [dict get $info x1]}] [expr {[dict get $info y2] - [dict get $info y1]}]]
}

# guard ring tap: the ring's centre line is the cell's fixed bounding box
proc ring_tap {name side} {
    global devices
    set d [dict get $devices $name]
    set x1 [dict get $d x1]; set x2 [dict get $d x2]
    set y1 [dict get $d y1]; set y2 [dict get $d y2]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    switch $side {
        left   { set p [list $x1 $ym] }
        right  { set p [list $x2 $ym] }
        bottom { set p [list $xm $y1] }
        top    { set p [list $xm $y2] }
    }
    contact li {*}$p
    return $p
}

proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# stub helpers: m1 from a contact to a track, via1 on the track
proc down_to {r y {shift 0}} {
    lassign [centre $r] x yc
    vwire metal1 $x $y [lindex $r 3] 0.23
    set xv [expr {$x + $shift}]
    rect metal1 $x [expr {$y - 0.115}] $xv [expr {$y + 0.115}]
    contact 1 $xv $y
    return $xv
}
proc up_to {r y} {
    lassign [centre $r] x yc
    vwire metal1 $x [lindex $r 1] $y 0.23
    contact 1 $x $y
    return $x
}

