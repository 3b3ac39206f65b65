# Drawing helpers shared by the layout scripts, in um on a 5 nm internal grid

proc u {value} { return [expr {round($value * 200.0)}] }
proc um {value} { return [expr {$value / 200.0}] }
proc snapup {value step} { return [expr {ceil($value / $step - 1e-9) * $step}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square metal1 $x $y 0.38; square metal2 $x $y 0.38; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.46; square metal3 $x $y 0.40; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.46; square metal4 $x $y 0.42; square via3 $x $y 0.32 }
proc mcon {x y} { square metal1 $x $y 0.29; square viali $x $y 0.17 }
