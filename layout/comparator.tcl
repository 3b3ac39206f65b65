# Comparator: StrongARM, SR latch and evaluation logic as one mirrored group

set layoutdir [file dirname [file normalize [info script]]]
set build [file dirname $layoutdir]/build/layout/comparator
file mkdir $build
cd $build
snap internal

source [file join $layoutdir groupkit.tcl]

# devices and tracks closer than in OTA1, to keep the latch's nodes short
set gap 0.8
set pitch 0.8

proc port_label {name layer x y index} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $index
}

# Devices

mos_cell comparator_pair_unit nfet 1.5 1 1
mos_cell comparator_tail_unit nfet 1 0.15 1
mos_cell comparator_n_latch nfet 1 0.15 1
mos_cell comparator_p_latch pfet 1 0.15 1
mos_cell comparator_p_precharge pfet 0.5 0.15 1
mos_cell comparator_n_small nfet 0.42 0.15 1
mos_cell comparator_p_small pfet 0.42 0.15 1
mos_cell comparator_p_gate pfet 0.84 0.15 1
mos_cell comparator_p_hold pfet 1.5 0.15 1
mos_cell comparator_p_eval pfet 4 0.15 1

# Rows, bottom up. The set side is on the left and the reset side is its mirror image on the
# right, so that setb, set and qb run exactly as resetb, reset and q do. The input pair is
# common centroid (inp outside, inn inside) about the tail's two halves, between two dummies,
# with the drains of each pair of neighbours facing each other.

set rows {
    {
        {XMD1 comparator_pair_unit 0 {g vss sd {vss vss} b vss}}
        {XMinp_1 comparator_pair_unit 0 {g inp sd {tail xp} b vss}}
        {XMinn_1 comparator_pair_unit 0 {g inn sd {xn tail} b vss}}
        {XMtail_1 comparator_tail_unit 0 {g eval sd {tail vss} b vss}}
        {XMtail_2 comparator_tail_unit 1 {g eval sd {tail vss} b vss}}
        {XMinn_2 comparator_pair_unit 1 {g inn sd {xn tail} b vss}}
        {XMinp_2 comparator_pair_unit 1 {g inp sd {tail xp} b vss}}
        {XMD2 comparator_pair_unit 1 {g vss sd {vss vss} b vss}}
    }
    {
        {XMpre_xp comparator_p_small 0 {g eval sd {vdd xp} b vdd}}
        {XMnx_set comparator_n_latch 0 {g resetb sd {xp setb} b vss}}
        {XMnx_reset comparator_n_latch 1 {g setb sd {xn resetb} b vss}}
        {XMpre_xn comparator_p_small 1 {g eval sd {vdd xn} b vdd}}
    }
    {
        {XMpre_setb comparator_p_precharge 0 {g eval sd {vdd setb} b vdd}}
        {XMsetp comparator_p_small 0 {g setb sd {vdd set} b vdd}}
        {XMsetn comparator_n_small 0 {g setb sd {vss set} b vss}}
        {XMpx_set comparator_p_latch 0 {g resetb sd {vdd setb} b vdd}}
        {- gap 1.6 {}}
        {XMpx_reset comparator_p_latch 1 {g setb sd {vdd resetb} b vdd}}
        {XMresetn comparator_n_small 1 {g resetb sd {vss reset} b vss}}
        {XMresetp comparator_p_small 1 {g resetb sd {vdd reset} b vdd}}
        {XMpre_resetb comparator_p_precharge 1 {g eval sd {vdd resetb} b vdd}}
    }
    {
        {XManyn1 comparator_n_small 0 {g set sd {vss any} b vss}}
        {XManyp1 comparator_p_gate 0 {g set sd {vdd anymid} b vdd}}
        {XMqb1 comparator_p_hold 0 {g set sd {vdd qbtop} b vdd}}
        {XMqb3 comparator_n_small 0 {g set sd {vss qb} b vss}}
        {XMqb2 comparator_p_hold 0 {g q sd {qbtop qb} b vdd}}
        {XMqb4 comparator_n_small 0 {g q sd {vss qb} b vss}}
        {XMq4 comparator_n_small 1 {g qb sd {vss q} b vss}}
        {XMq2 comparator_p_hold 1 {g qb sd {qtop q} b vdd}}
        {XMq3 comparator_n_small 1 {g reset sd {vss q} b vss}}
        {XMq1 comparator_p_hold 1 {g reset sd {vdd qtop} b vdd}}
        {XManyp2 comparator_p_gate 1 {g reset sd {any anymid} b vdd}}
        {XManyn2 comparator_n_small 1 {g reset sd {vss any} b vss}}
    }
    {
        {XMdonep1 comparator_p_small 0 {g any sd {vdd done} b vdd}}
        {XMdonen1 comparator_n_small 0 {g any sd {donemid done} b vss}}
        {XMdonen2 comparator_n_small 0 {g doneb sd {vss donemid} b vss}}
        {XMdonep2 comparator_p_small 0 {g doneb sd {vdd done} b vdd}}
        {XMdonebp2 comparator_p_small 1 {g done sd {vdd doneb} b vdd}}
        {XMdonebn2 comparator_n_small 1 {g done sd {vss donebmid} b vss}}
        {XMdonebn1 comparator_n_small 1 {g strobe sd {donebmid doneb} b vss}}
        {XMdonebp1 comparator_p_small 1 {g strobe sd {vdd doneb} b vdd}}
    }
    {
        {XMevaln1 comparator_n_latch 0 {g strobeb sd {vss eval} b vss}}
        {XMevalp1 comparator_p_eval 0 {g strobeb sd {vdd evalmid} b vdd}}
        {XMstbn comparator_n_small 0 {g strobe sd {vss strobeb} b vss}}
        {XMstbp comparator_p_gate 1 {g strobe sd {vdd strobeb} b vdd}}
        {XMevalp2 comparator_p_eval 1 {g done sd {eval evalmid} b vdd}}
        {XMevaln2 comparator_n_latch 1 {g done sd {vss eval} b vss}}
    }
}

# Channels, bottom up. The two nets of a mirror pair share a track where each stays on its own
# half, and take tracks of their own only where they cross, side by side between shields. The
# offset moves by 4 to 9 mV for each femtofarad of imbalance on setb or xp, and their wiring
# sets the decision time, so the latch nets are joined between channels by short met4 straps
# inside the rows rather than by risers in the margins.

set channels {
    {{vss} {tail} {=vss} {xp} {xn} {=vss}}
    {{vss} {inp} {inn} {eval} {xp xn} {setb resetb} {vdd}}
    {{eval} {vss} {=vss} {setb} {resetb} {=vss} {vdd} {set reset}}
    {{eval} {=vss} {setb} {resetb} {=vss} {vdd} {vss} {qb q} {qbtop qtop} {any} {anymid}}
    {{set reset} {q} {qb} {vdd} {vss} {done doneb} {donemid donebmid}}
    {{any} {doneb} {done} {strobe} {vdd} {vss} {eval} {evalmid} {strobeb}}
    {{strobeb} {strobe} {done} {vdd} {vss}}
}

set risers {
    left {any done strobe}
    right {doneb strobeb}
}
build_group comparator_core $rows $channels {
    {inp left 1} {inp right 1} {inn left 1} {inn right 1}
} {vss vdd} $risers

# Top cell: the group, with its supply rails joined by met4 trunks on both sides

set core [dict get $group_info comparator_core]
set width [dict get $core width]
set height [dict get $core height]
set axis [expr {$width / 2.0}]

file delete -force comparator.mag
load comparator
box 0 0 0 0
getcell comparator_core child 0 0 parent 0 0

set trunk_x [dict create vss -2.0 vdd -3.2]
set span [dict create]
foreach rail [dict get $core rails] {
    lassign $rail net y
    set left [dict get $trunk_x $net]
    set right [expr {$width - $left}]
    rect metal3 [expr {$left - 0.23}] [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
    rect metal3 $width [expr {$y - 0.2}] [expr {$right + 0.23}] [expr {$y + 0.2}]
    via3 $left $y
    via3 $right $y
    dict lappend span $net $y
}
dict for {net ys} $span {
    set ys [lsort -real $ys]
    set left [dict get $trunk_x $net]
    foreach x [list $left [expr {$width - $left}]] {
        rect metal4 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.25}]
    }
}

# Neighbouring PMOS wells in a row are closer than the well spacing, so they are merged

set wells {}
set handle [open comparator_core.mag]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^use (\S+)} $line -> cell]} { continue }
    if {[regexp {^transform (\S+) 0 (\S+) 0 1 (\S+)} $line -> sign dx dy] && [string match *_p_* $cell]} {
        lassign [bbox_of [dict get [read_mag $cell] nwell]] a b c d
        set x0 [expr {$sign > 0 ? [um $dx] + $a : [um $dx] - $c}]
        set x1 [expr {$sign > 0 ? [um $dx] + $c : [um $dx] - $a}]
        lappend wells [list $x0 [expr {[um $dy] + $b}] $x1 [expr {[um $dy] + $d}]]
    }
}
close $handle
set wells [lsort -real -index 0 $wells]
foreach first $wells {
    foreach second $wells {
        lassign $first a b c d
        lassign $second e f g h
        if {abs($b - $f) < 0.01 && $e > $c && $e - $c < 1.27} {
            rect nwell $c [expr {max($b, $f)}] $e [expr {min($d, $h)}]
        }
    }
}

# Straps: a met4 line at x over the tracks of net in the given channels and the heights in
# reach, each track lengthened to x where it stops short

proc points {channel net} {
    return [lsort -real [dict get $::core points $channel,$net]]
}

proc strap {net x channels {reach {}}} {
    set ys $reach
    foreach k $channels {
        set y [dict get $::core tracks $k,$net]
        set xs [points $k $net]
        if {$x < [lindex $xs 0]} { rect metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}] }
        if {$x > [lindex $xs end]} { rect metal2 [lindex $xs end] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}] }
        foreach point $xs {
            if {abs($point - $x) < 0.8} {
                rect metal2 [expr {min($point, $x)}] [expr {$y - 0.23}] [expr {max($point, $x)}] [expr {$y + 0.23}]
            }
        }
        via2 $x $y
        via3 $x $y
        square metal3 $x $y 0.5
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.21}] [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.21}]
}

proc mirror {x} { return [expr {$::width - $x}] }

# met1 drops of net in a channel on one side of the axis, lengthened to y
proc lengthen {channel net side y} {
    set ty [dict get $::core tracks $channel,$net]
    foreach x [points $channel $net] {
        if {($side eq "left") == ($x < $::axis)} {
            rect metal1 [expr {$x - 0.07}] $ty [expr {$x + 0.07}] $y
        }
    }
}

# xp between its two drops in the latch row, setb beside the drain of XMnx_set
set xs [points 1 xp]
set x_xp [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
set x_setb [expr {[lindex [points 1 setb] 0] - 0.6}]

# Where the two nets of a pair cross on tracks of their own (xp below xn in channel 0, setb
# below resetb in channels 2 and 3), every drop and strap of either net is drawn over both
# tracks, so that neither net has the longer wires. The lower track alone gave its net
# 0.25 fF more, or 2.5 mV of offset.

set low [dict get $core tracks 0,xp]
lengthen 0 xn left $low
lengthen 0 xn right $low
set below [dict get $core tracks 2,setb]
set above [dict get $core tracks 2,resetb]
lengthen 2 resetb right $below
lengthen 2 setb right $above
set top [dict get $core tracks 3,resetb]
lengthen 3 setb left $top
lengthen 3 setb right $top

strap xp $x_xp {0 1}
strap xn [mirror $x_xp] {0 1} $low
strap setb $x_setb {1 2 3} $top
strap resetb [mirror $x_setb] {1 2 3}
strap eval $axis {1 2 3 5}

# set and reset between the two gates that each drives in the SR latch, q and qb between
# the two drains of each nearest the axis
set xs [points 4 set]
set x_set [expr {([lindex $xs end-1] + [lindex $xs end]) / 2.0}]
strap set $x_set {2 4}
strap reset [mirror $x_set] {2 4}
set xs [points 3 q]
set x_q [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
strap q $x_q {3 4}
strap qb [mirror $x_q] {3 4}

# xn drains from the inner units of the pair and xp from the outer ones; the xn track runs
# as far as the xp track, so the two carry the same wire
set xs [points 0 xp]
set y [dict get $core tracks 0,xn]
rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.15}]

# Ports in the order of the subcircuit, on met4 trunks and risers, or on met2 pins at the edge

set index 1
foreach {net layer where} {
    vdd metal4 trunk vss metal4 trunk inp metal2 pin inn metal2 pin
    strobe metal4 left q metal4 strap qb metal4 strap
} {
    switch $where {
        trunk {
            set x [dict get $trunk_x $net]
            set y [lindex [lsort -real [dict get $span $net]] 0]
        }
        pin {
            set edge [expr {$net eq "inp" ? 0.0 : $width}]
            set y ""
            foreach pin [dict get $core pins] {
                lassign $pin name px py
                if {$name eq $net && $px == $edge} { lassign [list $px $py] x y }
            }
        }
        strap {
            set x [expr {$net eq "q" ? $x_q : [mirror $x_q]}]
            set y [expr {([dict get $core tracks 3,$net] + [dict get $core tracks 4,$net]) / 2.0}]
        }
        default {
            set i [lsearch [dict get $risers $where] $net]
            set x [expr {$where eq "left" ? $margin + $i * $riserpitch : $width - $margin - $i * $riserpitch}]
            set y ""
            foreach r [dict get [read_mag comparator_core] metal4] {
                lassign $r x0 y0 x1 y1
                if {abs(($x0 + $x1) / 2.0 - $x) < 0.01} { set y [expr {($y0 + $y1) / 2.0}] }
            }
        }
    }
    if {$y eq ""} { error "no place for the label of port $net" }
    square $layer $x $y 0.3
    port_label $net $layer $x $y $index
    incr index
}

select top cell
save comparator
gds write ../comparator.gds
quit -noprompt
