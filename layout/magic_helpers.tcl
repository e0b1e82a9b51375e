# ----------------------------------------------------------------------------
# magic_helpers.tcl   drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint the p-side rectangle and its mirror on the n side.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc place {def name orient x y} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Generate a kit device once and return its cell name.
proc device {type args} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$type scratch $args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}
