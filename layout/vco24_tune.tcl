# ----------------------------------------------------------------------------
# vco24_tune.tcl   Magic drawing of the tuning network
# ----------------------------------------------------------------------------
# Run from a clean folder, because a stale .mag there leaves an empty GDS.
# The origin is on the core's axis at the top edge, where the tank pins meet
# the core's links. The right half is the p side.

# ---------------------------------------------------------------- devices
# Total MOS widths as in the netlist, drawn as equal fingers.
set cc_side      27.0
set cb_side      11.4
set mv_w         118
set mv_l         0.25
set mv_nf        59
set sw_w         380
set sw_l         0.13
set sw_nf        190
set sw_rows      3
set ra_w         2
set ra_l         15.2
set rb_w         2
set rb_l         28
set rhead_w      6
set rhead_l      4.4
set tilt_w       40
set tilt_l       0.45
set tilt_nf      4
set idle_w       40
set idle_l       0.45
set idle_nf      4
set ridle_w      0.5
set ridle_l      40
set run_w        1000
set run_l        0.45
set run_nf       50
set rs_w         1
set rs_l         3.6
set rup_w        1
set rup_l        36
set drv_w        100
set drv_l        0.45
set drv_nf       10
set rta_w        1
set rta_l        9
set rtb_w        1
set rtb_l        17.1
set term_w       200
set term_l       0.45
set term_nf      20

# ---------------------------------------------------------------- floorplan
# The tank pins sit under the core's tank pins, 97.33 um apart.
set pin_x        48.665
set pin_w        8.0
set pin_h        2.0
set cap_gap      1.0
set riser_gap    0.8
set riser_w      2.5
set gate_zone    1.2
set sw_bus_h     2.5
set bus_h        1.2
set bus_gap      0.5
set track_h      0.8
set track_pitch  1.4
set vss_h        1.6
set device_gap   2.0
set plate_h      8.0
set tracks       {band_n dsb head vdig_run idle vb1 band_q vdd_dig vss}

# cap_cmim plates beyond and inside the MIM
set cap_m5_over  0.6
set cap_tm1_in   0.2

# Generator geometry, relative to a device's centre: the MOS ring from the
# finger width, the finger pitch from l, the rppd heads and ring from w and l.
set pitch_add    0.38
set ring_x_add   0.59
set ring_y_add   0.67
set ring_m1      0.16
set head_lo      0.055
set head_hi      0.425
set head_end     0.07
set res_ring_x   0.64
set res_ring_y   1.07
set head_m1      0.095

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] magic_helpers.tcl]

proc mos {type w l nf {cover 70}} {
    device $type w [expr {double($w) / $nf}] l $l nf $nf \
        guard 1 conn_gates 1 viagate 0 viasrc $cover viadrn $cover
}

# Routing on Metal3 and Metal4 goes through wire, which keeps every shape
# with its net so that shorts are caught here rather than in LVS.
set shapes {}

proc wire {net layer x1 y1 x2 y2} {
    global shapes
    rect $layer $x1 $y1 $x2 $y2
    lappend shapes [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc stack {net x1 y1 x2 y2 {top 4}} {
    rect via2 $x1 $y1 $x2 $y2
    wire $net metal3 $x1 $y1 $x2 $y2
    if {$top >= 4} {
        rect via3 $x1 $y1 $x2 $y2
        wire $net metal4 $x1 $y1 $x2 $y2
    }
    if {$top >= 5} {
        rect via4 $x1 $y1 $x2 $y2
    }
}

# Different nets must keep the metal space, and pieces of one net must
# either touch or keep it too.
proc check_shorts {} {
    global shapes
    set count [llength $shapes]
    set space 0.21
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other layer2 bx1 by1 bx2 by2
            if {$layer ne $layer2} { continue }
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            if {$gap >= $space || ($net eq $other && $gap <= 0)} { continue }
            puts "vco24_tune: $layer $net \[$ax1 $ay1 $ax2 $ay2\] $gap um from $other \[$bx1 $by1 $bx2 $by2\]"
            error "spacing on $layer"
        }
    }
}

# ---------------------------------------------------------------- MOS terminals
# A MOS is placed unrotated at (x, y). Its gate rows are Metal1 only and its
# strips carry Metal2 over their middle part, so the strips leave on Metal2
# across the lower gate row, even ones to bus a and odd ones to bus b.
proc fingers {x y fw nf l} {
    global pitch_add
    set pitch [expr {$l + $pitch_add}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc ring_top {y fw} {
    global ring_y_add
    return [expr {$y + $fw / 2.0 + $ring_y_add}]
}

proc buses {net_a net_b x y fw nf l height layers} {
    global ring_y_add bus_gap
    set xs [fingers $x $y $fw $nf $l]
    set a1 [expr {$y - $fw / 2.0 - $ring_y_add - 0.5}]
    set a0 [expr {$a1 - $height}]
    set b1 [expr {$a0 - $bus_gap}]
    set b0 [expr {$b1 - $height}]
    set k 0
    foreach sx $xs {
        if {$k % 2 == 0} { set top $a1 } else { set top $b1 }
        rect metal2 [expr {$sx - 0.1}] [expr {$top - 0.7}] [expr {$sx + 0.1}] $y
        rect via2 [expr {$sx - 0.1}] [expr {$top - 0.6}] [expr {$sx + 0.1}] [expr {$top - 0.4}]
        incr k
    }
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {[lindex $xs end] + 0.3}]
    foreach layer $layers {
        wire $net_a $layer $x0 $a0 $x1 $a1
        wire $net_b $layer $x0 $b0 $x1 $b1
    }
    return [list [list $x0 $a0 $x1 $a1] [list $x0 $b0 $x1 $b1]]
}

# Gate pad on the upper gate row, from gx to gx + width, with its via stack
# above the ring. The row's own Metal1 is too narrow for Via1, so a pad is
# added that keeps 0.18 um to the ring and to the strips.
proc gate_pad {net x y fw gx width {top 4}} {
    set rt [ring_top $y $fw]
    set bar [expr {$y + $fw / 2.0 + 0.12}]
    rect metal1 $gx $bar [expr {$gx + $width}] [expr {$bar + 0.21}]
    rect via1 [expr {$gx + 0.05}] [expr {$bar + 0.005}] [expr {$gx + $width - 0.05}] [expr {$bar + 0.205}]
    rect metal2 $gx $bar [expr {$gx + $width}] [expr {$rt + 1.0}]
    stack $net $gx [expr {$rt + 0.2}] [expr {$gx + $width}] [expr {$rt + 0.9}] $top
    return [expr {$rt + 0.2}]
}

# ---------------------------------------------------------------- resistor terminals
# Via onto one head of an unrotated resistor: end is 1 for the top head and
# -1 for the bottom one, part picks the left (-1), middle (0) or right (1)
# of the head.
proc head_via {net x y w l end part {top 4}} {
    global head_lo head_hi head_end
    set half [expr {$w / 2.0 - $head_end}]
    set size [expr {$w >= 2 ? 0.6 : 0.2}]
    switch -- $part {
        -1 { set vx [expr {$x - $half + 0.05}] }
        0  { set vx [expr {$x - $size / 2.0}] }
        1  { set vx [expr {$x + $half - 0.05 - $size}] }
    }
    set mid [expr {$y + $end * ($l / 2.0 + ($head_lo + $head_hi) / 2.0)}]
    set vy0 [expr {$mid - 0.1}]
    set vy1 [expr {$mid + 0.1}]
    rect via2 $vx $vy0 [expr {$vx + $size}] $vy1
    # Metal3 is stretched outwards to its minimum area.
    if {$end > 0} {
        wire $net metal3 $vx [expr {$vy0 - 0.05}] [expr {$vx + $size}] [expr {$vy1 + 0.6}]
    } else {
        wire $net metal3 $vx [expr {$vy0 - 0.6}] [expr {$vx + $size}] [expr {$vy1 + 0.05}]
    }
    if {$top >= 4} {
        rect via3 $vx $vy0 [expr {$vx + $size}] $vy1
    }
    return [list $vx $vy0 [expr {$vx + $size}] $vy1]
}

proc res_ring {x y w l} {
    global res_ring_x res_ring_y
    return [list [expr {$x - $w / 2.0 - $res_ring_x}] [expr {$y - $l / 2.0 - $res_ring_y}] \
                 [expr {$x + $w / 2.0 + $res_ring_x}] [expr {$y + $l / 2.0 + $res_ring_y}]]
}

# Tie a resistor head to its own ring, which is vss.
proc head_to_ring {x y w l end} {
    global head_end head_m1 res_ring_y
    set half [expr {$w / 2.0 - $head_end}]
    set inner [expr {$y + $end * ($l / 2.0 + $head_m1)}]
    set outer [expr {$y + $end * ($l / 2.0 + $res_ring_y)}]
    rect metal1 [expr {$x - $half}] [expr {min($inner, $outer)}] [expr {$x + $half}] [expr {max($inner, $outer)}]
}

# ---------------------------------------------------------------- setup
gds readonly true
load vco24_tune -silent
snap internal

set cc_cell   [device cap_cmim w $cc_side l $cc_side]
set cb_cell   [device cap_cmim w $cb_side l $cb_side]
set mv_cell   [mos sg13_lv_nmos $mv_w $mv_l $mv_nf]
set ra_cell   [device rppd w $ra_w l $ra_l bar 0]
set rb_cell   [device rppd w $rb_w l $rb_l bar 0]
set rs_cell   [device rppd w $rs_w l $rs_l bar 0]
set rhead_cell [device rppd w $rhead_w l $rhead_l bar 0]
set rup_cell  [device rppd w $rup_w l $rup_l bar 0]
set rta_cell  [device rppd w $rta_w l $rta_l bar 0]
set rtb_cell  [device rppd w $rtb_w l $rtb_l bar 0]
set ridle_cell [device rhigh w $ridle_w l $ridle_l bar 0]
set tilt_cell [mos sg13_hv_nmos $tilt_w $tilt_l $tilt_nf]
set idle_cell [mos sg13_hv_nmos $idle_w $idle_l $idle_nf]
set drv_cell  [mos sg13_hv_nmos $drv_w $drv_l $drv_nf]
set term_cell [mos sg13_hv_nmos $term_w $term_l $term_nf]
set run_cell  [mos sg13_hv_pmos $run_w $run_l $run_nf]

# The switch is split into rows of nearly equal finger counts, which LVS
# merges back into one device.
set sw_fw [expr {double($sw_w) / $sw_nf}]
set sw_split {}
set sw_cells {}
for {set k 0} {$k < $sw_rows} {incr k} {
    set n [expr {$sw_nf / $sw_rows + ($k < $sw_nf % $sw_rows ? 1 : 0)}]
    lappend sw_split $n
    lappend sw_cells [mos sg13_lv_nmos [expr {$sw_fw * $n}] $sw_l $n 30]
}

set mv_fw   [expr {double($mv_w) / $mv_nf}]
set tilt_fw [expr {double($tilt_w) / $tilt_nf}]
set idle_fw [expr {double($idle_w) / $idle_nf}]
set drv_fw  [expr {double($drv_w) / $drv_nf}]
set term_fw [expr {double($term_w) / $term_nf}]
set run_fw  [expr {double($run_w) / $run_nf}]

# ---------------------------------------------------------------- positions
set cc_m5  [expr {$cc_side / 2.0 + $cap_m5_over}]
set cc_tm1 [expr {$cc_side / 2.0 - $cap_tm1_in}]
set cb_m5  [expr {$cb_side / 2.0 + $cap_m5_over}]
set cb_tm1 [expr {$cb_side / 2.0 - $cap_tm1_in}]

set sw_pitch [expr {$sw_l + $pitch_add}]
set sw_half  [expr {[lindex $sw_split 0] / 2.0 * $sw_pitch + $ring_x_add}]
set riser_x0 [expr {$sw_half + $riser_gap}]
set riser_x1 [expr {$riser_x0 + $riser_w}]

set cb_x [expr {max($pin_x - $cc_m5 - $cap_gap - $cb_m5, $riser_x1 + 0.6 + $cb_m5)}]
set cc_x [expr {max($pin_x, $cb_x + $cb_m5 + $cap_gap + $cc_m5)}]
set cc_y [expr {-$pin_h - $cc_tm1}]

# ---------------------------------------------------------------- tank
both metal6 [expr {$pin_x - $pin_w / 2.0}] [expr {-$pin_h - 0.1}] [expr {$pin_x + $pin_w / 2.0}] 0
place $cc_cell xcc_p 0 $cc_x $cc_y
place $cc_cell xcc_n 0 [expr {-$cc_x}] $cc_y

# ---------------------------------------------------------------- band switch
# Rows from the top, every second one turned over, so that neighbouring rows
# share a bus. sw_p strips (even) leave on one side of a row and sw_n strips
# (odd) on the other, which keeps the two nets apart outside the fingers.
# The gate row on the sw_n side is tapped between the strips onto a Metal4
# gate bus, and the gate buses meet on a Metal5 spine.
set sw_bus_x0 [expr {-([lindex $sw_split 0] / 2.0) * $sw_pitch - 0.3}]
set sw_bus_x1 [expr {-$sw_bus_x0}]
set bus_y  [dict create sw_p {} sw_n {}]
set gate_y {}

proc sw_bus {net top} {
    global sw_bus_h sw_bus_x0 sw_bus_x1 riser_x0 riser_x1 bus_y
    set bottom [expr {$top - $sw_bus_h}]
    if {$net eq "sw_p"} {
        set x0 $sw_bus_x0
        set x1 $riser_x1
        set v0 [expr {$sw_bus_x0 + 0.3}]
        set v1 [expr {$riser_x0 - 0.3}]
    } else {
        set x0 [expr {-$riser_x1}]
        set x1 $sw_bus_x1
        set v0 [expr {-$riser_x0 + 0.3}]
        set v1 [expr {$sw_bus_x1 - 0.3}]
    }
    wire $net metal3 $x0 $bottom $x1 $top
    wire $net metal4 $x0 $bottom $x1 $top
    rect via3 $v0 [expr {$bottom + 0.9}] $v1 [expr {$top - 0.9}]
    dict lappend bus_y $net [expr {($top + $bottom) / 2.0}]
    return $bottom
}

set y_cursor [expr {-$pin_h - 0.5}]
set sw_rows_y {}
set k 0
foreach cell $sw_cells n $sw_split {
    set up   [expr {$k % 2 == 0 ? "sw_p" : "sw_n"}]
    set down [expr {$k % 2 == 0 ? "sw_n" : "sw_p"}]
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    if {$k == 0} {
        set top_bottom [sw_bus $up $y_cursor]
    } else {
        set top_bottom $y_cursor
    }
    set ring_top_y [expr {$top_bottom - ($side > 0 ? 1.6 : 0.5)}]
    set yc [expr {$ring_top_y - $sw_fw / 2.0 - $ring_y_add}]
    set ring_bottom_y [expr {$yc - $sw_fw / 2.0 - $ring_y_add}]
    set bus_top [expr {$ring_bottom_y - ($side < 0 ? 1.6 : 0.5)}]
    lappend sw_rows_y $yc
    place $cell xmsw_[lindex {a b c d e f g h} $k] 0 0 $yc

    # strips up or down to their own bus
    set xs [fingers 0 $yc $sw_fw $n $sw_l]
    set i 0
    foreach sx $xs {
        set net [expr {$i % 2 == 0 ? "sw_p" : "sw_n"}]
        if {$net eq $up} {
            rect metal2 [expr {$sx - 0.1}] $yc [expr {$sx + 0.1}] [expr {$top_bottom + 0.7}]
            rect via2 [expr {$sx - 0.1}] [expr {$top_bottom + 0.4}] [expr {$sx + 0.1}] [expr {$top_bottom + 0.6}]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$bus_top - 0.7}] [expr {$sx + 0.1}] $yc
            rect via2 [expr {$sx - 0.1}] [expr {$bus_top - 0.6}] [expr {$sx + 0.1}] [expr {$bus_top - 0.4}]
        }
        incr i
    }

    # gate taps on even strips, which do not cross this gate row
    set ring_edge [expr {$yc + $side * ($sw_fw / 2.0 + $ring_y_add)}]
    foreach fraction {0.25 0.75} {
        set gx [lindex $xs [expr {2 * round($fraction * $n / 2.0)}]]
        rect metal1 [expr {$gx - 0.15}] [expr {$yc + $side * ($sw_fw / 2.0 + 0.12)}] \
            [expr {$gx + 0.15}] [expr {$yc + $side * ($sw_fw / 2.0 + 0.33)}]
        rect via1 [expr {$gx - 0.1}] [expr {$yc + $side * ($sw_fw / 2.0 + 0.125)}] \
            [expr {$gx + 0.1}] [expr {$yc + $side * ($sw_fw / 2.0 + 0.325)}]
        rect metal2 [expr {$gx - 0.1}] [expr {$yc + $side * ($sw_fw / 2.0 + 0.075)}] \
            [expr {$gx + 0.1}] [expr {$ring_edge + $side * 1.0}]
        rect via2 [expr {$gx - 0.1}] [expr {$ring_edge + $side * 0.7}] [expr {$gx + 0.1}] [expr {$ring_edge + $side * 0.9}]
        rect via3 [expr {$gx - 0.1}] [expr {$ring_edge + $side * 0.7}] [expr {$gx + 0.1}] [expr {$ring_edge + $side * 0.9}]
        wire band_n metal3 [expr {$gx - 0.1}] [expr {$ring_edge + $side * 0.2}] [expr {$gx + 0.1}] [expr {$ring_edge + $side * 1.0}]
    }
    wire band_n metal4 [lindex $xs 0] [expr {$ring_edge + $side * 0.5}] [lindex $xs end] [expr {$ring_edge + $side * 1.1}]
    rect via4 -0.5 [expr {$ring_edge + $side * 0.6}] 0.5 [expr {$ring_edge + $side * 1.0}]
    lappend gate_y [expr {$ring_edge + $side * 0.5}] [expr {$ring_edge + $side * 1.1}]

    set y_cursor [sw_bus $down $bus_top]
    set ring_x [expr {$n / 2.0 * $sw_pitch + $ring_x_add}]
    both metal1 [expr {$ring_x - $ring_m1}] [expr {$yc - 0.5}] [expr {$sw_half + 0.7}] [expr {$yc + 0.5}]
    incr k
}
set sw_bottom [expr {$y_cursor - 0.6}]
set spine_top [expr {[lindex [lsort -real $gate_y] end] - 0.1}]
set sw_bus_y [dict get $bus_y sw_p]

# ---------------------------------------------------------------- band capacitors
# Each band capacitor sits at the mean depth of the rows' sw_p buses, so the
# riser is shortest on average, and its top plate meets the coupling
# capacitor's across the gap.
set bus_mean 0.0
foreach value $sw_bus_y { set bus_mean [expr {$bus_mean + $value / [llength $sw_bus_y]}] }
set cb_y [expr {min(max($bus_mean, $cc_y - $cc_tm1 + $cb_tm1), -$pin_h - $cb_tm1)}]
place $cb_cell xcb_p 0 $cb_x $cb_y
place $cb_cell xcb_n 0 [expr {-$cb_x}] $cb_y

# The band capacitor's plate joins the coupling capacitor's across the gap.
set bridge_x0 [expr {$cb_x + $cb_tm1 - 0.1}]
set bridge_x1 [expr {$cc_x - $cc_tm1 + 0.1}]
set bridge_y0 [expr {$cb_y - $cb_tm1 + 0.5}]
set bridge_y1 [expr {$cb_y + $cb_tm1 - 0.5}]
both metal6 $bridge_x0 $bridge_y0 $bridge_x1 $bridge_y1

# Risers on Metal4 and Metal5 from the tongues to every row
set tongue_y0 [expr {$cb_y - $cb_m5 + 0.6}]
set tongue_y1 [expr {$cb_y + $cb_m5 - 0.6}]
set riser_top [expr {max($tongue_y1, [lindex $sw_bus_y 0] + $sw_bus_h / 2.0)}]
wire sw_p metal4 $riser_x0 [expr {$sw_bottom + 0.6}] $riser_x1 $riser_top
wire sw_n metal4 [expr {-$riser_x1}] [expr {$sw_bottom + 0.6}] [expr {-$riser_x0}] $riser_top
both metal5 $riser_x0 [expr {$sw_bottom + 0.6}] $riser_x1 $riser_top
both metal5 $riser_x0 $tongue_y0 [expr {$cb_x - $cb_m5 + 0.1}] $tongue_y1
both via4 [expr {$riser_x0 + 0.1}] [expr {$sw_bottom + 0.9}] [expr {$riser_x1 - 0.1}] [expr {$riser_top - 0.3}]

# ---------------------------------------------------------------- varactors
set mv_rt  [expr {$cc_y - $cc_m5 - 1.3}]
set mv_y   [expr {$mv_rt - $mv_fw / 2.0 - $ring_y_add}]
set mv_xs  [fingers $cc_x $mv_y $mv_fw $mv_nf $mv_l]
set mv_x0  [lindex $mv_xs 0]
set mv_x1  [lindex $mv_xs end]
set mv_ring [expr {$mv_x1 + $ring_x_add}]
place $mv_cell xmv_p 0 $cc_x $mv_y
place $mv_cell xmv_n 0 [expr {-$cc_x}] $mv_y

# Gate band straight up into the coupling capacitor's bottom plate
foreach side {1 -1} net {gate_p gate_n} {
    set gx0 [expr {$side > 0 ? $mv_x0 : -$mv_x1}]
    gate_pad $net [expr {$side * $cc_x}] $mv_y $mv_fw $gx0 [expr {$mv_x1 - $mv_x0}] 5
}
both metal5 [expr {$mv_x0 - 0.1}] [expr {$mv_rt + 0.1}] [expr {$mv_x1 + 0.1}] [expr {$cc_y - $cc_m5 + 0.1}]

# Sources and drains on one Metal2 bar, which drops onto the vtune plate
set bar_y1 [expr {$mv_y - $mv_fw / 2.0 - $ring_y_add - 0.5}]
set bar_y0 [expr {$bar_y1 - 1.0}]
foreach sx $mv_xs {
    both metal2 [expr {$sx - 0.1}] $bar_y0 [expr {$sx + 0.1}] $mv_y
}
both metal2 [expr {$mv_x0 - 0.1}] $bar_y0 [expr {$mv_x1 + 0.1}] $bar_y1
both via2 $mv_x0 [expr {$bar_y0 + 0.2}] $mv_x1 [expr {$bar_y1 - 0.2}]

# ---------------------------------------------------------------- gate bias dividers
# Both dividers stand outside the varactor with their lower heads on the
# gate band's Metal3. xrb's upper head is vss.
set gate_band_y [expr {$mv_rt + 0.55}]
set ra_ring [res_ring 0 0 $ra_w $ra_l]
set ra_x [expr {$mv_ring + 1.2 - [lindex $ra_ring 0]}]
set rb_x [expr {$ra_x + [lindex $ra_ring 2] + 1.2 - [lindex [res_ring 0 0 $rb_w $rb_l] 0]}]
set ra_y [expr {$gate_band_y + $ra_l / 2.0 + ($head_lo + $head_hi) / 2.0}]
set rb_y [expr {$gate_band_y + $rb_l / 2.0 + ($head_lo + $head_hi) / 2.0}]
place $ra_cell xra_p 0 $ra_x $ra_y
place $ra_cell xra_n 0 [expr {-$ra_x}] $ra_y
place $rb_cell xrb_p 0 $rb_x $rb_y
place $rb_cell xrb_n 0 [expr {-$rb_x}] $rb_y

foreach side {1 -1} net {gate_p gate_n} {
    set hx_a [head_via $net [expr {$side * $ra_x}] $ra_y $ra_w $ra_l -1 0 3]
    set hx_b [head_via $net [expr {$side * $rb_x}] $rb_y $rb_w $rb_l -1 0 3]
    set x_far [expr {$side > 0 ? [lindex $hx_b 2] : [lindex $hx_b 0]}]
    set x_near [expr {$side > 0 ? $mv_x1 : -$mv_x1}]
    wire $net metal3 [expr {min($x_near, $x_far)}] [expr {$mv_rt + 0.2}] \
        [expr {max($x_near, $x_far)}] [expr {$mv_rt + 0.9}]
    head_to_ring [expr {$side * $rb_x}] $rb_y $rb_w $rb_l 1
}

# Rings of the varactor and both dividers meet on one Metal1 bar.
set rb_ring [res_ring $rb_x $rb_y $rb_w $rb_l]
set tie_y [expr {$rb_y - 2.0}]
both metal1 [expr {$mv_ring - $ring_m1}] [expr {$tie_y - 0.3}] [expr {[lindex $rb_ring 2]}] [expr {$tie_y + 0.3}]
both metal1 [expr {$mv_ring - $ring_m1}] [expr {$bar_y0 - 3.0}] [expr {$mv_ring + 0.5}] [expr {$tie_y + 0.3}]

# ---------------------------------------------------------------- switch bias resistors
# xrs sits beside the riser, its upper head on sw_p and its lower one on dsb.
set rs_ring [res_ring 0 0 $rs_w $rs_l]
set rs_x [expr {$riser_x1 + 0.8 - [lindex $rs_ring 0]}]
set rs_y [expr {$tongue_y0 - 2.0 - [lindex $rs_ring 3]}]
place $rs_cell xrs_p 0 $rs_x $rs_y
place $rs_cell xrs_n 0 [expr {-$rs_x}] $rs_y
set rs_top {}
foreach side {1 -1} net {sw_p sw_n} {
    lassign [head_via $net [expr {$side * $rs_x}] $rs_y $rs_w $rs_l 1 [expr {-$side}]] vx0 vy0 vx1 vy1
    if {$side > 0} {
        wire $net metal4 $riser_x0 $vy0 [expr {$vx1 + 0.1}] $vy1
    } else {
        wire $net metal4 [expr {$vx0 - 0.1}] $vy0 [expr {-$riser_x0}] $vy1
    }
    lappend rs_top [head_via dsb [expr {$side * $rs_x}] $rs_y $rs_w $rs_l -1 0]
}
both metal1 [expr {$sw_half + 0.2}] [expr {$rs_y - 0.3}] [expr {[lindex $rs_ring 0] + $rs_x + $ring_m1}] [expr {$rs_y + 0.3}]

# ---------------------------------------------------------------- vtune plate
# The varactors' differential current crosses vtune, so the two source and
# drain bars are joined by a plate of Metal3 and Metal4 under the switch
# rather than by a channel track.
set strap_y1 [expr {min($sw_bottom - 0.3, $bar_y1)}]
set plate_y0 [expr {min($strap_y1, $bar_y0) - $plate_h}]
foreach layer {metal3 metal4} {
    wire vtune $layer [expr {$mv_x0 - 0.1}] $plate_y0 [expr {$mv_x1 + 0.1}] $bar_y1
    wire vtune $layer [expr {-$mv_x1 - 0.1}] $plate_y0 [expr {-$mv_x0 + 0.1}] $bar_y1
    wire vtune $layer [expr {-$mv_x0 - 0.5}] $plate_y0 [expr {$mv_x0 + 0.5}] $strap_y1
}
both via3 $mv_x0 [expr {$plate_y0 + 0.2}] $mv_x1 [expr {$bar_y0 - 0.2}]
rect via3 [expr {-$mv_x0}] [expr {$plate_y0 + 0.2}] $mv_x0 [expr {$strap_y1 - 0.2}]

# ---------------------------------------------------------------- channel
set track_y [dict create vtune [list $plate_y0 [expr {$plate_y0 + $track_h}]]]
set y [expr {$plate_y0 - ($track_pitch - $track_h)}]
foreach net $tracks {
    set h [expr {$net eq "vss" ? $vss_h : $track_h}]
    dict set track_y $net [list [expr {$y - $h}] $y]
    set y [expr {$y - $h - ($track_pitch - $track_h)}]
}
set channel_bottom [expr {$y + ($track_pitch - $track_h)}]
set landings {}

# Metal4 from y to the net's track, landing on it with Via3.
proc drop {net x0 x1 y} {
    global track_y landings
    lassign [dict get $track_y $net] t0 t1
    if {$y > $t1} {
        wire $net metal4 $x0 $t0 $x1 [expr {$y + 0.1}]
    } else {
        wire $net metal4 $x0 [expr {min($y - 0.1, $t0)}] $x1 $t1
    }
    rect via3 $x0 [expr {$t0 + 0.1}] $x1 [expr {$t1 - 0.1}]
    lappend landings [list $net $x0 $x1]
}

# Metal1 from y to the vss track, for the guard rings.
proc ring_drop {x0 x1 y} {
    global track_y landings
    lassign [dict get $track_y vss] t0 t1
    rect metal1 $x0 [expr {min($y, $t0)}] $x1 [expr {max($y, $t1)}]
    lappend landings [list vss $x0 $x1]
}

# Upper nets down to the channel
drop band_n -0.5 0.5 [lindex [dict get $track_y band_n] 1]
rect metal5 -0.6 [lindex [dict get $track_y band_n] 0] 0.6 $spine_top
rect via4 -0.5 [expr {[lindex [dict get $track_y band_n] 0] + 0.1}] 0.5 [expr {[lindex [dict get $track_y band_n] 1] - 0.1}]

# dsb crosses the vtune plate on Metal5.
foreach side {1 -1} via $rs_top {
    lassign $via vx0 vy0 vx1 vy1
    lassign [dict get $track_y dsb] t0 t1
    wire dsb metal4 $vx0 [expr {$vy0 - 0.6}] $vx1 [expr {$vy1 + 0.1}]
    rect via4 $vx0 $vy0 $vx1 $vy1
    rect metal5 $vx0 $t0 $vx1 [expr {$vy1 + 0.1}]
    wire dsb metal4 $vx0 $t0 $vx1 $t1
    rect via4 $vx0 [expr {$t0 + 0.1}] $vx1 [expr {$t1 - 0.1}]
    rect via3 $vx0 [expr {$t0 + 0.1}] $vx1 [expr {$t1 - 0.1}]
    lappend landings [list dsb $vx0 $vx1]
}
foreach side {1 -1} {
    set head [head_via head [expr {$side * $ra_x}] $ra_y $ra_w $ra_l 1 $side]
    drop head [lindex $head 0] [lindex $head 2] [lindex $head 3]
    ring_drop [expr {$side * ($mv_ring - $ring_m1)}] [expr {$side * ($mv_ring + 0.5)}] [expr {$bar_y0 - 3.0}]
    ring_drop [expr {$side * ($sw_half + 0.2)}] [expr {$side * ($sw_half + 0.7)}] [lindex $sw_rows_y 0]
}

# ---------------------------------------------------------------- switch pull-up
# xrup is the longest resistor, so it stands beside the p-side divider
# rather than deepening the lower row.
set rup_x [expr {[lindex $rb_ring 2] + 1.2 + $rup_w / 2.0 + $res_ring_x}]
set rup_y [expr {-0.5 - $rup_l / 2.0 - $res_ring_y}]
place $rup_cell xrup 0 $rup_x $rup_y
foreach net {vb1 band_n} end {1 -1} {
    lassign [head_via $net $rup_x $rup_y $rup_w $rup_l $end $end] vx0 vy0 vx1 vy1
    drop $net $vx0 $vx1 $vy1
}
ring_drop [expr {$rup_x + $rup_w / 2.0 + $res_ring_x - $ring_m1}] [expr {$rup_x + $rup_w / 2.0 + $res_ring_x + 0.5}] $rup_y

# ---------------------------------------------------------------- lower row
# Every lower device hangs below the channel with its ring top at row_top.
set row_top [expr {$channel_bottom - 1.0 - $gate_zone}]

proc lower_mos {name cell x fw nf l net_g net_a net_b gate_at a_at b_at {ring vss}} {
    global row_top bus_h ring_y_add ring_x_add ring_m1
    set y [expr {$row_top - $fw / 2.0 - $ring_y_add}]
    place $cell $name 0 $x $y
    set xs [fingers $x $y $fw $nf $l]
    set x0 [lindex $xs 0]
    set g0 [expr {$x0 + $gate_at}]
    drop $net_g $g0 [expr {$g0 + 0.6}] [gate_pad $net_g $x $y $fw $g0 0.6]
    lassign [buses $net_a $net_b $x $y $fw $nf $l $bus_h metal3] bus_a bus_b
    foreach net [list $net_a $net_b] bus [list $bus_a $bus_b] at [list $a_at $b_at] {
        lassign $bus bx0 by0 bx1 by1
        set dx [expr {$x0 + $at}]
        rect via3 $dx [expr {$by0 + 0.2}] [expr {$dx + 0.6}] [expr {$by1 - 0.2}]
        drop $net $dx [expr {$dx + 0.6}] [expr {$by0 + 0.2}]
    }
    set rl [expr {$x0 - $ring_x_add}]
    if {$ring eq "vss"} {
        ring_drop [expr {$rl - 0.5}] [expr {$rl + $ring_m1}] $y
    } else {
        # The n-well ring joins the source bus through its own via stack.
        lassign $bus_b bx0 by0 bx1 by1
        rect metal1 [expr {$rl - 0.8}] $by0 [expr {$rl + $ring_m1}] $y
        wire $net_b metal3 [expr {$rl - 0.8}] $by0 $bx0 $by1
        rect via1 [expr {$rl - 0.75}] [expr {$by0 + 0.2}] [expr {$rl - 0.15}] [expr {$by1 - 0.2}]
        rect via2 [expr {$rl - 0.75}] [expr {$by0 + 0.2}] [expr {$rl - 0.15}] [expr {$by1 - 0.2}]
    }
    return [list $y [lindex $bus_b 1]]
}

proc lower_res {name cell x w l net_top net_bottom} {
    global row_top res_ring_y res_ring_x ring_m1
    set y [expr {$row_top - $l / 2.0 - $res_ring_y}]
    place $cell $name 0 $x $y
    foreach net [list $net_top $net_bottom] end {1 -1} {
        if {$net eq "vss"} {
            head_to_ring $x $y $w $l $end
        } else {
            lassign [head_via $net $x $y $w $l $end [expr {-$end}]] vx0 vy0 vx1 vy1
            drop $net $vx0 $vx1 $vy0
        }
    }
    set rl [expr {$x - $w / 2.0 - $res_ring_x}]
    ring_drop [expr {$rl - 0.5}] [expr {$rl + $ring_m1}] $y
}

proc mos_half {nf l {margin 0.4}} {
    global pitch_add ring_x_add
    return [expr {$nf / 2.0 * ($l + $pitch_add) + $ring_x_add + $margin}]
}

proc res_half {w} {
    global res_ring_x
    return [expr {$w / 2.0 + $res_ring_x + 0.4}]
}

set row {}
lappend row [list xmrun   [mos_half $run_nf $run_l 0.7]]
lappend row [list xmidle  [mos_half $idle_nf $idle_l]]
lappend row [list xrhead  [res_half $rhead_w]]
lappend row [list xrta    [res_half $rta_w]]
lappend row [list xrtb    [res_half $rtb_w]]
lappend row [list xmterm  [mos_half $term_nf $term_l]]
lappend row [list xmdrv_n [mos_half $drv_nf $drv_l]]
lappend row [list xmtilt  [mos_half $tilt_nf $tilt_l]]
set row_width [expr {($device_gap) * ([llength $row] - 1)}]
foreach item $row { set row_width [expr {$row_width + 2 * [lindex $item 1]}] }
set x [expr {-$row_width / 2.0}]
foreach item $row {
    lassign $item name half
    dict set row_x $name [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $device_gap}]
}

lassign [lower_mos xmrun $run_cell [dict get $row_x xmrun] $run_fw $run_nf $run_l \
    idle vdig_run vdd_dig 10.0 20.0 30.0 vdd_dig] run_y run_bottom
lower_mos xmidle $idle_cell [dict get $row_x xmidle] $idle_fw $idle_nf $idle_l \
    vb1 idle vss 0.1 1.36 2.62
lower_res xrhead $rhead_cell [dict get $row_x xrhead] $rhead_w $rhead_l vdig_run head
lower_res xrta $rta_cell [dict get $row_x xrta] $rta_w $rta_l vdig_run dsb
lower_res xrtb $rtb_cell [dict get $row_x xrtb] $rtb_w $rtb_l dsb vss
lower_mos xmterm $term_cell [dict get $row_x xmterm] $term_fw $term_nf $term_l \
    band_n dsb vss 0.1 5.0 10.0
lower_mos xmdrv_n $drv_cell [dict get $row_x xmdrv_n] $drv_fw $drv_nf $drv_l \
    band_q band_n vss 0.1 3.0 6.0
lower_mos xmtilt $tilt_cell [dict get $row_x xmtilt] $tilt_fw $tilt_nf $tilt_l \
    vtune head vss 0.1 1.36 2.62

# ---------------------------------------------------------------- idle resistor
# xridle lies on its side under xmrun, its heads rising past xmrun's own pads.
set run_x [dict get $row_x xmrun]
set ridle_y [expr {$run_bottom - 1.0 - $ridle_w / 2.0 - $res_ring_x}]
place $ridle_cell xridle 90 $run_x $ridle_y
foreach net {vdd_dig idle} side {-1 1} {
    set hx [expr {$run_x + $side * ($ridle_l / 2.0 + ($head_lo + $head_hi) / 2.0)}]
    # The generator's head pad is under the Metal2 minimum area.
    set outer [expr {$hx + $side * 0.55}]
    rect metal2 [expr {min($hx, $outer)}] [expr {$ridle_y - 0.18}] [expr {max($hx, $outer)}] [expr {$ridle_y + 0.18}]
    rect via2 [expr {$hx - 0.1}] [expr {$ridle_y - 0.1}] [expr {$hx + 0.1}] [expr {$ridle_y + 0.1}]
    rect via3 [expr {$hx - 0.1}] [expr {$ridle_y - 0.1}] [expr {$hx + 0.1}] [expr {$ridle_y + 0.1}]
    wire $net metal3 [expr {$hx - 0.1}] [expr {$ridle_y - 0.15}] [expr {$hx + 0.1}] [expr {$ridle_y + 0.7}]
    drop $net [expr {$hx - 0.1}] [expr {$hx + 0.1}] [expr {$ridle_y - 0.1}]
}
set ridle_end [expr {$run_x - $ridle_l / 2.0 - $res_ring_y}]
set ridle_tap [expr {$run_x - [mos_half $run_nf $run_l 0.7] - 0.6}]
rect metal1 [expr {$ridle_tap - 0.5}] [expr {$ridle_y - 0.3}] [expr {$ridle_end + $ring_m1}] [expr {$ridle_y + 0.3}]
ring_drop [expr {$ridle_tap - 0.5}] $ridle_tap $ridle_y

# ---------------------------------------------------------------- tracks
foreach net [concat vtune $tracks] {
    set xs {}
    foreach landing $landings {
        lassign $landing name x0 x1
        if {$name eq $net} { lappend xs $x0 $x1 }
    }
    if {$xs eq {}} { error "no landing on $net" }
    set xs [lsort -real $xs]
    set tx0 [expr {[lindex $xs 0] - 0.3}]
    set tx1 [expr {[lindex $xs end] + 0.3}]
    lassign [dict get $track_y $net] t0 t1
    wire $net metal3 $tx0 $t0 $tx1 $t1
    dict set track_x $net [list $tx0 $tx1]
}
lassign [dict get $track_x vss] tx0 tx1
lassign [dict get $track_y vss] t0 t1
rect metal1 $tx0 $t0 $tx1 $t1
rect via1 $tx0 [expr {$t0 + 0.1}] $tx1 [expr {$t0 + 0.7}]
rect metal2 $tx0 $t0 $tx1 $t1
rect via2 $tx0 [expr {$t1 - 0.7}] $tx1 [expr {$t1 - 0.1}]

check_shorts

# ---------------------------------------------------------------- ports
pin tank_p metal6 [expr {$pin_x - $pin_w / 2.0}] [expr {-$pin_h}] [expr {$pin_x + $pin_w / 2.0}] 0
pin tank_n metal6 [expr {-$pin_x - $pin_w / 2.0}] [expr {-$pin_h}] [expr {-$pin_x + $pin_w / 2.0}] 0
foreach net {vtune vb1 band_q vdd_dig vss} {
    lassign [dict get $track_x $net] tx0 tx1
    lassign [dict get $track_y $net] t0 t1
    pin $net metal3 $tx0 $t0 [expr {$tx0 + 2.0}] $t1
}

# ---------------------------------------------------------------- wiring table
# One row per drawn segment of the tank-side connections, taken from the
# coordinates above. Spacing is the distance to the mirrored segment of the
# other half, as in the core's table. The band connection follows the band
# capacitor's current from the pin across the coupling capacitor's plate to
# the switch, whose buses feed fingers along their length and whose rows
# share the current.
set riser_cx   [expr {($riser_x0 + $riser_x1) / 2.0}]
set cb_edge    [expr {$cb_x - $cb_m5}]
set riser_run  0.0
foreach value $sw_bus_y { set riser_run [expr {$riser_run + abs($cb_y - $value) / [llength $sw_bus_y]}] }
set bus_length [expr {$riser_cx - [lindex [fingers 0 0 $sw_fw [lindex $sw_split 0] $sw_l] 0]}]
set gate_drop  [expr {($cc_y - $cc_m5) - ($mv_rt + 0.55)}]
set vtune_run  [expr {$mv_x0 + ($mv_x1 - $mv_x0) / 3.0}]

set rows {}
lappend rows [list tank  both cc_plate    metal6 plate \
    [expr {2 * $cc_tm1}] [expr {2 * $cc_tm1}] 0 3]
lappend rows [list band  both cc_crossing metal6 plate \
    [expr {$pin_x - $cc_x + $cc_tm1}] [expr {2 * $cc_tm1}] 0 1]
lappend rows [list band  both bridge      metal6 line \
    [expr {$bridge_x1 - $bridge_x0}] [expr {$bridge_y1 - $bridge_y0}] [expr {$bridge_x0 + $bridge_x1}] 1]
lappend rows [list band  both cb_crossing metal5+metal6 line \
    [expr {2 * $cb_tm1}] [expr {2 * $cb_tm1}] [expr {2 * $cb_x}] 1]
lappend rows [list band  both tongue      metal5 line \
    [expr {$cb_edge - $riser_cx}] [expr {$tongue_y1 - $tongue_y0}] [expr {$cb_edge + $riser_cx}] 1]
lappend rows [list band  both riser       metal4 line \
    $riser_run $riser_w [expr {2 * $riser_cx}] 1]
set bus_pair [expr {abs([lindex [dict get $bus_y sw_p] 0] - [lindex [dict get $bus_y sw_n] 0])}]
lappend rows [list band  both bus         metal3+metal4 line \
    $bus_length $sw_bus_h $bus_pair [expr {3 * [llength [dict get $bus_y sw_p]]}]]
lappend rows [list gate  both cc_to_gate  metal5 line \
    $gate_drop [expr {$mv_x1 - $mv_x0}] [expr {2 * $cc_x}] 1]
lappend rows [list vtune both sd_plate    metal3+metal4 line \
    $vtune_run [expr {$strap_y1 - $plate_y0}] $vtune_run 1]

set table [open wiring.tsv w]
puts $table "connection\tside\tsegment\tlayer\tkind\tlength_um\twidth_um\tspacing_um\tdivisor"
foreach row $rows {
    set cells {}
    foreach value $row {
        if {[string is double -strict $value]} {
            lappend cells [format %.3f $value]
        } else {
            lappend cells $value
        }
    }
    puts $table [join $cells "\t"]
}
close $table

# ---------------------------------------------------------------- output
select top cell
gds write vco24_tune.gds
puts "vco24_tune: [box values]"

# ---------------------------------------------------------------- rhigh implant
# Magic writes rhigh without nSD (7/0), and without it the extraction takes
# xridle for an rppd. KLayout adds the implant over its body and heads,
# 0.18 um beyond the poly, to the written GDS.
set nsd_x [expr {$ridle_l / 2.0 + 0.43 + 0.18}]
set nsd_y [expr {$ridle_w / 2.0 + 0.18}]
set nsd_box [format "%.3f, %.3f, %.3f, %.3f" [expr {$run_x - $nsd_x}] [expr {$ridle_y - $nsd_y}] \
    [expr {$run_x + $nsd_x}] [expr {$ridle_y + $nsd_y}]]
set script [open rhigh_nsd.py w]
puts $script "import pya"
puts $script "layout = pya.Layout()"
puts $script "layout.read('vco24_tune.gds')"
puts $script "layout.top_cell().shapes(layout.layer(7, 0)).insert(pya.DBox($nsd_box))"
puts $script "layout.write('vco24_tune.gds')"
close $script
exec klayout -zz -r rhigh_nsd.py
quit -noprompt
