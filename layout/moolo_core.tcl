# moolo_core layout: Armstrong pair, stacked divider latches, varactors, ladder and the 8-bit MIM bank

# device sizes (um)
set pair_w 10            ;# pair finger width
set pair_nf 10           ;# fingers per instance, two instances per side in ABBA
set pair_l 0.15
set latch_w 10           ;# latch devices, one finger each
set load_w 1.6           ;# latch loads, res_high_po
set load_l 2.5
set unit 1.1             ;# bank unit MIM side
set bank_cols 8
set bank_rows {16 8 4 2 1 1 1 1}   ;# rows of bits 7 down to 0
set bank_units {8 8 8 8 8 4 2 1}   ;# active units in one row of bits 7 down to 0
set switch_w {0.5 1 2 4 8 8 8 8}   ;# finger width of the bit k switch
set switch_nf {1 1 1 1 1 2 4 8}
set varactor_w 14
set varactor_l 0.5
set coupler_side 7.5
set feed_l 18.5
set ladder_l {14 16 23 30}        ;# VDDC-VV3, VV3-VV2, VV2-VV1, VV1-VSS
set decap_side 20
set fixed_side 0             ;# no fixed tank MIM: the extracted wiring takes its place
set fixed_room 2.7           ;# floorplan space kept for one
set output_cap_side 7

# grid pitches
set pitch_same 2.0       ;# units on one bottom plate
set pitch_apart 2.6      ;# units on different plates, from the 1.2 um plate spacing rule

source layout/procs.tcl

# clear our own cells, because load would read the last run's cell, and leave the buffers' files beside them
cd build/layout
foreach file [glob -nocomplain moolo_core.mag moolo_core.gds sky130_fd_pr__*.mag *.ext] { file delete $file }
load moolo_core -silent
snap internal

# ---------------------------------------------------------------- bank switch slices

set track_pitch 0.7
set bottom_tracks {XA XB SW NB VV2 VDDC VSS}
set top_tracks {SW NB CODE}
set slice_left 0.0

set slice_parts {
    MUA sky130_fd_pr__pfet_01v8       {w 0.42 l 1 nf 1 topc 1 botc 0}     {XA VV2} VDDC SW
    MPA sky130_fd_pr__nfet_01v8       {w 0.42 l 0.15 nf 1 topc 1 botc 0}  {XA VSS} VSS SW
    MSW switch                        {}                                  {XA XB}  VSS SW
    MPB sky130_fd_pr__nfet_01v8       {w 0.42 l 0.15 nf 1 topc 1 botc 0}  {VSS XB} VSS SW
    MUB sky130_fd_pr__pfet_01v8       {w 0.42 l 1 nf 1 topc 1 botc 0}     {VV2 XB} VDDC SW
    MI2N sky130_fd_pr__nfet_01v8      {w 1 l 0.15 nf 1 topc 1 botc 0}     {SW VSS} VSS NB
    MI2P sky130_fd_pr__pfet_01v8      {w 2 l 0.15 nf 1 topc 1 botc 0}     {SW VDDC} VDDC NB
    MI1N sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 2 nf 1 topc 1 botc 0}       {NB VSS} VSS CODE
    MI1P sky130_fd_pr__pfet_g5v0d10v5 {w 0.84 l 0.5 nf 1 topc 1 botc 0}  {NB VDDC} VDDC CODE
}

# one slice: its row of devices with the top channel above and the bottom channel below
proc slice {bit top} {
    global slice_parts switch_w switch_nf track_pitch bottom_tracks top_tracks slice_left devices slices
    set w [lindex $switch_w $bit]
    set nf [lindex $switch_nf $bit]
    set sw_params [list w $w l 0.15 nf $nf]
    if {$nf == 1} { lappend sw_params topc 1 botc 0 }

    # device heights set the row
    set row_h 0
    foreach {name generator params strips ring gate} $slice_parts {
        if {$generator eq "switch"} { set generator sky130_fd_pr__nfet_01v8; set params $sw_params }
        lassign [size_of $generator $params] dw dh
        set row_h [expr {max($row_h, $dh)}]
    }
    set top_y [expr {$top - 0.3 - ([llength $top_tracks] - 1) * $track_pitch - 0.8}]
    foreach net $top_tracks { dict set up $net [expr {$top_y + 0.8 + [lsearch $top_tracks $net] * $track_pitch}] }
    set row_bottom [expr {$top_y - $row_h}]
    foreach net $bottom_tracks { dict set low $net [expr {$row_bottom - 0.8 - [lsearch $bottom_tracks $net] * $track_pitch}] }

    set x $slice_left
    set spans [dict create]
    foreach {name generator params strips ring gate} $slice_parts {
        set inst ${name}$bit
        set high_voltage [string match *g5v0* $generator]
        if {$generator eq "switch"} { set generator sky130_fd_pr__nfet_01v8; set params $sw_params }
        set x [expr {$x + ($high_voltage ? 2.0 : 0.0) + ($name eq "MSW" ? 0.6 : 0.0)}]
        set d [device $inst $generator $x $row_bottom $params]
        set x1 [dict get $d x1]; set x2 [dict get $d x2]

        # guard ring to its supply track, jogged clear of the strips
        lassign [ring_tap $inst left] rx ry
        set rx2 [expr {$rx - 0.4}]
        hwire metal1 $rx2 $rx $ry 0.23
        vwire metal1 $rx2 [dict get $low $ring] [expr {$ry + 0.115}] 0.23
        contact 1 $rx2 [dict get $low $ring]
        dict lappend spans $ring $rx2

        if {$name eq "MSW" && $nf > 1} {
            # alternate gate pads: join the top and bottom rows, link them right of the ring
            set gates [dict get $d gates]
            set ymid [expr {([dict get $d y1] + [dict get $d y2]) / 2.0}]
            set link [expr {$x2 + 0.5}]
            lassign [join_gate_rows $gates $ymid $link] ytop ybot
            vwire metal1 $link [expr {$ybot - 0.115}] [dict get $up SW] 0.23
            contact 1 $link [dict get $up SW]
            dict lappend spans SW_up $link

            # even strips to XA on the left, odd strips to XB on the right
            set strips [dict get $d strips]
            set ya [expr {$ymid + 0.25 * ($ytop - $ybot) / 2.0}]
            set yb [expr {$ymid - 0.25 * ($ytop - $ybot) / 2.0}]
            set xa [expr {$x1 - 0.9}]
            set xb [expr {$x2 + 1.15}]
            set i 0
            foreach s $strips {
                set sx [lindex [centre $s] 0]
                if {$i % 2 == 0} { contact 1 $sx $ya } else { contact 1 $sx $yb }
                incr i
            }
            hwire metal2 $xa [lindex [centre [lindex $strips end]] 0] $ya 0.38
            hwire metal2 [lindex [centre [lindex $strips 0]] 0] $xb $yb 0.38
            contact 1 $xa $ya
            contact 1 $xb $yb
            vwire metal1 $xa [dict get $low XA] $ya 0.23
            vwire metal1 $xb [dict get $low XB] $yb 0.23
            contact 1 $xa [dict get $low XA]
            contact 1 $xb [dict get $low XB]
            dict lappend spans XA $xa
            dict lappend spans XB $xb
            set x [expr {$xb + 1.0}]
        } else {
            set gx [up_to [lindex [dict get $d gates] 0] [dict get $up $gate]]
            dict lappend spans ${gate}_up $gx
            # via pads step outwards, clear of the neighbouring strip
            foreach s [dict get $d strips] net $strips shift {-0.1 0.1} {
                dict lappend spans $net [down_to $s [dict get $low $net] $shift]
            }
            set x [expr {$x2 + ($high_voltage ? 2.0 : 1.2)}]
        }
        if {$name eq "MUB"} {
            # SW link from the bottom channel to the top one
            set link_sw [expr {$x - 0.6}]
            set x [expr {$x + 0.6}]
        }
        if {$name eq "MI2P"} {
            set link_nb [expr {$x - 0.6}]
            set x [expr {$x + 0.6}]
        }
    }
    vwire metal1 $link_sw [dict get $low SW] [dict get $up SW] 0.23
    contact 1 $link_sw [dict get $low SW]
    contact 1 $link_sw [dict get $up SW]
    dict lappend spans SW $link_sw
    dict lappend spans SW_up $link_sw
    vwire metal1 $link_nb [dict get $low NB] [dict get $up NB] 0.23
    contact 1 $link_nb [dict get $low NB]
    contact 1 $link_nb [dict get $up NB]
    dict lappend spans NB $link_nb
    dict lappend spans NB_up $link_nb

    set info [dict create bottom [expr {[dict get $low VSS] - 0.35}] right $x low $low up $up spans $spans]
    dict set slices $bit $info
    return $info
}

# slices stacked from bit 7 down, then the channel tracks drawn once every x is known
set slices [dict create]
set slice_top 0.0
set y $slice_top
foreach bit {7 6 5 4 3 2 1 0} {
    set info [slice $bit $y]
    set y [expr {[dict get $info bottom] - 0.5}]
}
set slice_bottom $y
set slice_right 0
foreach bit [dict keys $slices] { set slice_right [expr {max($slice_right, [dict get $slices $bit right])}] }

# supply rails either side of the slices
set rail_vss [expr {$slice_left - 1.5}]
set rail_vv2 [expr {$slice_left - 3.0}]
set rail_vddc [expr {$slice_right + 1.0}]
set line_pitch 0.8
set lines_left [expr {$rail_vv2 - 1.6}]
set lines_right [expr {$rail_vddc + 1.6}]
foreach rail [list $rail_vss $rail_vv2 $rail_vddc] { vwire metal1 $rail $slice_bottom 0.3 0.6 }

foreach bit [dict keys $slices] {
    set info [dict get $slices $bit]
    set low [dict get $info low]
    set up [dict get $info up]
    set spans [dict get $info spans]
    set line_a [expr {$lines_left - $bit * $line_pitch}]
    set line_b [expr {$lines_right + $bit * $line_pitch}]
    dict set slices $bit line_a $line_a
    dict set slices $bit line_b $line_b
    foreach net {XA XB SW NB VV2 VDDC VSS} {
        set xs [dict get $spans $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        switch $net {
            XA   { set x1 $line_a }
            XB   { set x2 $line_b }
            VSS  { set x1 $rail_vss; contact 1 $rail_vss [dict get $low VSS] }
            VV2  { set x1 $rail_vv2; contact 1 $rail_vv2 [dict get $low VV2] }
            VDDC { set x2 $rail_vddc; contact 1 $rail_vddc [dict get $low VDDC] }
        }
        hwire metal2 [expr {$x1 - 0.19}] [expr {$x2 + 0.19}] [dict get $low $net] 0.3
    }
    foreach net {SW NB CODE} {
        set xs [dict get $spans ${net}_up]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq "CODE"} { set x2 [expr {$rail_vddc + 0.5}] }
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$x2 + 0.19}] [dict get $up $net] 0.3
    }
    stack $line_a [dict get $low XA] 2 4
    stack $line_b [dict get $low XB] 2 4
}

# ---------------------------------------------------------------- bank arrays

# one painted unit; the 1.1 um side is under the MIM generator's 2 um minimum
proc unit_mim {x y} {
    global unit
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    set c [expr {$unit / 2.0}]
    square mimcc [expr {$x + $c}] [expr {$y + $c}] 0.7
    square metal4 [expr {$x + $c}] [expr {$y + $c}] 0.8
}

# dummy unit: both plates on VSS, the top one through a via3 beside it
proc dummy_mim {x y dx dy} {
    global unit
    unit_mim $x $y
    set c [expr {$unit / 2.0}]
    set vx [expr {$x + $c + $dx * ($c + 0.45)}]
    set vy [expr {$y + $c + $dy * ($c + 0.45)}]
    rect metal4 [expr {$x + $c}] [expr {$y + $c}] $vx $vy
    if {$dx != 0} { rect metal4 [expr {$x + $c}] [expr {$vy - 0.21}] $vx [expr {$vy + 0.21}] }
    if {$dy != 0} { rect metal4 [expr {$vx - 0.21}] [expr {$y + $c}] [expr {$vx + 0.21}] $vy }
    contact 3 $vx $vy
}

# side A grows to the left of its inner edge (direction -1), side B to the right (+1)
proc bank_array {side inner direction top} {
    global unit bank_cols bank_rows bank_units pitch_same pitch_apart slices
    set p $pitch_same
    set e 0.14
    set colx {}
    for {set c 0} {$c < $bank_cols} {incr c} {
        # lower left x of column c
        if {$direction < 0} { lappend colx [expr {$inner - $unit - $c * $p}] } else { lappend colx [expr {$inner + $c * $p}] }
    }
    set outer_x [expr {$direction < 0 ? [lindex $colx end] - $pitch_apart : [lindex $colx end] + $pitch_apart}]
    set inner_x [expr {$direction < 0 ? $inner + 2.4 : $inner - 2.4 - $unit}]
    set bar_x [expr {$direction < 0 ? $inner - $unit - 0.45 : $inner + $unit + 0.45}]

    set y $top
    set bits {7 6 5 4 3 2 1 0}
    set rows_y {}
    set islands [dict create]
    foreach bit $bits rows $bank_rows units $bank_units {
        set ys {}
        for {set r 0} {$r < $rows} {incr r} {
            set yl [expr {$y - $unit}]
            lappend ys $yl
            for {set c 0} {$c < $units} {incr c} { unit_mim [lindex $colx $c] $yl }
            set strip_end [lindex $colx [expr {$units - 1}]]
            set x_far [expr {$direction < 0 ? $strip_end + 0.15 : $strip_end + $unit - 0.15}]
            set x_near [expr {$direction < 0 ? $inner - 0.15 : $inner + 0.15}]
            set xs [list $x_far $x_near $bar_x]
            hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$yl + $unit / 2.0}] 0.8

            # partial row: skip one column, dummies to the outer ring column
            if {$units < $bank_cols} {
                for {set c [expr {$units + 1}]} {$c < $bank_cols} {incr c} { dummy_mim [lindex $colx $c] $yl $direction 0 }
                set xa [lindex $colx [expr {$units + 1}]]
                set xa [expr {$direction < 0 ? $xa + $unit + $e : $xa - $e}]
                set xb [expr {$direction < 0 ? $outer_x : $outer_x + $unit}]
                rect metal3 $xa [expr {$yl - $e}] $xb [expr {$yl + $unit + $e}]
            }
            set y [expr {$y - $p}]
        }
        set y [expr {$y - ($pitch_apart - $p)}]

        # bottom plate of the island, with its exit towards the slices
        set y1 [expr {[lindex $ys end] - $e}]
        set y2 [expr {[lindex $ys 0] + $unit + $e}]
        set xo [lindex $colx [expr {$units - 1}]]
        if {$direction < 0} {
            rect metal3 [expr {$xo - $e}] $y1 [expr {$inner + $e + 0.9}] $y2
            set exit_x [expr {$inner + $e + 0.45}]
        } else {
            rect metal3 [expr {$inner - $e - 0.9}] $y1 [expr {$xo + $unit + $e}] $y2
            set exit_x [expr {$inner - $e - 0.45}]
        }
        dict set islands $bit [list $exit_x [expr {($y1 + $y2) / 2.0}]]
        lappend rows_y {*}$ys
    }
    set bottom_row [expr {[lindex $rows_y end]}]
    set top_row [lindex $rows_y 0]

    # top plates to one bar, out through the top dummy row
    set ring_top [expr {$top_row + $pitch_apart}]
    set ring_bottom [expr {$bottom_row - $pitch_apart}]
    # the bar rises above the slices, clear of the XA and XB lines
    set bar_top [expr {max($ring_top + $unit + 2.0, $::slice_top + 1.5)}]
    vwire metal4 $bar_x [expr {$bottom_row + $unit / 2.0 - 0.4}] $bar_top 0.4

    # dummy ring on one VSS sheet
    set ring_cols [concat [list $inner_x] $colx [list $outer_x]]
    foreach x $ring_cols {
        dummy_mim $x $ring_top 0 1
        dummy_mim $x $ring_bottom 0 -1
    }
    set span [expr {$ring_top - $ring_bottom}]
    set count [expr {int(ceil($span / $p))}]
    for {set i 1} {$i < $count} {incr i} {
        set yd [snapped [expr {$ring_bottom + $i * $span / $count}]]
        dummy_mim $outer_x $yd $direction 0
        dummy_mim $inner_x $yd [expr {-$direction}] 0
    }
    set xl [expr {min($inner_x, $outer_x)}]
    set xr [expr {max($inner_x, $outer_x) + $unit}]
    rect metal3 [expr {$xl - $e}] [expr {$ring_top - $e}] [expr {$xr + $e}] [expr {$ring_top + $unit + 0.6}]
    rect metal3 [expr {$xl - $e}] [expr {$ring_bottom - 0.6}] [expr {$xr + $e}] [expr {$ring_bottom + $unit + $e}]
    foreach x [list $inner_x $outer_x] {
        set out [expr {($x == $outer_x) == ($direction < 0) ? -0.6 : 0.6}]
        set xa [expr {$out < 0 ? $x + $out : $x - $e}]
        set xb [expr {$out < 0 ? $x + $unit + $e : $x + $unit + $out}]
        rect metal3 $xa $ring_bottom $xb [expr {$ring_top + $unit}]
    }
    return [dict create islands $islands bar $bar_x bar_top $bar_top \
        ring_bottom [expr {$ring_bottom - 0.6}] left [expr {$xl - 0.6}] right [expr {$xr + 0.6}]]
}

# arrays beside the slice column, centred on it, the lines for XA and XB between
set last_line_a [expr {$lines_left - 7 * $line_pitch}]
set last_line_b [expr {$lines_right + 7 * $line_pitch}]
set inner_a [expr {$last_line_a - 0.21 - 1.5 - 1.1 - 2.4 - 0.1}]
set inner_b [expr {$last_line_b + 0.21 + 1.5 + 1.1 + 2.4 + 0.1}]
set array_h 0
foreach rows $bank_rows { set array_h [expr {$array_h + $rows * $pitch_same}] }
set array_h [expr {$array_h + 7 * ($pitch_apart - $pitch_same)}]
set array_top [snapped [expr {$slice_bottom / 2.0 + $array_h / 2.0}]]
set bank_a [bank_array A $inner_a -1 $array_top]
set bank_b [bank_array B $inner_b 1 $array_top]

# island exits: m2 under the inner dummies, up to the m4 line, down the line to the slice track
foreach side {a b} bank [list $bank_a $bank_b] {
    foreach bit {0 1 2 3 4 5 6 7} {
        lassign [dict get $bank islands $bit] ex ey
        set line [dict get $slices $bit line_$side]
        set track_y [dict get $slices $bit low [string toupper X$side]]

        # keep the stub off the tracks of the slices whose lines it passes
        foreach shift {0 0.45 -0.45 0.3 -0.3} {
            set clear 1
            foreach other {0 1 2 3 4 5 6 7} {
                if {$other <= $bit} { continue }
                set other_y [dict get $slices $other low [string toupper X$side]]
                if {abs($ey + $shift - $other_y) < 0.65} { set clear 0 }
            }
            if {$clear} { break }
        }
        if {!$clear} { error "no clear exit for bit $bit on side $side" }
        set ey [expr {$ey + $shift}]
        contact 2 $ex $ey
        hwire metal2 $ex $line $ey 0.3
        stack $line $ey 2 4
        vwire metal4 $line [expr {min($ey, $track_y) - 0.21}] [expr {max($ey, $track_y) + 0.21}] 0.4
    }
}

# ---------------------------------------------------------------- supplies under the bank

set bank_left [dict get $bank_a left]
set bank_right [dict get $bank_b right]
set vss_bus_y [expr {min($slice_bottom, [dict get $bank_a ring_bottom]) - 1.5}]
hwire metal2 [expr {$bank_left - 2.0}] [expr {$bank_right + 2.0}] $vss_bus_y 1.0
vwire metal1 $rail_vss $vss_bus_y $slice_bottom 0.6
contact 1 $rail_vss $vss_bus_y
foreach bank [list $bank_a $bank_b] {
    set x [expr {([dict get $bank left] + [dict get $bank right]) / 2.0}]
    vwire metal3 $x $vss_bus_y [dict get $bank ring_bottom] 1.0
    contact 2 $x $vss_bus_y
}

# VSS straps up both sides of the bank, m2 so that they may pass the MIMs
set strap_left [expr {$bank_left - 1.5}]
set strap_right [expr {$bank_right + 1.5}]

# ---------------------------------------------------------------- pair

set upper [expr {max([dict get $bank_a bar_top], 0.3) + 4.0}]
set centre_x [snapped [expr {($slice_left + $slice_right) / 2.0}]]
set pair_params [list w $pair_w l $pair_l nf $pair_nf]
set dummy_params [list w $pair_w l $pair_l nf 1 topc 1 botc 0]
lassign [size_of sky130_fd_pr__nfet_01v8 $pair_params] pair_dx pair_dy
lassign [size_of sky130_fd_pr__nfet_01v8 $dummy_params] dummy_dx dummy_dy
set pair_gap 1.6
set pair_vss_y [expr {$upper + 1.0}]
set pair_y [expr {$upper + 2.5}]
set pair_stubs [dict create]
set row_w [expr {4 * $pair_dx + 2 * $dummy_dx + 5 * $pair_gap}]
set x [snapped [expr {$centre_x - $row_w / 2.0}]]

set pair_top [expr {$pair_y + $pair_dy}]
# The drain and gate tracks read D1 G1 G2 D2 between two shields, so that swapping the sides reverses the
# stack. Every stub runs on into the top shield, crossing all four tracks alike.
set pair_shield_low [expr {$pair_top + 1.8}]
set track_d1 [expr {$pair_shield_low + 1.2}]
set pair_tracks [dict create D1 $track_d1 G1 [expr {$track_d1 + 1.4}] G2 [expr {$track_d1 + 2.8}] D2 [expr {$track_d1 + 4.2}]]
set pair_shield_high [expr {$track_d1 + 4.2 + 1.2}]
set pair_stub_top [expr {$pair_shield_high - 0.1}]

# ABBA with a dummy at each end
foreach name {XMD1 XM1A XM2A XM2B XM1B XMD2} drain {VSS D1 D2 D2 D1 VSS} gate {VSS G1 G2 G2 G1 VSS} {
    if {$drain eq "VSS"} {
        set d [device $name sky130_fd_pr__nfet_01v8 $x $pair_y $dummy_params]
        set strips [dict get $d strips]
        foreach s $strips {
            lassign [centre $s] sx sy
            vwire metal1 $sx $pair_vss_y [lindex $s 3] 0.23
            contact 1 $sx $pair_vss_y
        }
        set g [lindex [dict get $d gates] 0]
        rect metal1 [expr {[lindex [lindex $strips 0] 0] - 0.03}] [expr {[lindex $g 1] - 0.03}] [expr {[lindex $g 2] + 0.03}] [expr {[lindex $g 3] + 0.03}]
        rect metal1 [expr {[lindex [lindex $strips 0] 0] - 0.03}] [expr {[lindex [lindex $strips 0] 3] - 0.2}] [expr {[lindex [lindex $strips 0] 2] + 0.03}] [lindex $g 3]
        lassign [ring_tap $name left] rx ry
        hwire metal1 [expr {$rx - 0.4}] $rx $ry 0.23
        vwire metal1 [expr {$rx - 0.4}] $pair_vss_y [expr {$ry + 0.115}] 0.23
        contact 1 [expr {$rx - 0.4}] $pair_vss_y
        set x [expr {[dict get $d x2] + $pair_gap}]
        continue
    }
    set d [device $name sky130_fd_pr__nfet_01v8 $x $pair_y $pair_params]
    set x1 [dict get $d x1]; set x2 [dict get $d x2]
    set strips [dict get $d strips]
    set yb [lindex [lindex $strips 0] 1]
    set yt [lindex [lindex $strips 0] 3]
    set ys [expr {$yb + 1.0}]
    set yd [expr {$yt - 1.0}]
    set i 0
    foreach s $strips {
        set sx [lindex [centre $s] 0]
        if {$i % 2 == 0} { contact 1 $sx $ys } else { contact 1 $sx $yd }
        incr i
    }
    hwire metal2 [lindex [centre [lindex $strips 0]] 0] [lindex [centre [lindex $strips end]] 0] $ys 0.4
    hwire metal2 [lindex [centre [lindex $strips 1]] 0] [lindex [centre [lindex $strips end-1]] 0] $yd 0.4

    # alternate gate pads: top and bottom rows joined right of the ring
    set ymid [expr {($yb + $yt) / 2.0}]
    set link [expr {$x2 + 0.5}]
    lassign [join_gate_rows [dict get $d gates] $ymid $link] gtop gbot
    vwire metal1 $link [expr {$gbot - 0.115}] [expr {$pair_top + 0.6}] 0.23
    contact 1 $link [expr {$pair_top + 0.6}]
    vwire metal2 $link [expr {$pair_top + 0.6}] $pair_stub_top 0.4
    contact 2 $link [dict get $pair_tracks $gate]
    dict lappend pair_stubs $gate $link

    # drains up, sources and ring down, all through the centre of the device
    set xm [expr {($x1 + $x2) / 2.0}]
    set xd [lindex [centre [lindex $strips [expr {$pair_nf / 2}]]] 0]
    if {($pair_nf / 2) % 2 == 0} { set xd [lindex [centre [lindex $strips [expr {$pair_nf / 2 + 1}]]] 0] }
    vwire metal2 $xd $yd $pair_stub_top 0.4
    contact 2 $xd [dict get $pair_tracks $drain]
    dict lappend pair_stubs $drain $xd
    set xs [lindex [centre [lindex $strips [expr {$pair_nf / 2 - 1}]]] 0]
    if {($pair_nf / 2 - 1) % 2 == 1} { set xs [lindex [centre [lindex $strips [expr {$pair_nf / 2}]]] 0] }
    vwire metal2 $xs $pair_vss_y $ys 0.4
    contact 2 $xs $pair_vss_y
    lassign [ring_tap $name bottom] rx ry
    hwire metal1 $rx $xs $ry 0.23
    contact 1 $xs $ry
    set x [expr {$x2 + $pair_gap}]
}
set pair_left [expr {$centre_x - $row_w / 2.0 - 1.0}]
set pair_right [expr {$x - $pair_gap + 1.0}]
hwire metal2 $pair_left $pair_right $pair_vss_y 0.6
hwire metal3 $pair_left $pair_right $pair_vss_y 0.6

# both drain tracks just span every pair stub
set pair_stubs_all [concat {*}[dict values $pair_stubs]]
set pair_stub_half [expr {max($centre_x - [tcl::mathfunc::min {*}$pair_stubs_all], [tcl::mathfunc::max {*}$pair_stubs_all] - $centre_x)}]
set drain_half [expr {$pair_stub_half + 0.3}]
foreach net {D1 D2} {
    hwire metal3 [expr {$centre_x - $drain_half}] [expr {$centre_x + $drain_half}] [dict get $pair_tracks $net] 0.5
}

# gate tracks reach over every pair stub, each from its own spine to the mirror of the other's end
set gate_half [expr {$pair_stub_half + 0.8}]

# ---------------------------------------------------------------- divider latches

# Latch B is latch A mirrored about the centre line, which takes IP, QP, IN and QN one step round the
# cycle. No line of tracks is invariant under a 4-cycle, so a VSS shield runs between every two output
# tracks and every two tail tracks, and VSS stubs at the centre and both ends of the latch row keep the
# two latches' stubs apart.
set latch_params [list w $latch_w l 0.15 nf 1 topc 1 botc 0]
lassign [size_of sky130_fd_pr__nfet_01v8_lvt $latch_params] latch_dx latch_dy
set latch_gap 1.6
set latch_inner 1.5      ;# centre line to the innermost device, and outer device to its end shield
# the lowest tail shield is the pair's 1 um top shield, so T1 sits higher by 0.25 um to see the same gap
set tail_pitch 1.2
set tail_order {T1 VSS_TAIL_MID T2 VSS_TAIL_HIGH}
dict set tail_tracks VSS_TAIL_LOW $pair_shield_high
foreach net $tail_order { dict set tail_tracks $net [expr {$pair_shield_high + 1.45 + [lsearch $tail_order $net] * $tail_pitch}] }
set tail_bottom [expr {$pair_shield_high + 0.1}]
set latch_y [expr {[dict get $tail_tracks VSS_TAIL_HIGH] + 1.0}]
set latch_top [expr {$latch_y + $latch_dy}]
set out_pitch 1.0
set out_base [expr {$latch_top + 1.2}]
set out_order {VSS_LOW IP VSS_IP_IN IN VSS_IN_QP QP VSS_QP_QN QN VSS_HIGH}
foreach net $out_order { dict set out_tracks $net [expr {$out_base + [lsearch $out_order $net] * $out_pitch}] }
set out_top [expr {$out_base + ([llength $out_order] - 1) * $out_pitch}]
set out_bottom $out_base

# outer to inner for latch A; flip 1 puts the source and the gate exit on the left
set latch_order {MS1 1 MH1 1 MH2 -1 MS2 -1}
set latch_nets {
    A {TS T1 TH T2 DP QN DN QP OP IP ON IN}
    B {TS T2 TH T1 DP IP DN IN OP QP ON QN}
}
set latch_pins {MS1 {ON DP TS} MH1 {ON OP TH} MH2 {OP ON TH} MS2 {OP DN TS}}
set half_w [expr {4 * $latch_dx + 3 * $latch_gap}]

proc up_stub {x y0 net} {
    global out_tracks out_top
    vwire metal2 $x $y0 [dict get $out_tracks VSS_HIGH] 0.3
    contact 2 $x [dict get $out_tracks $net]
}

foreach latch {A B} sign {-1 1} {
    set nets [dict get $latch_nets $latch]
    set i 0
    foreach {name flip} $latch_order {
        # position counted from the centre line outwards
        set from_centre [expr {$latch_inner + (3 - $i) * ($latch_dx + $latch_gap)}]
        set x [expr {$sign < 0 ? $centre_x - $from_centre - $latch_dx : $centre_x + $from_centre}]
        set f [expr {$flip * -$sign}]
        set d [device X${latch}$name sky130_fd_pr__nfet_01v8_lvt [snapped $x] $latch_y $latch_params]
        lassign [dict get $latch_pins $name] drain gate source
        set strips [dict get $d strips]
        if {$f > 0} { lassign $strips s_strip d_strip } else { lassign $strips d_strip s_strip }

        # gate pad out to the source side, then up
        set g [lindex [dict get $d gates] 0]
        lassign [centre $g] gx gy
        set gout [expr {$f > 0 ? [dict get $d x1] - 0.5 : [dict get $d x2] + 0.5}]
        hwire metal1 $gx $gout $gy 0.23
        contact 1 $gout $gy
        up_stub $gout $gy [dict get $nets $gate]

        lassign [centre $d_strip] dx dy
        set ytop [expr {[lindex $d_strip 3] - 0.3}]
        contact 1 $dx $ytop
        up_stub $dx $ytop [dict get $nets $drain]

        lassign [centre $s_strip] sx sy
        set ybot [expr {[lindex $s_strip 1] + 0.3}]
        contact 1 $sx $ybot
        vwire metal2 $sx $tail_bottom $ybot 0.3
        contact 2 $sx [dict get $tail_tracks [dict get $nets $source]]

        ring_tap X${latch}$name bottom
        incr i
    }
}
set end_shield [expr {2 * $latch_inner + $half_w}]
set latch_left [expr {$centre_x - $end_shield - 1.0}]
set latch_right [expr {$centre_x + $end_shield + 1.0}]
foreach net {T1 T2} { hwire metal3 $latch_left $latch_right [dict get $tail_tracks $net] 0.8 }
foreach net {VSS_TAIL_MID VSS_TAIL_HIGH} { hwire metal3 $latch_left $latch_right [dict get $tail_tracks $net] 0.5 }

# shield stubs from the pair's top shield to the top output shield, tied to every shield they cross
foreach x [list [expr {$centre_x - $end_shield}] $centre_x [expr {$centre_x + $end_shield}]] {
    set x [snapped $x]
    vwire metal2 $x $tail_bottom [dict get $out_tracks VSS_HIGH] 0.3
    contact 2 $x [expr {$pair_shield_high + 0.3}]
    foreach net {VSS_TAIL_MID VSS_TAIL_HIGH VSS_LOW VSS_IP_IN VSS_IN_QP VSS_QP_QN VSS_HIGH} {
        contact 2 $x [expr {[dict exists $tail_tracks $net] ? [dict get $tail_tracks $net] : [dict get $out_tracks $net]}]
    }
}

# ---------------------------------------------------------------- latch loads and output capacitors

set load_params [list w $load_w l $load_l wmax $load_w]
lassign [size_of sky130_fd_pr__res_high_po_1p41 $load_params] load_dx load_dy
set load_y [expr {$out_top + 1.5}]
set cap_params [list w $output_cap_side l $output_cap_side]
lassign [size_of sky130_fd_pr__cap_mim_m3_1 $cap_params] cap_dx cap_dy
set vddc_line [expr {$load_y + $load_dy + 1.0}]
set cap_y [expr {$vddc_line + 3.5}]
set out_span [expr {2 * $cap_dx + 6.0}]
set vss_cap_line [expr {$cap_y + $cap_dy + 1.5}]

# loads and capacitors sit outside the latch row, so that their stubs pass no device stub
# stub positions from the centre line, all outside the end shields
set load_inner [expr {$end_shield + 1.2}]
set load_outer [expr {$load_inner + 6.0}]
set cap_inner [expr {$load_inner + 3.0}]
set cap_outer [expr {$load_inner + 14.7}]
foreach net {IP IN QP QN} res_at [list -$load_inner -$load_outer $load_outer $load_inner] \
        cap_at [list -$cap_inner -$cap_outer $cap_outer $cap_inner] index {1 2 1 2} {
    set inst [expr {$res_at < 0 ? "XAXRL$index" : "XBXRL$index"}]
    set d [device $inst sky130_fd_pr__res_high_po_1p41 [snapped [expr {$centre_x + $res_at - $load_dx / 2.0}]] $load_y $load_params]
    lassign [dict get $d ends] bottom top
    lassign [centre $bottom] bx by
    contact 1 $bx $by
    vwire metal2 $bx $out_bottom $by 0.3
    contact 2 $bx [dict get $out_tracks $net]
    lassign [centre $top] tx ty
    contact 1 $tx $ty
    vwire metal2 $tx $ty $vddc_line 0.3
    contact 2 $tx $vddc_line

    set c [device XCL$net sky130_fd_pr__cap_mim_m3_1 [snapped [expr {$centre_x + $cap_at - $cap_dx / 2.0}]] $cap_y $cap_params]
    set plate [lindex [dict get $c mimcapcontact] 0]
    lassign [centre $plate] px py
    set stack_y [expr {[lindex $plate 1] - 0.2 - 1.75}]
    vwire metal4 $px $stack_y [lindex $plate 1] 0.6
    stack $px $stack_y 2 4
    vwire metal2 $px $out_bottom $stack_y 0.3
    contact 2 $px [dict get $out_tracks $net]
    set strip [lindex [dict get $c via3] 0]
    lassign [centre $strip] sx sy
    vwire metal4 $sx [lindex $strip 3] $vss_cap_line 0.4
}
set out_half [expr {$cap_outer + $cap_dx / 2.0 + 2.5}]
set out_left [expr {min($latch_left, $centre_x - $out_half)}]
set out_right [expr {max($latch_right, $centre_x + $out_half)}]
foreach net $out_order { hwire metal3 $out_left $out_right [dict get $out_tracks $net] 0.5 }

# ---------------------------------------------------------------- varactors, couplers, feeds and fixed capacitors

set coupler_params [list w $coupler_side l $coupler_side]
lassign [size_of sky130_fd_pr__cap_mim_m3_1 $coupler_params] coupler_dx coupler_dy
set varactor_params [list w $varactor_w l $varactor_l dev_sub_dist 0.3]
lassign [size_of sky130_fd_pr__cap_var_lvt $varactor_params] varactor_dx varactor_dy
set feed_params [list l $feed_l]
lassign [size_of sky130_fd_pr__res_high_po_0p35 $feed_params] feed_dx feed_dy
set fixed_params [list w $fixed_room l $fixed_room]
lassign [size_of sky130_fd_pr__cap_mim_m3_1 $fixed_params] fixed_dx fixed_dy

# the generated MIM's bottom plate reaches 1.46 um past its bounding box on the right
set set_w [expr {$coupler_dx + 3.6}]
set block_w [expr {3 * $set_w + $fixed_dx + 2.0}]
set feed_top [expr {$upper + $feed_dy + 4.0}]
set coupler_y [expr {$feed_top + 3.5}]
set g_line [expr {$coupler_y + $coupler_dy + 1.5}]
set fixed_y [expr {$g_line + 1.5}]
# each spine has a VDDC and then a VSS riser inside it, the same on both sides
set edge_a [expr {min($pair_left, $out_left)}]
set edge_b [expr {max($pair_right, $out_right)}]
set riser_vss_a [expr {$edge_a - 1.0}]
set riser_vss_b [expr {$edge_b + 1.0}]
set riser_vddc_a [expr {$edge_a - 1.8}]
set riser_vddc_b [expr {$edge_b + 1.8}]
set spine_a [expr {$edge_a - 2.8}]
set spine_b [expr {$edge_b + 2.8}]

# strap lines up the outside of the bank and the varactor blocks: VSS, VCTRL, VV1, VV2, VV3
set block_a_left [expr {$spine_a - 2.0 - 3 * $set_w - 1.0}]
set block_b_right [expr {$spine_b + 2.0 + 3 * $set_w + 4.9}]
set strap_left [expr {min($bank_left, $block_a_left) - 2.0}]
set strap_right [expr {max($bank_right, $block_b_right) + 2.0}]
set strap_nets {VSS VCTRL VV1 VV2 VV3}
proc strap_x {side net} {
    global strap_nets strap_left strap_right
    set k [lsearch $strap_nets $net]
    return [expr {$side eq "A" ? $strap_left - $k * 1.0 : $strap_right + $k * 1.0}]
}

foreach side {A B} sign {-1 1} spine [list $spine_a $spine_b] {
    set block_inner [expr {$spine + $sign * 2.0}]
    for {set i 1} {$i <= 3} {incr i} {
        # set 1 sits nearest the spine
        set x0 [expr {$sign < 0 ? $block_inner - $i * $set_w : $block_inner + ($i - 1) * $set_w + 2.5}]
        set c [device XCC${side}$i sky130_fd_pr__cap_mim_m3_1 [snapped $x0] $coupler_y $coupler_params]
        set v [device XCV${side}$i sky130_fd_pr__cap_var_lvt [snapped [expr {$x0 + 0.5}]] [expr {$feed_top - $varactor_dy}] $varactor_params]
        # the generated well ends 0.015 um past the gate contact poly, so it is grown to 0.16 um
        set vcx [expr {([dict get $v x1] + [dict get $v x2]) / 2.0}]
        set vcy [expr {([dict get $v y1] + [dict get $v y2]) / 2.0}]
        set half [expr {$varactor_w / 2.0 + 0.44 + 0.16}]
        rect nwell [expr {$vcx - 0.915}] [expr {$vcy - $half}] [expr {$vcx + 0.915}] [expr {$vcy + $half}]
        set r [device XRV${side}$i sky130_fd_pr__res_high_po_0p35 [snapped [expr {$x0 + 1.5 + $varactor_dx}]] [expr {$feed_top - $feed_dy}] $feed_params]

        # coupler top plate up to the G line
        set plate [lindex [dict get $c mimcapcontact] 0]
        lassign [centre $plate] px py
        vwire metal4 $px [lindex $plate 3] $g_line 0.8

        # coupler bottom plate, varactor gate and feed resistor on one m1 node
        set strip [lindex [dict get $c via3] 0]
        lassign [centre $strip] sx sy
        set node_y [expr {$coupler_y - 1.6}]
        vwire metal4 $sx $node_y [lindex $strip 1] 0.4
        stack $sx $node_y 1 4
        set gate [lindex [dict get $v gate_ends] end]
        lassign [centre $gate] gx gy
        set rtop [lindex [dict get $r ends] end]
        lassign [centre $rtop] rx ry
        hwire metal1 [expr {min($gx, $rx) - 0.12}] $sx $node_y 0.3
        vwire metal1 $gx $gy $node_y 0.3
        vwire metal1 $rx $ry $node_y 0.25

        # varactor well to VCTRL, feed resistor to its ladder tap, along m3 over the straps
        set well [lindex [dict get $v strips] 0]
        set wy [expr {[lindex [centre $well] 1] + ($i - 2) * 1.2}]
        set wx [expr {([lindex $well 0] + [lindex [lindex [dict get $v strips] end] 2]) / 2.0}]
        stack $wx $wy 1 3
        hwire metal3 $wx [strap_x $side VCTRL] $wy 0.5
        contact 2 [strap_x $side VCTRL] $wy
        set rbottom [lindex [dict get $r ends] 0]
        lassign [centre $rbottom] bx by
        set ty [expr {[lindex $rbottom 1] - 0.8 - ($i - 1) * 0.9}]
        vwire metal1 $bx $ty $by 0.25
        stack $bx $ty 1 3
        hwire metal3 $bx [strap_x $side VV$i] $ty 0.5
        contact 2 [strap_x $side VV$i] $ty
    }

    # fixed tank capacitor above the sets
    if {$fixed_side > 0} {
        set fixed_params [list w $fixed_side l $fixed_side]
        set xf [expr {$sign < 0 ? $block_inner - $fixed_dx : $block_inner}]
        set f [device XCF${side} sky130_fd_pr__cap_mim_m3_1 [snapped $xf] $fixed_y $fixed_params]
        set plate [lindex [dict get $f mimcapcontact] 0]
        lassign [centre $plate] px py
        vwire metal4 $px $g_line [lindex $plate 1] 0.8
        set strip [lindex [dict get $f via3] 0]
        lassign [centre $strip] sx sy
        set top_y [expr {[lindex $strip 3] + 1.7}]
        vwire metal4 $sx [lindex $strip 3] $top_y 0.4
        stack $sx $top_y 1 4
        hwire metal1 $sx [strap_x $side VSS] $top_y 0.4
        contact 1 [strap_x $side VSS] $top_y
    }

    # G line to the spine
    set far [expr {$sign < 0 ? $block_inner - 3 * $set_w - 1.0 : $block_inner + 3 * $set_w + 3.5}]
    hwire metal4 $far $spine $g_line 0.8

    # Every coupler's bottom-plate strip faces G on its right: the next coupler's top plate, or on side A
    # the spine. The last coupler of side B gets a G bar where side A has its spine.
    if {$sign > 0} {
        set x0 [expr {$block_inner + 2 * $set_w + 2.5}]
        set bar_x [expr {$x0 + $coupler_dx + 5.6}]
        hwire metal4 $far [expr {$bar_x + 0.4}] $g_line 0.8
        vwire metal4 $bar_x [expr {$coupler_y - 2.1}] $g_line 0.8
    }
}

# ---------------------------------------------------------------- bias ladder and its decoupling, under the bank

set bus_nets {VSS VV1 VV2 VV3 VCTRL VDDC}
set bus_top [expr {$vss_bus_y - 2.0}]
foreach net $bus_nets { dict set buses $net [expr {$bus_top - [lsearch $bus_nets $net] * 1.2}] }
set bus_left [expr {$strap_left - [llength $strap_nets] * 1.0 - 1.0}]
set bus_right [expr {$strap_right + [llength $strap_nets] * 1.0 + 1.0}]
foreach net $bus_nets { hwire metal3 $bus_left $bus_right [dict get $buses $net] 0.6 }
set ladder_top [expr {[dict get $buses VDDC] - 2.0}]

set x [expr {$centre_x - 40.0}]
foreach name {XRD1 XRD2 XRD3 XRD4} length $ladder_l top_net {VDDC VV3 VV2 VV1} bottom_net {VV3 VV2 VV1 VSS} {
    set params [list l $length]
    lassign [size_of sky130_fd_pr__res_high_po_0p35 $params] rdx rdy
    set r [device $name sky130_fd_pr__res_high_po_0p35 $x [expr {$ladder_top - $rdy}] $params]
    lassign [dict get $r ends] bottom top
    lassign [centre $top] tx ty
    vwire metal1 $tx $ty [dict get $buses $top_net] 0.25
    stack $tx [dict get $buses $top_net] 1 3
    lassign [centre $bottom] bx by
    set side_x [expr {[dict get $r x2] + 0.6}]
    hwire metal1 $bx $side_x $by 0.25
    contact 1 $side_x $by
    vwire metal2 $side_x $by [dict get $buses $bottom_net] 0.3
    contact 2 $side_x [dict get $buses $bottom_net]
    set x [expr {$side_x + 2.0}]
}

set decap_params [list w $decap_side l $decap_side]
lassign [size_of sky130_fd_pr__cap_mim_m3_1 $decap_params] decap_dx decap_dy
set decap_y [expr {$ladder_top - $decap_dy - 1.0}]
set vss_low [expr {$decap_y - 2.0}]
set x [expr {$x + 2.0}]
foreach name {XCD1 XCD2 XCD3} net {VV3 VV2 VV1} {
    set c [device $name sky130_fd_pr__cap_mim_m3_1 $x $decap_y $decap_params]
    set plate [lindex [dict get $c mimcapcontact] 0]
    lassign [centre $plate] px py
    vwire metal4 $px [lindex $plate 3] [dict get $buses $net] 0.8
    contact 3 $px [dict get $buses $net]
    set strip [lindex [dict get $c via3] 0]
    lassign [centre $strip] sx sy
    vwire metal4 $sx $vss_low [lindex $strip 1] 0.4
    set x [expr {$x + $decap_dx + 3.5}]
}
hwire metal4 [expr {$bus_left}] [expr {$x}] $vss_low 0.8

# ---------------------------------------------------------------- straps, rails and spines

set strap_top [expr {$fixed_y + $fixed_dy + 3.0}]
foreach side {A B} {
    foreach net $strap_nets {
        set sx [strap_x $side $net]
        if {$net eq "VSS"} {
            vwire metal2 $sx $vss_low $strap_top 0.6
            stack $sx $vss_low 2 4
            contact 2 $sx [dict get $buses VSS]
        } else {
            vwire metal2 $sx [dict get $buses $net] $strap_top 0.6
            contact 2 $sx [dict get $buses $net]
        }
    }
}
set vss_a [strap_x A VSS]
set vss_b [strap_x B VSS]
hwire metal2 $vss_a $vss_b $vss_bus_y 1.0
hwire metal3 $vss_a $vss_b $pair_vss_y 0.6
contact 2 $vss_a $pair_vss_y
contact 2 $vss_b $pair_vss_y

# slice rails down to their buses
vwire metal1 $rail_vv2 [dict get $buses VV2] $slice_bottom 0.6
stack $rail_vv2 [dict get $buses VV2] 1 3
vwire metal1 $rail_vddc [dict get $buses VDDC] $slice_bottom 0.6
stack $rail_vddc [dict get $buses VDDC] 1 3

# VDDC up to the latch loads from the right; the left riser is its mirror, fed from the load line only
set jog_y [expr {$upper - 1.5}]
vwire metal1 $rail_vddc 0.3 $jog_y 0.6
contact 1 $rail_vddc $jog_y
hwire metal2 $rail_vddc $riser_vddc_b $jog_y 0.4
foreach x [list $riser_vddc_a $riser_vddc_b] {
    vwire metal2 $x $jog_y $vddc_line 0.4
    contact 2 $x $vddc_line
}
hwire metal3 [expr {$riser_vddc_a - 0.3}] [expr {$riser_vddc_b + 0.3}] $vddc_line 0.6

# VSS risers either side of the pair: shields, output capacitors and the pair's sources
set vss_shields [list $pair_shield_low $pair_shield_high]
foreach net {VSS_LOW VSS_IP_IN VSS_IN_QP VSS_QP_QN VSS_HIGH} { lappend vss_shields [dict get $out_tracks $net] }
foreach x [list $riser_vss_a $riser_vss_b] {
    vwire metal2 $x $pair_vss_y $vss_cap_line 0.4
    foreach y [concat [list $pair_vss_y] $vss_shields] { contact 2 $x $y }
    stack $x $vss_cap_line 2 4
}
hwire metal4 $riser_vss_a $riser_vss_b $vss_cap_line 0.6
foreach y [list $pair_shield_low $pair_shield_high] { hwire metal3 $riser_vss_a $riser_vss_b $y 1.0 }
foreach net {VSS_LOW VSS_IP_IN VSS_IN_QP VSS_QP_QN VSS_HIGH} {
    hwire metal3 $riser_vss_a $riser_vss_b [dict get $out_tracks $net] 0.5
}

# tank spines: bank bar, varactor line and pair gate track
foreach bank [list $bank_a $bank_b] spine [list $spine_a $spine_b] net {G1 G2} {
    set bar [dict get $bank bar]
    set bar_top [dict get $bank bar_top]
    hwire metal4 [expr {min($bar, $spine) - 0.2}] [expr {max($bar, $spine) + 0.2}] $bar_top 0.8
    vwire metal4 $spine [expr {$bar_top - 0.4}] [expr {$g_line + 0.4}] 0.8
    set ty [dict get $pair_tracks $net]
    set inner [expr {$spine < $centre_x ? $centre_x + $gate_half : $centre_x - $gate_half}]
    hwire metal3 [expr {min($spine, $inner) - 0.4}] [expr {max($spine, $inner) + 0.4}] $ty 0.8
    contact 3 $spine $ty
}

# ---------------------------------------------------------------- ports

set ports {}
lappend ports VDDC metal3 $bus_left [dict get $buses VDDC]
lappend ports VSS metal2 $vss_a $vss_bus_y
lappend ports G1 metal4 $spine_a $g_line
lappend ports G2 metal4 $spine_b $g_line
foreach net {D1 D2} { lappend ports $net metal3 [tcl::mathfunc::max {*}[dict get $pair_stubs $net]] [dict get $pair_tracks $net] }
lappend ports T1 metal3 $latch_right [dict get $tail_tracks T1]
lappend ports T2 metal3 $latch_right [dict get $tail_tracks T2]
foreach net {IP IN QP QN} { lappend ports $net metal3 $out_right [dict get $out_tracks $net] }
lappend ports VCTRL metal3 $bus_left [dict get $buses VCTRL]
for {set bit 0} {$bit < 8} {incr bit} {
    lappend ports CODE$bit metal2 [expr {$rail_vddc + 0.5}] [dict get $slices $bit up CODE]
}
set index 1
foreach {name layer x y} $ports {
    label_port $name $layer [snapped [expr {$x + ($x < $centre_x ? 0.3 : -0.3)}]] $y $index
    incr index
}

select top cell
writeall force
gds write moolo_core.gds
quit -noprompt
