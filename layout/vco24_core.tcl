# ----------------------------------------------------------------------------
# vco24_core.tcl   Magic drawing of the Colpitts core
# ----------------------------------------------------------------------------
# Run from a clean build/layout that holds npn13g2_nx8.gds, because a stale
# .mag there leaves an empty GDS. The right half is the p side, and the n side
# is its mirror image about x = 0.

# ---------------------------------------------------------------- devices
set q1_count     3
set q2_count     2
set c1_columns   2
set c1_rows      2
set c1_side      16.27
set c2_side      15.0
set re_w         10
set re_l         2.2
set rc_w         20
set rc_l         1.6
set npn_cell     npn13g2_nx8

# ---------------------------------------------------------------- floorplan
set npn_pitch    7.0
set c1_x0        13.0
set c1_gap       1.0
set q1_y0        22.8
set bus_h        2.4
set rail_h       4.0
set link_length  2.0
set link_width   8.0
set pin_h        2.0

# npn13G2 at Nx = 8 turned by 90 degrees, relative to its origin
set npn_left     -3.33
set npn_right    3.78
set npn_bottom   -16.3
set npn_top      3.35
set strip_bottom -13.925
set strip_top    0.975
set emit_lo      -0.785
set emit_hi      0.77
set base_lo      -2.0
set base_hi      -1.02
# The base's Metal2 and Metal3 columns stop 0.285 um short of the emitter's
# Metal2, because two lines wider than 0.39 um beside each other over more
# than 1 um need 0.24 um (SG13G2 Layout Rules, 5.17, Mn.e), and the base's
# own Metal1 edge is only 0.235 um away. Two via columns still fit.
set base_via_hi  -1.07
set coll_lo      1.02
set coll_hi      2.0

# cap_cmim plates beyond and inside the MIM
set cap_m5_over  0.6
set cap_tm1_in   0.2

# rppd heads and guard ring, beyond half the length or width
set head_m2      0.055
set head_m1      0.095
set head_mid     0.24
set ring_in      0.91
set ring_out     1.07
set head_end     0.07
set rppd_frame   0.74

set letters      {a b c d e f g h}

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] magic_helpers.tcl]

# ---------------------------------------------------------------- setup
gds readonly true
gds read $npn_cell.gds
load vco24_core -silent
snap internal

set c1_cell [device cap_cmim w $c1_side l $c1_side]
set c2_cell [device cap_cmim w $c2_side l $c2_side]
set re_cell [device rppd w $re_w l $re_l bar 0]
set rc_cell [device rppd w $rc_w l $rc_l bar 0]

# ---------------------------------------------------------------- positions
set c1_m5     [expr {$c1_side + 2 * $cap_m5_over}]
set c1_x1     [expr {$c1_x0 + $c1_columns * $c1_m5 + ($c1_columns - 1) * $c1_gap}]
set c1_top    [expr {$c1_rows * $c1_m5 + ($c1_rows - 1) * $c1_gap}]
set c1_tm1_x0 [expr {$c1_x0 + $cap_m5_over + $cap_tm1_in}]
set c1_tm1_x1 [expr {$c1_x1 - $cap_m5_over - $cap_tm1_in}]
set c2_half   [expr {$c2_side / 2.0 + $cap_m5_over}]
set c2_tm1    [expr {$c2_side / 2.0 - $cap_tm1_in}]

set q_x0  [expr {$c1_x1 + 0.5 - $npn_left}]
set q2_y0 [expr {$q1_y0 + $npn_top + 0.25 + $bus_h + 1.0 - $npn_bottom}]
set q_x   {}
for {set k 0} {$k < $q1_count} {incr k} {
    lappend q_x [expr {$q_x0 + $k * $npn_pitch}]
}
set q_last  [lindex $q_x end]
set q_right [expr {$q_last + $npn_right}]

set emit_y0 [expr {$q1_y0 + $strip_bottom + 0.05}]
set emit_y1 [expr {$q1_y0 + $strip_top - 0.05}]
set bus_y0  [expr {$q1_y0 + $npn_top + 0.25}]
set bus_y1  [expr {$bus_y0 + $bus_h}]
set tank_y0 0.0
set tank_y1 4.0

set out_y0 [expr {$q2_y0 + $npn_top + 0.25}]
set rc_x   [expr {$q_x0 + ($q2_count - 1) * $npn_pitch / 2.0}]
set rc_y   [expr {$out_y0 + 1.6 + $rc_l / 2.0 + $ring_out}]
set rc_end [expr {$rc_l / 2.0}]
set re_x   [expr {$q_right + 1.0 + $re_w / 2.0 + $rppd_frame}]
set re_y   [expr {$q2_y0 - 5.0}]
set re_end [expr {$re_l / 2.0}]
set top_y  [expr {$rc_y + $rc_end + $ring_out + 3.5}]

# ---------------------------------------------------------------- capacitors
# C1 units sit in a square block from the tank edge on each side of C2.
set u 0
for {set row 0} {$row < $c1_rows} {incr row} {
    for {set column 0} {$column < $c1_columns} {incr column} {
        set x [expr {$c1_x0 + $c1_m5 / 2.0 + $column * ($c1_m5 + $c1_gap)}]
        set y [expr {$c1_m5 / 2.0 + $row * ($c1_m5 + $c1_gap)}]
        set unit [lindex $letters $u]
        place $c1_cell xc1${unit}_p 0 $x $y
        place $c1_cell xc1${unit}_n 0 [expr {-$x}] $y
        incr u
    }
}
# Join the units only across the gaps. Metal5 or TopMetal1 painted over a
# unit makes Magic count that plate overlap again beside the MIM device.
set inset [expr {$cap_m5_over + $cap_tm1_in}]
for {set k 1} {$k < $c1_columns} {incr k} {
    set edge [expr {$c1_x0 + $k * $c1_m5 + ($k - 1) * $c1_gap}]
    both metal5 [expr {$edge - 0.1}] 0 [expr {$edge + $c1_gap + 0.1}] $c1_top
    both metal6 [expr {$edge - $inset - 0.1}] $inset \
        [expr {$edge + $c1_gap + $inset + 0.1}] [expr {$c1_top - $inset}]
}
for {set k 1} {$k < $c1_rows} {incr k} {
    set edge [expr {$k * $c1_m5 + ($k - 1) * $c1_gap}]
    both metal5 $c1_x0 [expr {$edge - 0.1}] $c1_x1 [expr {$edge + $c1_gap + 0.1}]
    both metal6 $c1_tm1_x0 [expr {$edge - $inset - 0.1}] \
        $c1_tm1_x1 [expr {$edge + $c1_gap + $inset + 0.1}]
}

place $c2_cell xc2 0 0 [expr {$c2_half + 1.0}]
set c2_y0 1.0
set c2_y1 [expr {1.0 + 2 * $c2_half}]

# ---------------------------------------------------------------- emitter line
# C2's bottom plate is emit_n, so the n side joins it on Metal5 and the p side
# drops from C2's top plate through TopVia1 onto its own Metal5 tongue.
rect metal5 [expr {-$c1_x0 - 0.1}] $c2_y0 [expr {-$c2_half + 0.1}] $c2_y1
set tongue_x0 [expr {$c2_half + 0.7}]
set tongue_x1 [expr {$c1_tm1_x0 - 1.64 - 0.5}]
rect metal5 $tongue_x0 [expr {$c2_y0 + 0.5}] [expr {$c1_x0 + 0.1}] [expr {$c2_y1 - 0.5}]
rect metal6 [expr {$c2_tm1 - 0.1}] [expr {$c2_y0 + 1.0}] $tongue_x1 [expr {$c2_y1 - 1.0}]
rect via5 [expr {$tongue_x0 + 0.2}] [expr {$c2_y0 + 1.5}] [expr {$tongue_x1 - 0.35}] [expr {$c2_y1 - 1.5}]

# ---------------------------------------------------------------- Q1 and Q2
for {set k 0} {$k < $q1_count} {incr k} {
    set x [lindex $q_x $k]
    set unit [lindex $letters $k]
    place $npn_cell xq1${unit}_p 90 $x $q1_y0
    place $npn_cell xq1${unit}_n 90h [expr {-$x}] $q1_y0
}
for {set k 0} {$k < $q2_count} {incr k} {
    set x [lindex $q_x $k]
    set unit [lindex $letters $k]
    place $npn_cell xq2${unit}_p 90 $x $q2_y0
    place $npn_cell xq2${unit}_n 90h [expr {-$x}] $q2_y0
}

# ---------------------------------------------------------------- tank line
# Bases go down on Metal2 and Metal3 to a bus under the row, which climbs to
# TopMetal1 beside C1. The tank pin sits where that stack meets the plate.
set strip_y0 [expr {$q1_y0 + $strip_bottom}]
set strip_y1 [expr {$q1_y0 + $strip_top}]
foreach x $q_x {
    both via1 [expr {$x + $base_lo}] $strip_y0 [expr {$x + $base_via_hi}] $strip_y1
    both via2 [expr {$x + $base_lo}] $tank_y0 [expr {$x + $base_via_hi}] $strip_y1
}
set stack_x0 [expr {$c1_x1 + 0.45}]
set stack_x1 [expr {$q_x0 + $base_hi}]
both via2 $stack_x0 $tank_y0 [expr {$q_last + $base_hi}] $tank_y1
both via3 $stack_x0 $tank_y0 $stack_x1 $tank_y1
both via4 $stack_x0 $tank_y0 $stack_x1 $tank_y1
both metal6 [expr {$c1_tm1_x1 - 0.1}] $tank_y0 $stack_x1 $tank_y1
both via5 $stack_x0 [expr {$tank_y0 + 0.35}] [expr {$stack_x1 - 0.35}] [expr {$tank_y1 - 0.35}]

# ---------------------------------------------------------------- Q1 emitters
foreach x $q_x {
    both via2 [expr {$x + $emit_lo}] $emit_y0 [expr {$x + $emit_hi}] $emit_y1
    both via3 [expr {$x + $emit_lo}] $emit_y0 [expr {$x + $emit_hi}] $emit_y1
    both via4 [expr {$x + $emit_lo}] $emit_y0 [expr {$x + $emit_hi}] $emit_y1
}
both metal5 [expr {$c1_x1 - 0.1}] $emit_y0 [expr {$q_right - 0.5}] $emit_y1

# ---------------------------------------------------------------- cascode node
set casc_x0 [expr {$q_x0 + $emit_lo}]
set casc_x1 [expr {$q_last + $coll_hi}]
foreach x $q_x {
    both metal1 [expr {$x + $coll_lo}] $strip_y0 [expr {$x + $coll_hi}] $bus_y1
    both via1 [expr {$x + $coll_lo}] $bus_y0 [expr {$x + $coll_hi}] $bus_y1
}
both metal2 $casc_x0 $bus_y0 $casc_x1 $bus_y1
set q2_strip_y0 [expr {$q2_y0 + $strip_bottom}]
set q2_strip_y1 [expr {$q2_y0 + $strip_top}]
for {set k 0} {$k < $q2_count} {incr k} {
    set x [lindex $q_x $k]
    both metal2 [expr {$x + $emit_lo}] $bus_y0 [expr {$x + $emit_hi}] [expr {$q2_strip_y0 + 0.05}]
}

# ---------------------------------------------------------------- cascode bases
# The vb2 bus runs just above the cascode bus, not over it.
set vb2_y0 [expr {$bus_y1 + 0.3}]
set vb2_y1 [expr {$vb2_y0 + 1.6}]
set vb2_x1 [expr {[lindex $q_x [expr {$q2_count - 1}]] + $base_hi}]
rect metal3 [expr {-$vb2_x1}] $vb2_y0 $vb2_x1 $vb2_y1
for {set k 0} {$k < $q2_count} {incr k} {
    set x [lindex $q_x $k]
    both via1 [expr {$x + $base_lo}] $q2_strip_y0 [expr {$x + $base_via_hi}] $q2_strip_y1
    both via2 [expr {$x + $base_lo}] $q2_strip_y0 [expr {$x + $base_via_hi}] $q2_strip_y1
    both metal3 [expr {$x + $base_lo}] $vb2_y0 [expr {$x + $base_hi}] $q2_strip_y0
}

# ---------------------------------------------------------------- loads
set out_x1 [expr {[lindex $q_x [expr {$q2_count - 1}]] + $coll_hi}]
for {set k 0} {$k < $q2_count} {incr k} {
    set x [lindex $q_x $k]
    both metal1 [expr {$x + $coll_lo}] $q2_strip_y0 [expr {$x + $coll_hi}] [expr {$out_y0 + 0.6}]
    both via1 [expr {$x + $coll_lo}] $out_y0 [expr {$x + $coll_hi}] [expr {$out_y0 + 0.6}]
}
both metal2 [expr {$q_x0 + $coll_lo}] $out_y0 $out_x1 [expr {$rc_y - $rc_end - $head_m2}]

set rc_head [expr {$rc_w / 2.0 - $head_end}]
place $rc_cell xrc_p 0 $rc_x $rc_y
place $rc_cell xrc_n 0 [expr {-$rc_x}] $rc_y
both metal2 [expr {$rc_x - $rc_head}] [expr {$rc_y + $rc_end + $head_m2}] \
    [expr {$rc_x + $rc_head}] [expr {$top_y - 2.0}]
rect via2 [expr {-$rc_x - $rc_head}] [expr {$top_y - 3.8}] \
    [expr {$rc_x + $rc_head}] [expr {$top_y - 0.8}]

# ---------------------------------------------------------------- tail resistors
# RE's upper head goes to vss and its lower head is the tail pin.
set re_head [expr {$re_w / 2.0 - $head_end}]
set tail_y0 [expr {$re_y - $re_end - 3.4}]
place $re_cell xre_p 0 $re_x $re_y
place $re_cell xre_n 0 [expr {-$re_x}] $re_y
both metal1 [expr {$re_x - $re_head}] [expr {$re_y + $re_end + $head_m1}] \
    [expr {$re_x + $re_head}] [expr {$re_y + $re_end + $ring_out}]
both metal2 [expr {$re_x - $re_head}] [expr {$re_y + $re_end + $head_m2}] \
    [expr {$re_x + $re_head}] [expr {$top_y + $rail_h}]
both metal2 [expr {$re_x - $re_head}] $tail_y0 \
    [expr {$re_x + $re_head}] [expr {$re_y - $re_end - $head_m2}]

# ---------------------------------------------------------------- vss rail
set rail_x1 [expr {$re_x + $re_head}]
rect via1 [expr {-$rail_x1}] $top_y $rail_x1 [expr {$top_y + $rail_h}]
rect via2 [expr {-$rail_x1}] $top_y $rail_x1 [expr {$top_y + $rail_h}]
both metal1 [expr {$rc_x - $rc_head}] [expr {$rc_y + $rc_end + $ring_in}] \
    [expr {$rc_x - $rc_head + 2.0}] [expr {$top_y + 0.5}]

# ---------------------------------------------------------------- ports
set tank_pin_x0 [expr {$c1_tm1_x1 - 0.1}]
set tank_pin_x1 [expr {$stack_x0 - 0.1}]
pin vdd    metal2 -2.0 [expr {$top_y - 3.8}] 2.0 [expr {$top_y - 0.8}]
pin vss    metal1 -2.0 $top_y 2.0 [expr {$top_y + $rail_h}]
pin tank_p metal6 $tank_pin_x0 $tank_y0 $tank_pin_x1 [expr {$tank_y0 + $pin_h}]
pin tank_n metal6 [expr {-$tank_pin_x1}] $tank_y0 [expr {-$tank_pin_x0}] [expr {$tank_y0 + $pin_h}]
pin emit_p metal5 [expr {$q_right - 2.5}] [expr {$emit_y0 + 4.0}] [expr {$q_right - 0.5}] [expr {$emit_y1 - 4.0}]
pin emit_n metal5 [expr {-$q_right + 0.5}] [expr {$emit_y0 + 4.0}] [expr {-$q_right + 2.5}] [expr {$emit_y1 - 4.0}]
pin tail_p metal2 [expr {$re_x - 2.0}] $tail_y0 [expr {$re_x + 2.0}] [expr {$tail_y0 + 2.0}]
pin tail_n metal2 [expr {-$re_x - 2.0}] $tail_y0 [expr {-$re_x + 2.0}] [expr {$tail_y0 + 2.0}]
pin vb2    metal3 -2.0 $vb2_y0 2.0 $vb2_y1
pin casc_p metal2 [expr {$casc_x1 - 2.0}] $bus_y0 $casc_x1 $bus_y1
pin casc_n metal2 [expr {-$casc_x1}] $bus_y0 [expr {-$casc_x1 + 2.0}] $bus_y1
pin out_p  metal2 [expr {$out_x1 - 2.0}] $out_y0 $out_x1 [expr {$out_y0 + 2.0}]
pin out_n  metal2 [expr {-$out_x1}] $out_y0 [expr {-$out_x1 + 2.0}] [expr {$out_y0 + 2.0}]

# ---------------------------------------------------------------- wiring table
# One row per drawn segment of the tank, emitter and tail connections, taken
# from the coordinates above. Spacing is the distance to the mirrored segment
# of the other half, and a divisor of 3 marks a plate loaded evenly along it.
set tank_pin_cx   [expr {($tank_pin_x0 + $tank_pin_x1) / 2.0}]
set tank_pin_cy   [expr {$tank_y0 + $pin_h / 2.0}]
set plate_w       [expr {$c1_x1 - $c1_x0 - 2 * ($cap_m5_over + $cap_tm1_in)}]
set plate_h       [expr {$c1_top - 2 * ($cap_m5_over + $cap_tm1_in)}]
set via_cx        [expr {($tongue_x0 + $tongue_x1) / 2.0}]
set tongue_w      [expr {$c2_y1 - $c2_y0 - 1.0}]
set drop_w        [expr {$c2_y1 - $c2_y0 - 2.0}]
set tail_pad_cy   [expr {$tail_y0 + 1.0}]
set re_head_y     [expr {$re_end + $head_mid}]

set rows {}
lappend rows [list tank  both c1_plate   metal6 plate \
    [expr {max($plate_w, $plate_h)}] [expr {min($plate_w, $plate_h)}] 0 3]
lappend rows [list link  both pin_to_tune metal6 line \
    [expr {$tank_pin_cy - $tank_y0 + $link_length}] $link_width [expr {2 * $tank_pin_cx}] 1]
lappend rows [list emit  p    tongue     metal5 line \
    [expr {$c1_x0 - $via_cx}] $tongue_w [expr {$c1_x0 + $via_cx}] 1]
lappend rows [list emit  p    c2_drop    metal6 line \
    [expr {$via_cx - $c2_tm1}] $drop_w [expr {$via_cx + $c2_tm1}] 1]
lappend rows [list emit  n    c2_bridge  metal5 line \
    [expr {$c1_x0 - $c2_half}] [expr {2 * $c2_half}] [expr {$c1_x0 + $c2_half}] 1]
lappend rows [list tail  both pad_to_re  metal2 line \
    [expr {$re_y - $re_head_y - $tail_pad_cy}] [expr {2 * $re_head}] [expr {2 * $re_x}] 1]
lappend rows [list tail  both re_to_rail metal2 rail \
    [expr {$top_y + $rail_h / 2.0 - $re_y - $re_head_y}] [expr {2 * $re_head}] [expr {2 * $re_x}] 1]
lappend rows [list tail  both vss_rail   metal1+metal2+metal3 rail \
    $re_x $rail_h [expr {2 * $re_x}] 1]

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
gds write vco24_core.gds
puts "vco24_core: [box values]"
quit -noprompt
