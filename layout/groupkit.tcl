# Device cells and groups for the layout scripts: a script sets its build folder, cds to it,
# sets layoutdir, then sources this file. Drawing parameters first, so a script may override them after.

# Every group is a stack of device rows with routing channels between them. A channel
# holds horizontal met2 tracks, reached by met1 drops from the device terminals. Nets
# that leave the group run on a met3 rail over their track, from box edge to box edge,
# and nets that join channels inside the group use a met4 riser in a side margin.

set pitch 0.9
set gap 1.4
set margin 1.5
set riserpitch 1.2

set spacing 1.0
set routewidth 0.5
set grid 0.05

source [file join $layoutdir draw.tcl]

# Rectangles of a saved cell, by layer, in um
proc read_mag {name} {
    set layers [dict create]
    set layer ""
    set handle [open $name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $handle
    return $layers
}

proc bbox_of {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Touching rectangles merged into bounding boxes
proc clusters {rects} {
    set boxes {}
    foreach r $rects { lappend boxes $r }
    set merged 1
    while {$merged} {
        set merged 0
        set out {}
        foreach r $boxes {
            set placed 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r e f g h
                if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} {
                    lset out $i [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                    set placed 1
                    set merged 1
                    break
                }
            }
            if {!$placed} { lappend out $r }
        }
        set boxes $out
    }
    return $boxes
}

# Device cells

set devices [dict create]

proc mos_cell {name kind w l nf} {
    global devices
    file delete -force $name.mag
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params topc 1
    dict set params botc 0
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    save $name
    set geometry [read_mag $name]

    set all {}
    dict for {layer rects} $geometry {
        if {$layer ne "checkpaint" && $layer ne "properties"} { set all [concat $all $rects] }
    }
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc nmos pmos} {
        if {[dict exists $geometry $layer]} { set diff [concat $diff [dict get $geometry $layer]] }
    }
    lassign [bbox_of $diff] dx0 dy0 dx1 dy1
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $geometry $layer]} { set metal [concat $metal [dict get $geometry $layer]] }
    }
    set columns {}
    set gates {}
    foreach c [clusters $metal] {
        lassign $c a b cc d
        if {$b > $dy1} { lappend gates $c } elseif {$d >= $dy0 && $b <= $dy1} { lappend columns $c }
    }
    set columns [lsort -real -index 0 $columns]
    set gates [lsort -real -index 0 $gates]

    # join the gate pads along the top
    set gx0 [lindex $gates 0 0]
    set gx1 [lindex $gates end 2]
    set gy0 -1e9; set gy1 1e9
    foreach g $gates {
        set gy0 [expr {max($gy0, [lindex $g 1])}]
        set gy1 [expr {min($gy1, [lindex $g 3])}]
    }
    rect metal1 $gx0 $gy0 $gx1 $gy1

    # body contact on the guard ring's upper left corner
    set ring [bbox_of [dict get $geometry locali]]
    lassign $ring rx0 ry0 rx1 ry1
    set bx [expr {$rx0 + 0.085}]
    set by [expr {$ry1 - 0.085}]
    mcon $bx $by
    save $name

    set terminals {}
    foreach c $columns {
        lassign $c a b cc d
        lappend terminals [list sd [expr {($a + $cc) / 2.0}] $b]
    }
    lappend terminals [list g [expr {($gx0 + $gx1) / 2.0}] $gy1]
    lappend terminals [list b $bx [expr {$by + 0.145}]]
    dict set devices $name [dict create bbox [bbox_of $all] terminals $terminals]
}

proc cap_cell {name w l} {
    global devices
    file delete -force $name.mag
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $name
    set geometry [read_mag $name]
    lassign [bbox_of [dict get $geometry metal3]] px0 py0 px1 py1
    lassign [bbox_of [dict get $geometry mimcapcontact]] tx0 ty0 tx1 ty1

    # top plate down to met1 through a met4 tab below the plate
    set xt [expr {$tx0 + ($tx1 - $tx0) / 3.0}]
    set yv3 [expr {$py0 - 1.5}]
    rect metal4 [expr {$xt - 0.25}] [expr {$ty0 + 0.5}] [expr {$xt + 0.25}] $yv3
    via3 $xt $yv3
    rect metal3 [expr {$xt - 0.23}] $yv3 [expr {$xt + 0.23}] [expr {$yv3 - 0.7}]
    via2 $xt [expr {$yv3 - 0.7}]
    rect metal2 [expr {$xt - 0.23}] [expr {$yv3 - 0.7}] [expr {$xt + 0.23}] [expr {$yv3 - 1.3}]
    via1 $xt [expr {$yv3 - 1.3}]

    # bottom plate down to met1 through a met3 tab
    set xb [expr {$tx1 - ($tx1 - $tx0) / 3.0}]
    rect metal3 [expr {$xb - 0.25}] [expr {$py0 + 0.1}] [expr {$xb + 0.25}] [expr {$yv3 - 0.7}]
    via2 $xb [expr {$yv3 - 0.7}]
    rect metal2 [expr {$xb - 0.23}] [expr {$yv3 - 0.7}] [expr {$xb + 0.23}] [expr {$yv3 - 1.3}]
    via1 $xb [expr {$yv3 - 1.3}]
    save $name

    set ybottom [expr {$yv3 - 1.3 - 0.19}]
    set geometry [read_mag $name]
    set all {}
    dict for {layer rects} $geometry {
        if {$layer ne "checkpaint" && $layer ne "properties"} { set all [concat $all $rects] }
    }
    dict set devices $name [dict create bbox [bbox_of $all] \
        terminals [list [list top $xt $ybottom] [list bottom $xb $ybottom]]]
}

# Group assembly
#
# A row is a list of slots {device cell flip nets}. For a transistor, nets is
# {g NET sd {NET NET ...} b NET}, where the sd list repeats over the diffusion
# columns from the left of the unflipped cell. For a capacitor it is
# {top NET bottom NET}. Drops from S/D and capacitor terminals go to the channel
# below the row, from gates and bodies to the channel above.

set groups {}
set group_info [dict create]

# A slot {- gap W {}} leaves W um empty, to shift a row against its neighbours.
proc slot_width {slot} {
    global devices
    if {[lindex $slot 1] eq "gap"} { return [lindex $slot 2] }
    lassign [dict get $devices [lindex $slot 1] bbox] a b c d
    return [expr {$c - $a}]
}

proc build_group {name rows channels pins rails risers {full 0}} {
    global devices pitch gap margin riserpitch groups group_info
    file delete -force $name.mag
    load $name

    # row widths
    set rowwidth 0
    foreach row $rows {
        set width [expr {-$gap}]
        foreach slot $row {
            set width [expr {$width + [slot_width $slot] + $gap}]
        }
        set rowwidth [expr {max($rowwidth, $width)}]
    }
    set leftrisers [dict get $risers left]
    set rightrisers [dict get $risers right]
    set sidewidth [expr {$margin + max([llength $leftrisers], [llength $rightrisers]) * $riserpitch + 1.0}]
    set width [snapup [expr {$rowwidth + 2 * $sidewidth}] 0.1]
    set centre [expr {$width / 2.0}]

    # vertical stack: channel 0, row 0, channel 1, row 1, ...
    set y $margin
    set channel_y {}
    set row_y {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set tracks [lindex $channels $k]
        set y [snapup [expr {$y + 0.6}] 0.05]
        lappend channel_y $y
        set y [expr {$y + max(0, [llength $tracks] - 1) * $pitch + 0.9}]
        if {$k < [llength $rows]} {
            set height 0
            foreach slot [lindex $rows $k] {
                if {[lindex $slot 1] eq "gap"} { continue }
                lassign [dict get $devices [lindex $slot 1] bbox] a b c d
                set height [expr {max($height, $d - $b)}]
            }
            lappend row_y $y
            set y [expr {$y + $height}]
        }
    }
    set height [snapup [expr {$y + $margin}] 0.1]

    # track positions
    # an entry =NET is a shield: a track of NET along the whole row, held by its rail alone
    set track_y [dict create]
    set shields {}
    for {set k 0} {$k < [llength $channels]} {incr k} {
        set t 0
        foreach entry [lindex $channels $k] {
            set y [expr {[lindex $channel_y $k] + $t * $pitch}]
            foreach net $entry {
                if {[string index $net 0] eq "="} {
                    lappend shields [list [string range $net 1 end] $y]
                } else {
                    dict set track_y $k,$net $y
                }
            }
            incr t
        }
    }

    # place devices, collect terminal drops
    set drops [dict create]
    set index 0
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set row [lindex $rows $k]
        set width_row [expr {-$gap}]
        foreach slot $row {
            set width_row [expr {$width_row + [slot_width $slot] + $gap}]
        }
        set x [expr {$centre - $width_row / 2.0}]
        foreach slot $row {
            lassign $slot label cell flip nets
            if {$cell eq "gap"} {
                set x [expr {$x + $flip + $gap}]
                continue
            }
            lassign [dict get $devices $cell bbox] a b c d
            set ybase [expr {[lindex $row_y $k] - $b}]
            if {$flip} { set xo [expr {$x + $c}] } else { set xo [expr {$x - $a}] }
            box [u $xo] [u $ybase] [u $xo] [u $ybase]
            if {$flip} {
                getcell $cell h child 0 0 parent [u $xo] [u $ybase]
            } else {
                getcell $cell child 0 0 parent [u $xo] [u $ybase]
            }
            set sdindex 0
            foreach terminal [dict get $devices $cell terminals] {
                lassign $terminal kind tx ty
                if {$flip} { set gx [expr {$xo - $tx}] } else { set gx [expr {$xo + $tx}] }
                set gy [expr {$ybase + $ty}]
                switch $kind {
                    sd {
                        set list [dict get $nets sd]
                        set net [lindex $list [expr {$sdindex % [llength $list]}]]
                        incr sdindex
                        set channel $k
                    }
                    g { set net [dict get $nets g]; set channel [expr {$k + 1}] }
                    b { set net [dict get $nets b]; set channel [expr {$k + 1}] }
                    top { set net [dict get $nets top]; set channel $k }
                    bottom { set net [dict get $nets bottom]; set channel $k }
                }
                if {$net eq "-"} { continue }
                if {![dict exists $track_y $channel,$net]} {
                    error "$name: no track for $net in channel $channel"
                }
                dict lappend drops $channel,$net [list $gx $gy]
            }
            set x [expr {$x + ($c - $a) + $gap}]
        }
    }

    # a drop from above and one from below must not meet
    set down {}
    set up {}
    dict for {key points} $drops {
        lassign [split $key ,] k net
        set ty [dict get $track_y $key]
        foreach p $points {
            if {[lindex $p 1] > $ty} { lappend down [list $k [lindex $p 0] $ty $net] } else { lappend up [list $k [lindex $p 0] $ty $net] }
        }
    }
    foreach d $down {
        foreach e $up {
            lassign $d k1 x1 y1 n1
            lassign $e k2 x2 y2 n2
            if {$k1 == $k2 && $n1 ne $n2 && abs($x1 - $x2) < 0.52 && ($full || $y1 < $y2 + 0.5)} {
                error "$name: in channel $k1 the drop of $n1 at x $x1 meets the drop of $n2 at x $x2"
            }
        }
    }

    # drops and vias
    set extent [dict create]
    dict for {key points} $drops {
        lassign [split $key ,] k net
        set ty [dict get $track_y $key]
        set top [expr {[lindex $channel_y $k] + max(0, [llength [lindex $channels $k]] - 1) * $pitch}]
        set bottom [lindex $channel_y $k]
        foreach p $points {
            lassign $p px py
            if {$py > $ty} {
                set end [expr {$full ? $bottom - 0.19 : $ty - 0.19}]
            } else {
                set end [expr {$full ? $top + 0.19 : $ty + 0.19}]
            }
            rect metal1 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $end
            via1 $px $ty
            dict lappend extent $key $px
        }

        # close the notch between near vias of one net
        set xs [lsort -real [lmap p $points {lindex $p 0}]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]
            set xb [lindex $xs $i]
            if {$xb - $xa < 0.8} {
                rect metal1 $xa [expr {$ty - 0.19}] $xb [expr {$ty + 0.19}]
                rect metal2 $xa [expr {$ty - 0.19}] $xb [expr {$ty + 0.19}]
            }
        }
    }

    # pins run their track out to the box edge, ahead of the risers, which may join a track that holds a pin alone
    set pinlist {}
    foreach pin $pins {
        lassign $pin net side k
        set key $k,$net
        set ty [dict get $track_y $key]
        if {$side eq "left"} {
            dict lappend extent $key 0.0
            lappend pinlist [list $net 0.0 $ty]
        } else {
            dict lappend extent $key $width
            lappend pinlist [list $net $width $ty]
        }
    }

    # risers in the side margins
    set riser_x [dict create]
    set i 0
    foreach net $leftrisers {
        dict set riser_x left,$net [expr {$margin + $i * $riserpitch}]
        incr i
    }
    set i 0
    foreach net $rightrisers {
        dict set riser_x right,$net [expr {$width - $margin - $i * $riserpitch}]
        incr i
    }
    set riser_span [dict create]
    dict for {key xs} $extent {
        lassign [split $key ,] k net
        set ty [dict get $track_y $key]
        foreach side {left right} {
            if {[dict exists $riser_x $side,$net]} {
                set rx [dict get $riser_x $side,$net]
                set vx [expr {$side eq "left" ? $rx + 0.7 : $rx - 0.7}]
                via2 $vx $ty
                rect metal3 [expr {$rx - 0.23}] [expr {$ty - 0.2}] [expr {$vx + 0.2}] [expr {$ty + 0.2}]
                via3 $rx $ty
                dict lappend extent $key $vx
                dict lappend riser_span $side,$net $ty
            }
        }
    }
    dict for {key ys} $riser_span {
        lassign [split $key ,] side net
        set rx [dict get $riser_x $key]
        set ys [lsort -real $ys]
        if {[llength $ys] < 2} { error "$name: riser for $net reaches one channel only" }
        rect metal4 [expr {$rx - 0.25}] [expr {[lindex $ys 0] - 0.21}] [expr {$rx + 0.25}] [expr {[lindex $ys end] + 0.21}]
    }

    # rails over the tracks of nets that leave the group
    set raillist {}
    dict for {key xs} $extent {
        lassign [split $key ,] k net
        if {$net ni $rails} { continue }
        set ty [dict get $track_y $key]
        set xs [lsort -real $xs]
        set vx [expr {[lindex $xs 0] - 0.7}]
        via2 $vx $ty
        dict lappend extent $key $vx
        rect metal3 0 [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]
        lappend raillist [list $net $ty]
    }

    foreach shield $shields {
        lassign $shield net ty
        rect metal2 1.0 [expr {$ty - 0.15}] [expr {$width - 1.0}] [expr {$ty + 0.15}]
        via2 1.3 $ty
        via2 [expr {$width - 1.3}] $ty
        rect metal3 0 [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]
        lappend raillist [list $net $ty]
    }

    # tracks, checked for overlap where two nets share one
    set spans [dict create]
    dict for {key xs} $extent {
        lassign [split $key ,] k net
        set ty [dict get $track_y $key]
        set xs [lsort -real $xs]
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        if {$x0 > 0.0} { set x0 [expr {$x0 - 0.19}] }
        if {$x1 < $width} { set x1 [expr {$x1 + 0.19}] }
        rect metal2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
        dict lappend spans [format %.3f $ty] [list $x0 $x1 $net]
    }
    dict for {ty list} $spans {
        set list [lsort -real -index 0 $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            if {[lindex $list $i 0] < [lindex $list [expr {$i - 1}] 1] + 0.5} {
                error "$name: tracks of [lindex $list [expr {$i - 1}] 2] and [lindex $list $i 2] overlap at y $ty"
            }
        }
    }

    # fixed outline, so the box is exactly the group's extent
    # Track heights and the points along each track are kept for joins that a script draws.
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    save $name
    lappend groups $name
    dict set group_info $name [dict create width $width height $height pins $pinlist rails $raillist \
        tracks $track_y points $extent]
}

# Channel tracks in the order below-only, both, above-only, so that drops from
# the two sides of a channel never meet.
proc channel_tracks {rows order} {
    global devices
    set channels {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set below {}
        set above {}
        if {$k > 0} {
            foreach slot [lindex $rows [expr {$k - 1}]] {
                if {[lindex $slot 1] eq "gap"} { continue }
                lappend below [dict get [lindex $slot 3] g] [dict get [lindex $slot 3] b]
            }
        }
        if {$k < [llength $rows]} {
            foreach slot [lindex $rows $k] {
                if {[lindex $slot 1] eq "gap"} { continue }
                set above [concat $above [dict get [lindex $slot 3] sd]]
            }
        }
        set tracks {}
        foreach net $order {
            if {$net in $below && $net ni $above} { lappend tracks [list $net] }
        }
        foreach net $order {
            if {$net in $below && $net in $above} { lappend tracks [list $net] }
        }
        foreach net $order {
            if {$net ni $below && $net in $above} { lappend tracks [list $net] }
        }
        lappend channels $tracks
    }
    return $channels
}

# Files for the placer and the assembly

proc read_bend {} {
    global layoutdir
    set handle [open $layoutdir/bend.txt]
    set bend ""
    foreach line [split [read $handle] "\n"] {
        regexp {^bend_um\s*=\s*(\S+)} $line -> bend
    }
    close $handle
    if {$bend eq ""} { error "no bend_um in layout/bend.txt" }
    return $bend
}

# Every group is centred. chains gives each paired net's groups in route order, and corepins
# the pins on the outline as {net x y}; a net's outline pin starts its chain.
proc write_groups_file {path title outline pairs chains corepins} {
    global groups group_info grid spacing routewidth
    set handle [open $path w]
    puts $handle "# $title"
    puts $handle [format "outline %.2f %.2f" {*}$outline]
    puts $handle "grid $grid"
    puts $handle "spacing $spacing"
    puts $handle "width $routewidth"
    puts $handle "bend [read_bend]"
    foreach name $groups {
        puts $handle [format "group %s %.2f %.2f" $name [dict get $group_info $name width] [dict get $group_info $name height]]
    }
    foreach name $groups { puts $handle "centre $name" }
    foreach {first second} $pairs { puts $handle "pair $first $second" }
    dict for {net order} $chains {
        foreach pin $corepins {
            lassign $pin pnet px py
            if {$pnet eq $net} { puts $handle [format "pin core %s %.2f %.2f" $net $px $py] }
        }
        foreach name $order {
            foreach pin [dict get $group_info $name pins] {
                lassign $pin pnet px py
                if {$pnet eq $net} { puts $handle [format "pin %s %s %.2f %.2f" $name $net $px $py] }
            }
        }
    }
    close $handle
}

# met3 rails of every group, for the plain nets of the assembly
proc write_rails {path} {
    global groups group_info
    set handle [open $path w]
    puts $handle "# met3 rails of each group, from box edge to box edge: group net y"
    foreach name $groups {
        foreach rail [dict get $group_info $name rails] {
            puts $handle [format "%s %s %.3f" $name {*}$rail]
        }
    }
    close $handle
}
