# moolo_lobuf layout: I channel mirrored into Q, and within each channel the P side mirrored into N

# device sizes (um) from the schematics: name, generator, total width, length and fingers, each finger its own device
set sizes {
    MT     nfet_01v8       17    0.5   6
    M      nfet_01v8       10    0.15  4
    MP1    pfet_01v8       8     0.15  1
    MN1    nfet_01v8       4     0.15  1
    MFOOT  nfet_01v8       20    0.15  2
    MP2    pfet_01v8       6     0.15  1
    MPE    pfet_01v8       0.42  0.15  1
    MST    nfet_01v8       4     0.15  1
    MN2    nfet_01v8       4     0.15  1
    MPO    pfet_01v8       9.5   0.15  1
    MNO    nfet_01v8       5     0.15  1
    MKP    pfet_01v8       1     0.15  1
    MKN    nfet_01v8       0.6   0.15  1
    MKEN   nfet_01v8       1.2   0.15  2
    MPEN1  pfet_g5v0d10v5  0.84  0.5   1
    MNEN1  nfet_g5v0d10v5  1     2     1
    MPEN2  pfet_01v8       0.84  0.15  1
    MNEN2  nfet_01v8       0.42  0.15  1
    MBS    pfet_01v8       1     0.15  1
    MB     nfet_01v8       1     0.5   1
    MBOFF  nfet_01v8       0.42  0.15  1
}
set load_w 1
set load_l 4.5
set feedback_l 25
set feedback_segments 2      ;# in series, so that the row stays short
set bias_l 40
set bias_segments 4
set couple_side 7
set enable_cap_side 4
set keepers 1

# floorplan
set pitch 0.7                ;# channel tracks
set riser_pitch 0.9
set gap_axis 4.0             ;# between the P and N sides of a channel
set gap_channels 2.0         ;# between the I and Q channels

source layout/procs.tcl
set nearest_first 0
set row_top {}
set rings_up 0

# our own folder, because the core's script clears build/layout of generated device cells
file mkdir build/layout/moolo_lobuf
cd build/layout/moolo_lobuf
foreach file [glob -nocomplain *.mag *.ext] { file delete $file }
set devices [dict create]

# ---------------------------------------------------------------- parts

# the fingers of device key as MOS parts, or count of them
proc mos {name key nets {dir up} {count 0}} {
    global sizes
    set i [lsearch $sizes $key]
    lassign [lrange $sizes [expr {$i + 1}] [expr {$i + 4}]] kind w l fingers
    set finger_w [snapped [expr {double($w) / $fingers}]]
    if {$count == 0} { set count $fingers }
    set contacts [expr {$dir eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set parts {}
    for {set f 0} {$f < $count} {incr f} {
        lappend parts [list mos $name$f sky130_fd_pr__$kind [concat [list w $finger_w l $l nf 1] $contacts] $nets $dir]
    }
    return $parts
}

# poly resistor from net a to net b in series segments, whose ends alternate between the channels (flip puts
# a and b on the upper ends)
proc resistor {name generator params a b segments ring {length 0} {flip 0}} {
    set parts {}
    set from $a
    for {set s 0} {$s < $segments} {incr s} {
        set to [expr {$s == $segments - 1 ? $b : "${name}_$s"}]
        if {$a eq $b} { set to $a }
        set p $params
        if {$length > 0} { lappend p l [snapped [expr {double($length) / $segments}]] }
        set ends [expr {($s + $flip) % 2 == 0 ? [list $from $to] : [list $to $from]}]
        lappend parts [list res $name$s sky130_fd_pr__$generator $p [concat $ends [list $ring]] up]
        set from $to
    }
    return $parts
}

# dir over takes the top plate up to the channel above
proc mim {name side top bottom {dir up}} {
    return [list [list mim $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] [list $top $bottom] $dir]]
}

proc part_class {part} {
    lassign $part kind name generator
    if {$kind eq "mim"} { return c }
    if {[string match *g5v0* $generator]} { return h }
    if {[string match *pfet* $generator]} { return p }
    return n
}

# clearance between neighbours, with the pfets of a row in one well
proc gap {a b} {
    if {$a eq "h" || $b eq "h"} { return 2.5 }
    if {$a eq "c"} { return 2.7 }
    if {$a ne $b && ($a eq "p" || $b eq "p")} { return 1.6 }
    return 1.2
}

set size_cache [dict create]
proc part_size {part} {
    global size_cache
    lassign $part kind name generator params
    set key "$generator $params"
    if {![dict exists $size_cache $key]} { dict set size_cache $key [size_of $generator $params] }
    return [dict get $size_cache $key]
}

proc row_width {parts} {
    set width 0
    set last ""
    foreach part $parts {
        set class [part_class $part]
        if {$last ne ""} { set width [expr {$width + [gap $last $class]}] }
        set width [expr {$width + [lindex [part_size $part] 0]}]
        set last $class
    }
    return $width
}

# where each terminal goes: channel k below row k, k + 1 above; sub 0 is reached from below, 1 from above
proc part_pins {part r} {
    lassign $part kind name generator params nets dir
    set above [list [expr {$r + 1}] 0]
    set below [list $r 1]
    switch $kind {
        mos {
            lassign $nets gate left right ring
            if {$dir eq "up"} {
                return [list gate $gate {*}$above left $left {*}$below right $right {*}$below ring $ring {*}$below]
            }
            set ring_side [expr {$::rings_up ? $above : $below}]
            return [list gate $gate {*}$below left $left {*}$above right $right {*}$above ring $ring {*}$ring_side]
        }
        res {
            lassign $nets bottom top ring
            return [list bottom $bottom {*}$below top $top {*}$above ring $ring {*}$below]
        }
        mim {
            lassign $nets top bottom
            if {$dir eq "over"} { return [list top $top {*}$above bottom $bottom {*}$below] }
            return [list top $top {*}$below bottom $bottom {*}$below]
        }
    }
}

# ---------------------------------------------------------------- rows and channels

# part_pins, with the terminals that pin_moves sends to another track ("part,role" to channel and sub)
set pin_moves [dict create]
proc moved_pins {part r} {
    set name [lindex $part 1]
    set pins {}
    foreach {role net k sub} [part_pins $part $r] {
        if {[dict exists $::pin_moves $name,$role]} { lassign [dict get $::pin_moves $name,$role] k sub }
        lappend pins $role $net $k $sub
    }
    return $pins
}

# Rows of parts from x0 (row r from element r of a list), bottom row first, with a channel of m2 tracks
# under every row and over the last.
# Terminals come down or up on m1 (MIM plates on m4) to their track; a net on more than one track gets an
# m3 riser, at riser_x where given, else as near the middle of its terminals as the other risers, the MIMs and
# the blocked strips allow. Returns the track heights and spans, the rows and the top.
proc build {rows order riser_x x0 y0 {blocked {}} {forced {}}} {
    global riser_pitch
    global pitch
    set nrows [llength $rows]
    set slots [dict create]
    set r 0
    foreach parts $rows {
        foreach part $parts {
            foreach {role net k sub} [moved_pins $part $r] {
                if {$net eq ""} { continue }
                if {[entry_of $order $net] < 0} { error "net $net is not in the track order" }
                if {![dict exists $slots $k,$sub] || [lsearch [dict get $slots $k,$sub] $net] < 0} {
                    dict lappend slots $k,$sub $net
                }
            }
        }
        incr r
    }

    # heights: each channel's lower tracks, then its upper ones, then the row above
    set y $y0
    set result [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        set y [expr {$y + 0.6}]
        foreach sub {0 1} {
            if {![dict exists $slots $k,$sub]} { continue }
            set nets [lsort -command [list by_order $order] [dict get $slots $k,$sub]]
            set last -1
            if {$sub == 1 && $::nearest_first} {
                # Upper tracks go in reverse order, so the first nets of the order lie next to both rows.
                # A net that ends the lower tracks and starts the upper ones keeps one track.
                set nets [lreverse $nets]
                if {[dict exists $slots $k,0] && [lindex [dict get $slots $k,0] end] eq [lindex $nets 0]} {
                    set y [expr {$y - $pitch}]
                    set last [entry_of $order [lindex $nets 0]]
                }
            }
            dict set slots $k,$sub $nets
            foreach net $nets {
                # nets listed together in the order share one height, on separate spans
                set entry [entry_of $order $net]
                if {$last >= 0 && $entry != $last} { set y [expr {$y + $pitch}] }
                dict set result track $k,$sub,$net $y
                set last $entry
            }
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y + 0.3}]
        if {$k == $nrows} { break }
        set row_y [snapped $y]
        set row_h 0
        foreach part [lindex $rows $k] { set row_h [expr {max($row_h, [lindex [part_size $part] 1])}] }
        dict set result row $k [list $row_y [expr {$row_y + $row_h}]]
        set y [expr {$row_y + $row_h + 0.3}]
    }
    dict set result top [expr {$y + 0.3}]

    # devices and their stubs
    set pins [dict create]
    set mims [dict create]
    set right [lindex $x0 0]
    for {set r 0} {$r < $nrows} {incr r} {
        set row_y [lindex [dict get $result row $r] 0]
        set x [lindex $x0 [expr {min($r, [llength $x0] - 1)}]]
        set last ""
        set well {}
        foreach part [lindex $rows $r] {
            lassign $part kind name generator params nets dir
            set class [part_class $part]
            if {$last ne ""} { set x [expr {$x + [gap $last $class]}] }
            set y $row_y
            if {[lsearch -exact $::row_top $name] >= 0} {
                set y [snapped [expr {[lindex [dict get $result row $r] 1] - [lindex [part_size $part] 1]}]]
            }
            set d [device $name $generator [snapped $x] $y $params]
            if {$kind eq "mim"} { dict set mims $name 1 }
            set x [dict get $d x2]
            set right [expr {max($right, $x)}]
            if {$class eq "p"} {
                if {$last ne "p"} { lappend well [list [dict get $d x1] [dict get $d y1] $x [dict get $d y2]] } else {
                    lset well end 2 $x
                    lset well end 3 [expr {max([lindex $well end 3], [dict get $d y2])}]
                }
            }
            set last $class
            foreach {role net k sub} [moved_pins $part $r] {
                if {$net eq ""} { continue }
                set ty [dict get $result track $k,$sub,$net]
                set px [stub $name $d $kind $role $ty]
                dict lappend pins $k,$sub,$net $px
            }
        }
        foreach w $well {
            lassign $w a b c e
            rect nwell [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$e + 0.3}]
        }
    }
    dict set result right $right

    # MIM plates and their stacks are m3 that a riser must not cross
    set keep_out $blocked
    dict for {name d} $::devices {
        if {![dict exists $mims $name]} { continue }
        lappend keep_out [list [expr {[dict get $d x1] - 1.6}] [expr {[dict get $d x2] + 3.0}] \
            [expr {[dict get $d y1] - 3.0}] [expr {[dict get $d y2] + 1.6}]]
    }

    # tracks, and risers for nets on more than one track
    set where [dict create]
    dict for {key xs} $pins {
        lassign [split $key ,] k sub net
        dict lappend where $net $key
    }
    set taken {}
    dict for {net x} $riser_x {
        if {[dict exists $where $net]} { lappend taken [list $x -1e6 1e6 $net] }
    }
    dict for {net keys} $where {
        set riser ""
        if {[llength $keys] > 1 || [lsearch -exact $forced $net] >= 0} {
            set ys {}
            set xs {}
            foreach key $keys {
                lassign [split $key ,] k sub
                lappend ys [dict get $result track $k,$sub,$net]
                lappend xs {*}[dict get $pins $key]
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
            if {[dict exists $riser_x $net]} { set riser [dict get $riser_x $net] } else {
                set mid [snapped [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
                for {set step 0} {$step < 200} {incr step} {
                    set riser [snapped [expr {$mid + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.45}]]
                    set clear 1
                    foreach other $taken {
                        lassign $other ox oy1 oy2 onet
                        set space [expr {[lsearch $::apart [list $net $onet]] >= 0 || [lsearch $::apart [list $onet $net]] >= 0 ? 2 * $riser_pitch : $riser_pitch}]
                        if {abs($ox - $riser) < $space && $oy1 < $y2 && $oy2 > $y1} { set clear 0 }
                    }
                    foreach box $keep_out {
                        lassign $box bx1 bx2 by1 by2
                        if {$riser > $bx1 - 0.4 && $riser < $bx2 + 0.4 && $by1 < $y2 && $by2 > $y1} { set clear 0 }
                    }
                    if {$clear} { break }
                }
                lappend taken [list $riser $y1 $y2 $net]
            }
            foreach ty $ys { contact 2 $riser $ty }
            vwire metal3 $riser [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.3
            dict set result riser $net [list $riser [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
        foreach key $keys {
            lassign [split $key ,] k sub
            set xs [dict get $pins $key]
            if {$riser ne ""} { lappend xs $riser }
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set ty [dict get $result track $k,$sub,$net]
            hwire metal2 $a $b $ty 0.3
            dict set result span $k,$sub,$net [list $a $b]
        }
    }
    return $result
}

proc entry_of {order net} {
    set i 0
    foreach entry $order {
        if {[lsearch -exact $entry $net] >= 0} { return $i }
        incr i
    }
    return -1
}
proc by_order {order a b} { return [expr {[entry_of $order $a] - [entry_of $order $b]}] }

# one terminal of a placed part down or up to its track, returning the x where it lands
proc stub {name d kind role ty} {
    switch $kind {
        mos {
            set strips [lsort -real -index 0 [dict get $d strips]]
            switch $role {
                gate  { set r [lindex [dict get $d gates] 0] }
                left  { set r [lindex $strips 0] }
                right { set r [lindex $strips end] }
                ring  { return [ring_stub $name $ty] }
            }
        }
        res {
            switch $role {
                bottom { set r [lindex [dict get $d ends] 0] }
                top    { set r [lindex [dict get $d ends] end] }
                ring   { return [ring_stub $name $ty] }
            }
        }
        mim {
            if {$role eq "top"} {
                set r [lindex [dict get $d mimcapcontact] 0]
                set w 0.6
            } else {
                set r [lindex [dict get $d via3] end]
                set w 0.32
            }
            lassign [centre $r] x y
            vwire metal4 $x $ty [expr {[lindex $r 1] + 0.3}] $w
            stack $x $ty 2 4
            return $x
        }
    }
    lassign [centre $r] x y
    if {$ty < $y} { vwire metal1 $x $ty [expr {[lindex $r 1] + 0.1}] 0.23 } else { vwire metal1 $x [expr {[lindex $r 3] - 0.1}] $ty 0.23 }
    contact 1 $x $ty
    return $x
}

# guard ring from its left side, jogged clear of the strips
proc ring_stub {name ty} {
    lassign [ring_tap $name left] rx ry
    set x [expr {$rx - 0.4}]
    hwire metal1 $x $rx $ry 0.23
    if {$ty < $ry} { vwire metal1 $x $ty [expr {$ry + 0.115}] 0.23 } else { vwire metal1 $x [expr {$ry - 0.115}] $ty 0.23 }
    contact 1 $x $ty
    return $x
}

# ---------------------------------------------------------------- one side of a channel (P as drawn)

# Outer edge to the channel axis at x = 0: supply risers outermost, then the resistors and capacitors with the
# pair's drain at the inner end, and above them one row of transistors in signal order towards the axis. The
# transistors face their gates down towards the feedback resistor and their drains up, so that every stage
# node crosses the row once. The output's riser runs up the inner edge between two VSS shields and carries on
# to the top of the block as the output track.
set side_rows [list \
    [concat \
        [resistor RFD res_high_po_0p35 {} VSS VSS $feedback_segments VSS $feedback_l 1] \
        [resistor RF res_high_po_0p35 {} GP AP $feedback_segments VSS $feedback_l 1] \
        [mim CCD $couple_side VSS VSS over] \
        [mim CC $couple_side GP X over] \
        [resistor RL res_high_po_0p69 [list w $load_w l $load_l wmax $load_w] X VDDC 1 VSS]] \
    [concat \
        [mos MFOOT MFOOT {ENI VSS FOOT VSS} down 1] \
        [mos MN1 MN1 {GP FOOT AP VSS} down] \
        [mos MP1 MP1 {GP VDDC AP VDDC} down] \
        [mos MN2 MN2 {AP ST VSS VSS} down] \
        [mos MP2 MP2 {AP VDDC B VDDC} down] \
        [mos MST MST {ENI ST B VSS} down] \
        [mos MPE MPE {ENI VDDC B VDDC} down] \
        [expr {$keepers ? [mos MKEN MKEN {ENI VSS KS VSS} down 1] : {}}] \
        [expr {$keepers ? [mos MKN MKN {BX KS B VSS} down] : {}}] \
        [expr {$keepers ? [mos MKP MKP {BX B VDDC VDDC} down] : {}}] \
        [mos MPO MPO {B VDDC OUT VDDC} down] \
        [mos MNO MNO {B OUT VSS VSS} down]]]
# an input and the output of one stage never on neighbouring tracks, to keep Miller capacitance off them
set side_order {B ST ENI AP VSS BX OUT KS FOOT X RF_0 VDDC GP}
set apart {{GP AP} {AP B}}
set side_risers {VSS VDDC ENI}

set side_w 0
foreach parts $side_rows { set side_w [expr {max($side_w, [row_width $parts])}] }
set inner [expr {-$gap_axis / 2.0}]
set cross_x [expr {$inner + 0.3}]         ;# where the keepers' crossing meets the sides' tracks
set shields [list [expr {$inner - 0.4}] [expr {$inner - 2.2}]]
set out_riser [expr {$inner - 1.3}]
set side_outer [snapped [expr {$inner - 3.2 - $side_w - 1.5 - [llength $side_risers] * $riser_pitch}]]
set riser_x [dict create OUT $out_riser]
set i 0
foreach net $side_risers { dict set riser_x $net [expr {$side_outer + $i * $riser_pitch}]; incr i }
set device_x [expr {$side_outer + [llength $side_risers] * $riser_pitch + 1.05}]

load moolo_lobuf_side -silent
snap internal
# the pair's drains come up at x_drain, under the load resistor, to the X track
set x_drain [expr {$inner - 4.0}]
set blocked {}
foreach x [concat [list $x_drain] $shields] { lappend blocked [list [expr {$x - 0.4}] [expr {$x + 0.4}] -1e6 1e6] }
# the rows end at the inner edge, next to the nets that cross the axis
set row_x {}
foreach parts $side_rows { lappend row_x [snapped [expr {$device_x + $side_w - [row_width $parts]}]] }
# short devices whose drains matter more than their gates sit at the top of the row, next to the drain tracks
set row_top {MFOOT0 MN10 MPE0 MKP0 MKN0 MKEN0}
# the feedback resistor's AP end goes straight up to the gates' AP track
dict set pin_moves RF1,top {1 1}

# side tracks: nearest nets first on both faces of a row, and rings tied above
set nearest_first 1
set rings_up 1
set side [build $side_rows $side_order $riser_x $row_x 0 $blocked {ENI OUT}]
set nearest_first 0
set rings_up 0
set pin_moves [dict create]
set side_top [dict get $side top]

# supplies and the enable down to the cell's foot, the output and its shields up to its top
foreach net {VSS VDDC ENI} {
    lassign [dict get $side riser $net] x y1 y2
    vwire metal3 $x 0 $y2 0.3
}
lassign [dict get $side riser OUT] x y1 y2
vwire metal3 $x $y1 $side_top 0.3
set shield_y [dict get $side track 2,0,VSS]
hwire metal2 [lindex [dict get $side span 2,0,VSS] 1] [lindex $shields 0] $shield_y 0.3
foreach x $shields {
    vwire metal3 $x [expr {$shield_y - 0.25}] $side_top 0.3
    contact 2 $x $shield_y
}

# nets that the channel joins across the axis run to the side's inner edge
foreach key [concat {2,0,FOOT} [expr {$keepers ? {2,0,KS 1,1,B 1,1,BX} : {}}]] {
    lassign [dict get $side span $key] a b
    hwire metal2 $b $cross_x [dict get $side track $key] 0.3
}

# ---------------------------------------------------------------- channel: pair, cross-coupling and both sides

load moolo_lobuf_channel -silent
snap internal

# Pair as B A A B A B B A between dummies: common centroid, and its mirror image swaps A (M1) and B (M2).
# Drains go up, gates down. Each half puts A and B on two heights the other way round, crossing at the axis.
set pair_parts [mos MD0 M {VSS VSS VSS VSS} down 1]
set u 0
foreach unit {B A A B A B B A} {
    set left [expr {$u < 4}]
    set gate [expr {$unit eq "A" ? "INP" : "INN"}]
    set drain [expr {$unit eq "A" ? "XN" : "XP"}][expr {$left ? "L" : "R"}]
    set strips [expr {$left ? [list TAIL $drain] : [list $drain TAIL]}]
    lappend pair_parts {*}[mos M$unit$u M [list $gate {*}$strips VSS] down 1]
    incr u
}
lappend pair_parts {*}[mos MD1 M {VSS VSS VSS VSS} down 1]
set pair_x [snapped [expr {-[row_width $pair_parts] / 2.0}]]
set vss_x [lindex [dict get $side riser VSS] 0]
set pair [build [list $pair_parts] {INP VSS INN {XNL XPR} TAIL {XPL XNR}} [dict create VSS $vss_x] $pair_x 0]
set side_y [snapped [expr {[dict get $pair top] + 0.5}]]

box values 0 0 0 0
getcell moolo_lobuf_side child 0 0 parent 0 ${side_y}um
box values 0 0 0 0
getcell moolo_lobuf_side h child 0 0 parent 0 ${side_y}um

# drain halves across the axis: XN on m2 and m3, XP on m2 and m4
set y1 [dict get $pair track 1,0,XNL]
set y2 [dict get $pair track 1,0,XNR]
set xv 1.0
set xe 2.0
hwire metal2 [lindex [dict get $pair span 1,0,XNL] 1] -$xv $y1 0.3
contact 2 -$xv $y1
vwire metal3 -$xv $y1 [expr {$y2 + 0.15}] 0.3
hwire metal3 [expr {-$xv - 0.15}] $xe $y2 0.3
contact 2 $xe $y2
hwire metal2 $xv [lindex [dict get $pair span 1,0,XPR] 0] $y1 0.3
stack $xv $y1 2 4
vwire metal4 $xv $y1 [expr {$y2 + 0.2}] 0.4
hwire metal4 -$xe [expr {$xv + 0.2}] $y2 0.4
stack -$xe $y2 2 4

# drains up to each side's X track
set y_x [expr {$side_y + [dict get $side track 0,1,X]}]
lassign [dict get $side span 0,1,X] a b
foreach sign {1 -1} net {XNL XPR} {
    set ty [dict get $pair track 1,0,$net]
    set x [expr {$sign * $x_drain}]
    contact 2 $x $ty
    vwire metal3 $x $ty $y_x 0.3
    contact 2 $x $y_x
    hwire metal2 [expr {$sign * $b}] $x $y_x 0.3
}

# pair gates out to the channel's outer edge, pair VSS to the sides' VSS risers
set channel_half [expr {-$side_outer + 0.5}]
foreach net {INP INN} {
    hwire metal2 [expr {-$channel_half}] [lindex [dict get $pair span 0,1,$net] 1] [dict get $pair track 0,1,$net] 0.3
}
foreach net {VSS VDDC ENI} {
    set x [lindex [dict get $side riser $net] 0]
    vwire metal3 $x 0 $side_y 0.3
    vwire metal3 [expr {-$x}] 0 $side_y 0.3
}
foreach key {0,1,VSS 1,0,VSS} {
    set ty [dict get $pair track $key]
    hwire metal2 $vss_x [expr {-$vss_x}] $ty 0.3
    contact 2 [expr {-$vss_x}] $ty
}

# tail down the axis
set ty [dict get $pair track 1,0,TAIL]
contact 2 0 $ty
vwire metal3 0 0 $ty 0.3

# FOOT and KS straight across the axis
foreach key [concat {2,0,FOOT} [expr {$keepers ? {2,0,KS} : {}}]] {
    hwire metal2 $cross_x [expr {-$cross_x}] [expr {$side_y + [dict get $side track $key]}] 0.3
}

# Keepers: each side's B to the other's BX. One crossing runs on m2 and m3, its mirror on m2 and m4.
if {$keepers} {
    set yb [expr {$side_y + [dict get $side track 1,1,B]}]
    set yx [expr {$side_y + [dict get $side track 1,1,BX]}]
    set xc 0.6
    set xe $cross_x
    hwire metal2 $xe -$xc $yb 0.3
    contact 2 -$xc $yb
    vwire metal3 -$xc $yb [expr {$yx + 0.15}] 0.3
    hwire metal3 [expr {-$xc - 0.15}] [expr {-$xe}] $yx 0.3
    contact 2 [expr {-$xe}] $yx
    hwire metal2 [expr {-$xe}] $xc $yb 0.3
    stack $xc $yb 2 4
    vwire metal4 $xc $yb [expr {$yx + 0.2}] 0.4
    hwire metal4 [expr {$xc + 0.2}] $xe $yx 0.4
    stack $xe $yx 2 4
}
set channel_top [expr {$side_y + $side_top}]

# ---------------------------------------------------------------- top: both channels, tails, enable and bias

load moolo_lobuf -silent
snap internal

# Tails of I and Q in one row: every unit's mirror image is a unit of the other channel, and both
# centroids lie on the axis (units at -5.5 .. 5.5 pitches, I at -4.5 -2.5 -1.5 -0.5 3.5 5.5). The drain
# tracks mirror too: I's left half shares a height with Q's right half, and the halves cross at the axis.
set tail_order {Q I Q I I I Q Q Q I Q I}
set tail_parts [mos MTD0 MT {VSS VSS VSS VSS} down 1]
set u 0
foreach c $tail_order {
    set half [expr {$u < [llength $tail_order] / 2 ? "L" : "R"}]
    set strips [expr {$half eq "L" ? [list VSS T$c$half] : [list T$c$half VSS]}]
    lappend tail_parts {*}[mos MT${c}$u MT [list NB {*}$strips VSS] down 1]
    incr u
}
lappend tail_parts {*}[mos MTD1 MT {VSS VSS VSS VSS} down 1]

set enable_parts [concat \
    [mos MNEN1 MNEN1 {EN VSS ENB VSS} down] [mos MPEN1 MPEN1 {EN VDDC ENB VDDC} down] \
    [mim CEB $enable_cap_side ENB VSS] \
    [mos MNEN2 MNEN2 {ENB VSS ENI VSS} down] [mos MPEN2 MPEN2 {ENB VDDC ENI VDDC} down]]
set bias_parts [concat \
    [mos MBS MBS {ENB VDDC RBT VDDC} down] \
    [mos MBOFF MBOFF {ENB VSS NB VSS} down] [mos MB MB {NB VSS NB VSS} down]]
set bias_resistor [resistor RB res_high_po_0p35 {} RBT NB $bias_segments VSS $bias_l]
set strip_parts [concat $enable_parts $tail_parts $bias_parts]
set strip_order {VDDC EN ENB ENI NB RBT RB_0 RB_1 RB_2 {TIL TQR} VSS {TQL TIR}}
set strip_risers {VSS VDDC ENI ENB}
set tail_left [expr {-[row_width $tail_parts] / 2.0}]
set strip_x [snapped [expr {$tail_left - [row_width $enable_parts] - [gap [part_class [lindex $enable_parts end]] n]}]]
# the strip's risers and the bias resistor keep 3 um from the tails' risers, so that both tails see the same
set channel_half [expr {-$side_outer + 0.5}]
set xc [snapped [expr {$channel_half + $gap_channels / 2.0}]]
set strip_riser_x [dict create]
set i 0
foreach net $strip_risers {
    dict set strip_riser_x $net [expr {min($strip_x - 1.5, -$xc - 3.0) - ([llength $strip_risers] - 1 - $i) * $riser_pitch}]
    incr i
}
set resistor_x [snapped [expr {$xc + 3.0}]]
set tail_blocked {}
foreach x [list -$xc $xc] { lappend tail_blocked [list [expr {$x - 0.4}] [expr {$x + 0.4}] -1e6 1e6] }
set strip [build [list $strip_parts $bias_resistor] $strip_order $strip_riser_x [list $strip_x $resistor_x] 0 $tail_blocked]

# tail halves across the axis: I on m2 and m3, Q on m2 and m4
set y1 [dict get $strip track 1,0,TIL]
set y2 [dict get $strip track 1,0,TIR]
set xe 1.5
hwire metal2 [lindex [dict get $strip span 1,0,TIL] 1] -0.6 $y1 0.3
contact 2 -0.6 $y1
vwire metal3 -0.6 $y1 [expr {$y2 + 0.15}] 0.3
hwire metal3 -0.75 $xe $y2 0.3
hwire metal2 $xe [lindex [dict get $strip span 1,0,TIR] 0] $y2 0.3
contact 2 $xe $y2
hwire metal2 0.6 [lindex [dict get $strip span 1,0,TQR] 0] $y1 0.3
stack 0.6 $y1 2 4
vwire metal4 0.6 $y1 [expr {$y2 + 0.2}] 0.4
hwire metal4 -$xe 0.8 $y2 0.4
hwire metal2 [lindex [dict get $strip span 1,0,TQL] 1] -$xe $y2 0.3
stack -$xe $y2 2 4

# supply buses between the strip and the channels
set bus_order {VSS VDDC ENI}
set bus_y [dict create]
set y [expr {[dict get $strip top] + 1.0}]
foreach net $bus_order { dict set bus_y $net $y; set y [expr {$y + 1.6}] }
set channel_y [snapped [expr {$y + 0.5}]]

box values 0 0 0 0
getcell moolo_lobuf_channel child 0 0 parent -${xc}um ${channel_y}um
box values 0 0 0 0
getcell moolo_lobuf_channel h child 0 0 parent ${xc}um ${channel_y}um

set left [expr {min(-$xc - $channel_half, [tcl::mathfunc::min {*}[dict values $strip_riser_x]] - 1.0)}]
set right [expr {-$left}]
foreach net $bus_order { hwire metal4 $left $right [dict get $bus_y $net] 1.0 }

# every side's supplies and enable down to their buses
foreach net $bus_order {
    set x [lindex [dict get $side riser $net] 0]
    set by [dict get $bus_y $net]
    foreach side_x [list [expr {-$xc + $x}] [expr {-$xc - $x}] [expr {$xc + $x}] [expr {$xc - $x}]] {
        vwire metal3 $side_x [expr {$by - 0.4}] $channel_y 0.3
        contact 3 $side_x $by
    }
    if {[dict exists $strip riser $net]} {
        lassign [dict get $strip riser $net] x y1 y2
    } else {
        # a net on one track of the strip gets its riser here
        set key [lindex [dict keys [dict get $strip span] *,$net] 0]
        set x [dict get $strip_riser_x $net]
        set y2 [dict get $strip track $key]
        hwire metal2 $x [lindex [dict get $strip span $key] 0] $y2 0.3
        contact 2 $x $y2
    }
    vwire metal3 $x $y2 [expr {$by + 0.4}] 0.3
    contact 3 $x $by
}

# Tails up to the channels' axes: up at the array's ends, out on m4 over the strip and under the buses, so
# that each passes the enable or the bias circuit on another layer only.
set leg_y [expr {[dict get $strip top] - 0.3}]
foreach net {TIL TQR} sign {-1 1} {
    set ty [dict get $strip track 1,0,$net]
    lassign [dict get $strip span 1,0,$net] a b
    set end [expr {$sign < 0 ? $a - 0.3 : $b + 0.3}]
    hwire metal2 $end [expr {$sign < 0 ? $a : $b}] $ty 0.3
    contact 2 $end $ty
    vwire metal3 $end $ty $leg_y 0.3
    contact 3 $end $leg_y
    set x [expr {$sign * $xc}]
    hwire metal4 $end $x $leg_y 0.4
    contact 3 $x $leg_y
    vwire metal3 $x $leg_y $channel_y 0.3
}

# outputs and their shields up to the top edge, all four of one length
set top [expr {$channel_y + $channel_top + 6.0}]
set out_x [lindex [dict get $side riser OUT] 0]
foreach x [concat [list $out_x] $shields] {
    foreach side_x [list [expr {-$xc + $x}] [expr {-$xc - $x}] [expr {$xc + $x}] [expr {$xc - $x}]] {
        vwire metal3 $side_x [expr {$channel_y + $channel_top - 0.2}] $top 0.3
    }
}

# ---------------------------------------------------------------- ports

set en_y [dict get $strip track 0,1,EN]
hwire metal2 $left [lindex [dict get $strip span 0,1,EN] 0] $en_y 0.3
set ports [list \
    VDDC metal4 [expr {$left + 0.5}] [dict get $bus_y VDDC] \
    VSS metal4 [expr {$left + 0.5}] [dict get $bus_y VSS] \
    EN metal2 [expr {$left + 0.3}] $en_y \
    IP metal2 [expr {-$xc - $channel_half + 0.3}] [expr {$channel_y + [dict get $pair track 0,1,INP]}] \
    IN metal2 [expr {-$xc - $channel_half + 0.3}] [expr {$channel_y + [dict get $pair track 0,1,INN]}] \
    QP metal2 [expr {$xc + $channel_half - 0.3}] [expr {$channel_y + [dict get $pair track 0,1,INP]}] \
    QN metal2 [expr {$xc + $channel_half - 0.3}] [expr {$channel_y + [dict get $pair track 0,1,INN]}] \
    LO_IP metal3 [expr {-$xc + $out_x}] [expr {$top - 0.3}] \
    LO_IN metal3 [expr {-$xc - $out_x}] [expr {$top - 0.3}] \
    LO_QP metal3 [expr {$xc - $out_x}] [expr {$top - 0.3}] \
    LO_QN metal3 [expr {$xc + $out_x}] [expr {$top - 0.3}]]
set index 1
foreach {name layer x y} $ports {
    # a pad of the top cell's own under each label, since most tracks belong to the channels
    square $layer [snapped $x] [snapped $y] 0.3
    label_port $name $layer [snapped $x] [snapped $y] $index
    incr index
}

select top cell
writeall force
gds write ../moolo_lobuf.gds
quit -noprompt
