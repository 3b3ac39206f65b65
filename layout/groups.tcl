# Device groups of OTA1 as Magic cells, and the groups file for the placer

set layoutdir [file dirname [file normalize [info script]]]
set root [file dirname $layoutdir]
set build $root/build/layout
file mkdir $build
cd $build
snap internal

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
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    save $name
    lappend groups $name
    dict set group_info $name [dict create width $width height $height pins $pinlist rails $raillist]
}

# Devices of the core

mos_cell input_unit pfet 25 1 4
mos_cell tail_source pfet 8.335 2 12
mos_cell fold_source nfet 19.25 16 4
mos_cell n_cascode nfet 20 0.5 1
mos_cell p_cascode pfet 20 0.5 2
mos_cell p_source pfet 12.5 10 5
mos_cell n_switch nfet 0.42 0.15 1
mos_cell p_inverter pfet 0.84 0.15 1
mos_cell p_switch pfet 0.42 0.15 1
mos_cell n_pass nfet 2 0.15 1
mos_cell fold_switch nfet 4 0.15 1
mos_cell gate_switch nfet 3 0.15 1
mos_cell p_pass pfet 2 0.15 1
mos_cell dac_bias pfet 1 4 1
mos_cell dac_unit nfet 1 8 1
cap_cell load_cap 20 20
cap_cell sense_cap 7 7
cap_cell refresh_cap 10 10

# Input pair, common centroid ABBABAAB between two dummies; A is XM2 (g2, foldp), B is XM1 (g1, foldn)

set a_unit {g g2 sd {tail foldp} b tail}
set b_unit {g g1 sd {tail foldn} b tail}
set dummy_unit {g tail sd {tail tail} b tail}
set pattern {a b b a b a a b}
set count [dict create a 0 b 0]
set row [list [list XMD1 input_unit 0 $dummy_unit]]
set position 0
foreach side $pattern {
    dict incr count $side
    set device [expr {$side eq "a" ? "XM2_[dict get $count a]" : "XM1_[dict get $count b]"}]
    lappend row [list $device input_unit [expr {$position >= 4}] [set ${side}_unit]]
    incr position
}
lappend row [list XMD2 input_unit 1 $dummy_unit]
build_group pair [list $row] {
    {{=tail} {foldp} {=tail} {foldn} {tail}}
    {{tail} {g2} {=tail} {g1} {=tail}}
} {
    {foldp left 0} {foldn right 0} {g2 left 1} {g1 right 1}
} {tail} {left {} right {}} 1

# Choppers, each row mirrored about the pair's axis so that the two switches of one state face
# each other. The gate nets cross between the halves and the inputs stay on their own, because
# the gates carry the pair and the inputs little else. Each crossing net has vss shields above
# and below, so both see the same neighbours, and two shields under the input track keep the
# pins on each side a wire's spacing apart.

build_group inchop {
    {
        {XM71 gate_switch 0 {g cha sd {g2 inn} b vss}}
        {XM72 gate_switch 0 {g chb sd {inn g1} b vss}}
        {XM73 gate_switch 1 {g chb sd {inp g2} b vss}}
        {XM70 gate_switch 1 {g cha sd {g1 inp} b vss}}
    }
} {
    {{=vss} {g2} {=vss} {g1} {=vss} {=vss} {inn inp}}
    {{vss} {cha} {chb}}
} {
    {g2 left 0} {g1 right 0} {inn left 0} {inp right 0}
} {vss cha chb} {left {} right {}}

# The folding nodes cross in the same way, and the cascode sources stay on their own halves.
# On each side the folding node's pin is above the cascode source's, as it is on the NMOS stack,
# so that the routes of the two nets nest.

build_group outchop {
    {
        {XM74 fold_switch 0 {g cha sd {foldp srcp} b vss}}
        {XM77 fold_switch 0 {g chb sd {srcp foldn} b vss}}
        {XM76 fold_switch 1 {g chb sd {srcn foldp} b vss}}
        {XM75 fold_switch 1 {g cha sd {foldn srcn} b vss}}
    }
} {
    {{srcp srcn} {=vss} {=vss} {foldp} {=vss} {foldn} {=vss}}
    {{vss} {cha} {chb}}
} {
    {foldp left 0} {foldn right 0} {srcp left 0} {srcn right 0}
} {vss cha chb} {left {} right {}}

# Tail

build_group tail {
    {{XM3 tail_source 0 {g cmc sd {vdd tail} b vdd}}}
} {
    {{vdd} {tail}}
    {{vdd} {cmc}}
} {} {vdd tail cmc} {left {} right {}}

# Folding sources under the NMOS cascodes
# Empty tracks keep the pins on each side a wire's spacing apart.

build_group nstack {
    {{XM4 fold_source 0 {g vbn sd {vss foldp} b vss}} {XM5 fold_source 1 {g vbn sd {vss foldn} b vss}}}
    {{XM6 n_cascode 0 {g vbnc sd {srcp outp} b vss}} {XM7 n_cascode 1 {g vbnc sd {srcn outn} b vss}}}
} {
    {{vss} {foldp foldn}}
    {{outp outn} {vss} {vbn} {foldp foldn} {} {} {srcp srcn}}
    {{vss} {vbnc}}
} {
    {foldp left 1} {foldn right 1} {srcp left 1} {srcn right 1} {outp left 1} {outn right 1}
} {vss vbn vbnc} {left {foldp} right {foldn}}

# Output sources under the PMOS cascodes, four units a side, cross-coupled

set rows {}
for {set k 1} {$k <= 4} {incr k} {
    set left [list XM10_$k p_source 0 {g vbp sd {vdd topp} b vdd}]
    set right [list XM11_$k p_source 1 {g vbp sd {vdd topn} b vdd}]
    if {$k % 2 == 0} {
        set left [list XM11_$k p_source 0 {g vbp sd {vdd topn} b vdd}]
        set right [list XM10_$k p_source 1 {g vbp sd {vdd topp} b vdd}]
    }
    lappend rows [list $left $right]
}
lappend rows {{XM8 p_cascode 0 {g vbpc sd {topp outp} b vdd}} {XM9 p_cascode 1 {g vbpc sd {topn outn} b vdd}}}
set channels [list {{vdd} {topp} {topn}}]
for {set k 1} {$k < 4} {incr k} {
    lappend channels {{vbp} {vdd} {topp} {topn}}
}
lappend channels {{vdd} {vbp} {outp outn} {topp topn}} {{vdd} {vbpc}}

build_group pstack $rows $channels {
    {outp left 4} {outn right 4}
} {vdd vbp vbpc} {left {topp} right {topn}}

# CMFB switches, clock inverters and the capacitors, mirrored about the centre

build_group cmfb {
    {
        {XM16 n_pass 0 {g phi1 sd {vcmo rfpt} b vss}}
        {XM18 n_switch 0 {g phi1 sd {vbp rfpb} b vss}}
        {XM24 n_pass 0 {g phi2 sd {outp rfpt} b vss}}
        {XM26 n_switch 0 {g phi2 sd {cmc rfpb} b vss}}
        {XM12 n_switch 0 {g phi1 sd {vss phi1b} b vss}}
        {XM14 n_switch 1 {g phi2 sd {vss phi2b} b vss}}
        {XM30 n_switch 1 {g phi2 sd {cmc rfnb} b vss}}
        {XM28 n_pass 1 {g phi2 sd {outn rfnt} b vss}}
        {XM22 n_switch 1 {g phi1 sd {vbp rfnb} b vss}}
        {XM20 n_pass 1 {g phi1 sd {vcmo rfnt} b vss}}
    }
    {
        {XM17 p_pass 0 {g phi1b sd {vcmo rfpt} b vdd}}
        {XM19 p_switch 0 {g phi1b sd {vbp rfpb} b vdd}}
        {XM25 p_pass 0 {g phi2b sd {outp rfpt} b vdd}}
        {XM27 p_switch 0 {g phi2b sd {cmc rfpb} b vdd}}
        {XM13 p_inverter 0 {g phi1 sd {vdd phi1b} b vdd}}
        {XM15 p_inverter 1 {g phi2 sd {vdd phi2b} b vdd}}
        {XM31 p_switch 1 {g phi2b sd {cmc rfnb} b vdd}}
        {XM29 p_pass 1 {g phi2b sd {outn rfnt} b vdd}}
        {XM23 p_switch 1 {g phi1b sd {vbp rfnb} b vdd}}
        {XM21 p_pass 1 {g phi1b sd {vcmo rfnt} b vdd}}
    }
    {
        {XC1 load_cap 0 {top outp bottom vss}}
        {XC3 sense_cap 0 {top outp bottom cmc}}
        {XC5 refresh_cap 0 {top rfpt bottom rfpb}}
        {XC6 refresh_cap 1 {top rfnt bottom rfnb}}
        {XC4 sense_cap 1 {top outn bottom cmc}}
        {XC2 load_cap 1 {top outn bottom vss}}
    }
} {
    {{vss} {phi1b} {phi2b} {vcmo} {vbp} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {{vss} {phi1} {phi2} {vdd} {phi1b} {phi2b} {vcmo} {vbp} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {{vdd} {phi1} {phi2} {phi1b} {phi2b} {vss} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {}
} {
    {outp left 2} {outn right 2}
} {vss vdd vcmo vbp cmc phi1 phi2} {left {outp rfpt rfpb phi1b} right {outn rfnt rfnb phi2b}}

# Trim DAC: steering switches, trim inverters and bias, then the unit array

set switches {}
foreach bit {0 1 2 3 4 5} device {XM48 XM51 XM54 XM57 XM60 XM63} {
    lappend switches [list $device n_switch 0 [list g trim${bit}b sd [list foldp cell$bit] b vss]]
}
lappend switches {XM66 n_switch 0 {g vdd sd {foldp cellc} b vss}}
lappend switches {XM68 n_switch 0 {g trim_half sd {foldp cellh} b vss}}
lappend switches {XM69 n_switch 1 {g vss sd {foldn cellh} b vss}}
lappend switches {XM65 n_switch 1 {g vss sd {foldn cellc} b vss}}
foreach bit {5 4 3 2 1 0} device {XM62 XM59 XM56 XM53 XM50 XM47} {
    lappend switches [list $device n_switch 1 [list g trim$bit sd [list foldn cell$bit] b vss]]
}

set inverters {{- gap 3.51 {}}}
foreach bit {0 1 2 3 4 5} {
    set n [expr {34 + 2 * $bit}]
    lappend inverters [list XM$n n_switch 0 [list g trim$bit sd [list vss trim${bit}b] b vss]]
    lappend inverters [list XM[expr {$n + 1}] p_inverter 0 [list g trim$bit sd [list vdd trim${bit}b] b vdd]]
}

set units {}
foreach {device count net} {XM61 32 cell5 XM58 16 cell4 XM55 8 cell3 XM52 4 cell2 XM49 2 cell1} {
    for {set i 1} {$i <= $count} {incr i} {
        lappend units [list ${device}_$i dac_unit 0 [list g dacb sd [list vss $net] b vss]]
    }
}
lappend units {XM46 dac_unit 0 {g dacb sd {vss cell0} b vss}}
lappend units {XM64 dac_unit 0 {g dacb sd {vss cellc} b vss}}
lappend units {XM67 dac_unit 0 {g dacb sd {vss cellh} b vss}}
for {set i 1} {$i <= 9} {incr i} {
    lappend units [list XM33_$i dac_unit 0 {g dacb sd {vss dacb} b vss}]
}
lappend units {XM32 dac_bias 0 {g vbp sd {vdd dacb} b vdd}}

set dacrows [list $switches $inverters]
set perrow 13
for {set i 0} {$i < [llength $units]} {incr i $perrow} {
    lappend dacrows [lrange $units $i [expr {$i + $perrow - 1}]]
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

set order {vbp trim0 trim1 trim2 trim3 trim4 trim5 trim_half vss vdd trim0b trim1b trim2b trim3b trim4b trim5b dacb
    cell0 cell1 cell2 cell3 cell4 cell5 cellc cellh foldp}
set dacchannels [channel_tracks $dacrows $order]
# the folding nodes share one track below the steering switches
lset dacchannels 0 [lmap entry [lindex $dacchannels 0] {expr {$entry eq "foldp" ? {foldp foldn} : $entry}}]

build_group dac $dacrows $dacchannels {
    {foldp left 0} {foldn right 0}
} {vss vdd vbp trim0 trim1 trim2 trim3 trim4 trim5 trim_half} \
    {left {cell0 cell1 cell2 cell3 cell4 cell5 cellc cellh dacb}
     right {cell0 cell1 cell2 cell3 cell4 cell5 cellc cellh dacb}}

# Groups file

set handle [open $layoutdir/bend.txt]
set bend ""
foreach line [split [read $handle] "\n"] {
    regexp {^bend_um\s*=\s*(\S+)} $line -> bend
}
close $handle
if {$bend eq ""} { error "no bend_um in layout/bend.txt" }

# Side strips carry the paired routes, and the stack needs room between its groups.
set widest 0
set stack 0
foreach name $groups {
    set widest [expr {max($widest, [dict get $group_info $name width])}]
    set stack [expr {$stack + [dict get $group_info $name height]}]
}
set side 24.0
set outline_w [snapup [expr {$widest + 2 * $side}] 0.1]
set outline_h [snapup [expr {$stack + ([llength $groups] + 2) * 6.0 + 12.0}] 0.1]

set handle [open $build/ota1_groups.txt w]
puts $handle "# OTA1 device groups, written by layout/groups.tcl"
puts $handle [format "outline %.2f %.2f" $outline_w $outline_h]
puts $handle "grid $grid"
puts $handle "spacing $spacing"
puts $handle "width $routewidth"
puts $handle "bend $bend"
foreach name $groups {
    puts $handle [format "group %s %.2f %.2f" $name [dict get $group_info $name width] [dict get $group_info $name height]]
}
foreach name $groups { puts $handle "centre $name" }
foreach {first second} {inp inn g1 g2 foldp foldn srcp srcn outp outn} { puts $handle "pair $first $second" }

# chain order of each paired net
set chop_w [dict get $group_info inchop width]
set inlet [snapup [expr {$chop_w / 2.0 + 6.0}] 0.1]
puts $handle [format "pin core inn %.2f %.2f" [expr {$outline_w / 2.0 - $inlet}] $outline_h]
puts $handle [format "pin core inp %.2f %.2f" [expr {$outline_w / 2.0 + $inlet}] $outline_h]
foreach {net order} {
    inn inchop inp inchop g2 {inchop pair} g1 {inchop pair}
    foldp {pair dac outchop nstack} foldn {pair dac outchop nstack}
    srcp {outchop nstack} srcn {outchop nstack}
    outp {nstack pstack cmfb} outn {nstack pstack cmfb}
} {
    foreach name $order {
        foreach pin [dict get $group_info $name pins] {
            lassign $pin pnet px py
            if {$pnet eq $net} {
                puts $handle [format "pin %s %s %.2f %.2f" $name $net $px $py]
            }
        }
    }
}
close $handle

# Rails for the plain routing in layout/ota1.tcl
set handle [open $build/ota1_rails.txt w]
puts $handle "# met3 rails of each group, from box edge to box edge: group net y"
foreach name $groups {
    foreach rail [dict get $group_info $name rails] {
        puts $handle [format "%s %s %.3f" $name {*}$rail]
    }
}
close $handle

quit -noprompt
