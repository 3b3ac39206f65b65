# Top-cell assembly of a drawn block from its groups file, placement and rails, in the current folder

proc port_label {name layer x y index} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $index
}

# Groups as placed, paired routes as solved, plain nets on side trunks, ports in the
# subcircuit's order. Reads TOP_groups.txt, TOP_place.tcl and TOP_rails.txt and writes
# TOP.mag and the GDS.
proc assemble {top gds ports} {
    global place route

    # groups file and placement
    set groups [dict create]
    set handle [open ${top}_groups.txt]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        switch [lindex $words 0] {
            outline { lassign [lrange $words 1 2] outline_w outline_h }
            width { set routewidth [lindex $words 1] }
            group { dict set groups [lindex $words 1] [lrange $words 2 3] }
        }
    }
    close $handle

    uplevel #0 [list source ${top}_place.tcl]
    foreach name [dict keys $groups] {
        if {![info exists place($name)]} { error "${top}_place.tcl has no place($name)" }
    }

    file delete -force $top.mag
    load $top

    foreach name [dict keys $groups] {
        lassign $place($name) x y
        box [u $x] [u $y] [u $x] [u $y]
        getcell $name child 0 0 parent [u $x] [u $y]
    }

    # Paired routes on met2; each group carries its pin's track out to its box edge, so
    # the route's end meets met2 there and needs no via of its own.
    set half [expr {$routewidth / 2.0}]
    foreach net [array names route] {
        set points $route($net)
        for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
            lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
            if {$x0 != $x1 && $y0 != $y1} { error "route of $net is not rectilinear at ($x0, $y0)" }
            rect metal2 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
        }
    }

    # Plain nets: every group's met3 rails run out on both sides to one met4 trunk a net,
    # just outside the outline. Both sides are drawn so that the rails load the core symmetrically.
    set rails {}
    set handle [open ${top}_rails.txt]
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line ne ""} { lappend rails [regexp -all -inline {\S+} $line] }
    }
    close $handle

    set nets {}
    foreach rail $rails {
        if {[lindex $rail 1] ni $nets} { lappend nets [lindex $rail 1] }
    }

    set trunkpitch 1.2
    set trunkwidth 0.5
    set trunk_x [dict create]
    set i 0
    foreach net $nets {
        dict set trunk_x $net [list [expr {-2.0 - $i * $trunkpitch}] [expr {$outline_w + 2.0 + $i * $trunkpitch}]]
        incr i
    }

    set span [dict create]
    foreach rail $rails {
        lassign $rail name net y
        lassign $place($name) gx gy
        lassign [dict get $groups $name] gw gh
        set ry [expr {$gy + $y}]
        lassign [dict get $trunk_x $net] left right
        rect metal3 [expr {$left - 0.23}] [expr {$ry - 0.2}] $gx [expr {$ry + 0.2}]
        rect metal3 [expr {$gx + $gw}] [expr {$ry - 0.2}] [expr {$right + 0.23}] [expr {$ry + 0.2}]
        via3 $left $ry
        via3 $right $ry
        dict lappend span $net $ry
    }

    dict for {net ys} $span {
        set ys [lsort -real $ys]
        set top_y [expr {[lindex $ys end] + 2.0}]
        foreach x [dict get $trunk_x $net] {
            rect metal4 [expr {$x - $trunkwidth / 2}] [expr {[lindex $ys 0] - 0.25}] \
                [expr {$x + $trunkwidth / 2}] $top_y
        }
    }

    # ports in the order of the subcircuit
    set index 1
    foreach net $ports {
        if {[info exists route($net)]} {
            lassign $route($net) x y
            port_label $net metal2 $x $y $index
        } elseif {[dict exists $span $net]} {
            set x [lindex [dict get $trunk_x $net] 0]
            set y [expr {[lindex [lsort -real [dict get $span $net]] end] + 1.5}]
            port_label $net metal4 $x $y $index
        } else {
            error "port $net has neither a route nor a rail"
        }
        incr index
    }

    select top cell
    save $top
    gds write $gds
}
