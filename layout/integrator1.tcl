# Integrator 1: Cs1 and Cf1 in one common-centroid array over a mirrored switch row

set layoutdir [file dirname [file normalize [info script]]]
set build [file dirname $layoutdir]/build/layout
file mkdir $build/integrator1
cd $build/integrator1
snap internal

source [file join $layoutdir groupkit.tcl]

# Devices

mos_cell integrator1_nfet1 nfet 1 0.15 1
mos_cell integrator1_nfet2 nfet 2 0.15 1
mos_cell integrator1_nfet3 nfet 3 0.15 1
mos_cell integrator1_nfet4 nfet 4 0.15 1
mos_cell integrator1_pfet2 pfet 2 0.15 1
mos_cell integrator1_pfet4 pfet 4 0.15 1
mos_cell integrator1_pfet6 pfet 6 0.15 1
mos_cell integrator1_inverter_n nfet 0.42 0.15 1
mos_cell integrator1_inverter_p pfet 0.84 0.15 1
cap_cell integrator1_unit 22.21 22.21

# Capacitor array, bottom row first: P and N are Cf1 of each side, a and b are Cs1. Both
# Cs1 sets sit in the middle, and every set maps onto itself when turned by 180 degrees.

set pattern {
    {P N P N P N P N}
    {N P N b a P N P}
    {P N b a a b N P}
    {P N P a b N P N}
    {N P N P N P N P}
}
set units {
    P {XCf1p fp outp} N {XCf1n fn outn}
    a {XCs1p sp bp} b {XCs1n sn bn}
}

set columns [llength [lindex $pattern 0]]
set count [dict create]
set places [dict create]
for {set r 0} {$r < [llength $pattern]} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set kind [lindex $pattern $r $c]
        dict incr count $kind
        dict lappend places $kind [list $r $c]
    }
}

# each set's centroid must be the array's centre
set centre_r [expr {([llength $pattern] - 1) / 2.0}]
set centre_c [expr {($columns - 1) / 2.0}]
dict for {kind cells} $places {
    set sr 0.0; set sc 0.0
    foreach cell $cells { set sr [expr {$sr + [lindex $cell 0]}]; set sc [expr {$sc + [lindex $cell 1]}] }
    set n [llength $cells]
    if {abs($sr / $n - $centre_r) > 1e-9 || abs($sc / $n - $centre_c) > 1e-9} {
        error "capacitor set $kind is not centred"
    }
}
foreach {kind want} {P 16 N 16 a 4 b 4} {
    if {[dict get $count $kind] != $want} { error "capacitor set $kind has [dict get $count $kind] units" }
}

set dummy {top vss bottom vss}
set dummies 0
proc dummy_slot {} {
    global dummies dummy
    incr dummies
    return [list XCdummy$dummies integrator1_unit 0 $dummy]
}
proc dummy_row {} {
    global columns
    set row {}
    for {set c 0} {$c < $columns + 2} {incr c} { lappend row [dummy_slot] }
    return $row
}

set caprows [list [dummy_row]]
set index [dict create]
foreach line $pattern {
    set row [list [dummy_slot]]
    foreach kind $line {
        lassign [dict get $units $kind] name top bottom
        dict incr index $kind
        lappend row [list $name[dict get $index $kind] integrator1_unit 0 [list top $top bottom $bottom]]
    }
    lappend row [dummy_slot]
    lappend caprows $row
}
lappend caprows [dummy_row]

# Switch row: the p side's switches on the left, the n side's mirrored on the right, and the
# output shorts and control inverters between them

set left {
    {XM6p integrator1_nfet2 {g dacn sd {vrefn bp} b vss}}
    {XM5p integrator1_pfet4 {g dacpb sd {vrefp bp} b vdd}}
    {XM3p integrator1_pfet6 {g s1db sd {inp bp} b vdd}}
    {XM2p integrator1_nfet3 {g s1d sd {inp bp} b vss}}
    {XM1p integrator1_nfet2 {g s1 sd {vcmi sp} b vss}}
    {XM4p integrator1_nfet2 {g s2 sd {xn sp} b vss}}
    {XM8n integrator1_nfet1 {g cal sd {vcmi xn} b vss}}
    {XM7p integrator1_nfet4 {g calb sd {xn fp} b vss}}
    {XM9p integrator1_nfet1 {g int_reset sd {vcmi fp} b vss}}
}
set mirror {
    bp bn sp sn fp fn xn xp inp inn dacn dacp dacpb dacnb
    XM1p XM1n XM2p XM2n XM3p XM3n XM4p XM4n XM5p XM5n XM6p XM6n XM7p XM7n XM8n XM8p XM9p XM9n
}
proc mirrored {words} {
    global mirror
    lmap word $words {
        if {[llength $word] > 1} { mirrored $word } elseif {[dict exists $mirror $word]} { dict get $mirror $word } else { set word }
    }
}
set middle {
    {XM14 integrator1_inverter_n 0 {g cal sd {vss calb} b vss}}
    {XM15 integrator1_inverter_p 0 {g cal sd {vdd calb} b vdd}}
    {XM18 integrator1_inverter_n 0 {g int_reset sd {vss int_resetb} b vss}}
    {XM19 integrator1_inverter_p 0 {g int_reset sd {vdd int_resetb} b vdd}}
    {XM10 integrator1_nfet1 0 {g ota_reset sd {outp outn} b vss}}
    {XM12 integrator1_nfet1 0 {g int_reset sd {outp outn} b vss}}
    {XM13 integrator1_pfet2 0 {g int_resetb sd {outp outn} b vdd}}
    {XM11 integrator1_pfet2 0 {g ota_resetb sd {outp outn} b vdd}}
    {XM17 integrator1_inverter_p 0 {g ota_reset sd {vdd ota_resetb} b vdd}}
    {XM16 integrator1_inverter_n 0 {g ota_reset sd {vss ota_resetb} b vss}}
}

set switches {}
foreach slot $left {
    lassign $slot name cell nets
    lappend switches [list $name $cell 0 $nets]
}
set switches [concat $switches $middle]
foreach slot [lreverse $left] {
    lassign $slot name cell nets
    lappend switches [list [mirrored $name] $cell 1 [mirrored $nets]]
}

# The gap moves the row off the dummies' drops to the vss track in channel 1, where a body
# drop and a dummy's drop of the same net must not land closer than a via's spacing.
lappend switches {- gap 0.6 {}}

# Channels, bottom track first. Channel 0 takes the switches' sources and drains, channel 1
# their gates and bodies with the bottom dummies, and channel k+1 the terminals of cap row k.
# Coupling between the two plates of one capacitor adds to it, and coupling from a summing node
# to the other side's output takes from Cf1. In the rows with Cs1 no track lies beside the other
# plate of its own capacitor. The rows of Cf1 alone have too few nets for that, so each side's
# pair lies together in the same way, where it moves a1 a quarter as much.

set switch_channel {
    {vss} {vdd} {outp} {outn} {ota_resetb} {int_resetb} {calb} {vrefn} {vrefp}
    {inp inn} {bp bn} {vcmi} {xn xp} {sp sn} {fp fn}
}
set gate_channel {
    {dacn dacp} {dacpb dacnb} {s1db} {s1d} {s1} {s2} {cal} {calb} {int_reset} {int_resetb}
    {ota_reset} {ota_resetb} {vdd} {vss}
}
set cs_order {vss outp bp fp sp sn fn bn outn}
set cf_order {vss outp fp fn outn}

set channels [list $switch_channel $gate_channel]
foreach row [lrange $caprows 1 end] {
    set present {}
    foreach slot $row {
        set nets [lindex $slot 3]
        lappend present [dict get $nets top] [dict get $nets bottom]
    }
    set order [expr {"sp" in $present ? $cs_order : $cf_order}]
    set tracks {}
    foreach net $order {
        if {$net in $present} { lappend tracks [list $net] }
    }
    lappend channels $tracks
}
lappend channels {}

set pins {
    {vdd left 0} {vss left 0} {inp left 0} {inn right 0} {vrefp left 0} {vrefn right 0}
    {vcmi left 0} {xp right 0} {xn left 0} {outp left 0} {outn right 0}
    {s1 left 1} {s1d left 1} {s1db right 1} {s2 right 1} {dacp right 1} {dacpb left 1}
    {dacn left 1} {dacnb right 1} {cal left 1} {ota_reset right 1} {int_reset left 1}
}
set risers {
    left {vss vdd outp fp bp sp calb}
    right {vss outn fn bn sn ota_resetb int_resetb}
}

build_group integrator1_array [concat [list $switches] $caprows] $channels $pins {} $risers

# Top cell: the array, and every port labelled in the order of the subcircuit

proc port_label {name layer x y index} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $index
}

file delete -force integrator1.mag
load integrator1
box 0 0 0 0
getcell integrator1_array child 0 0 parent 0 0

set info [dict get $group_info integrator1_array]
set width [dict get $info width]
set pinat [dict create]
foreach pin [dict get $info pins] {
    lassign $pin net x y
    set x [expr {$x == 0.0 ? 0.5 : $x - 0.5}]
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    dict set pinat $net [list $x $y]
}

# s2d and s2db drive nothing here, so each has a short met2 stub of its own below the array.
rect metal2 1.0 -1.5 3.0 -1.2
rect metal2 [expr {$width - 3.0}] -1.5 [expr {$width - 1.0}] -1.2
dict set pinat s2d {2.0 -1.35}
dict set pinat s2db [list [expr {$width - 2.0}] -1.35]

set ports {vdd vss inp inn vrefp vrefn vcmi xp xn outp outn s1 s1d s1db s2 s2d s2db
    dacp dacpb dacn dacnb cal ota_reset int_reset}
set index 1
foreach net $ports {
    if {![dict exists $pinat $net]} { error "port $net has no pin" }
    lassign [dict get $pinat $net] x y
    port_label $net metal2 $x $y $index
    incr index
}

select top cell
save integrator1
gds write $build/integrator1.gds
puts [format "integrator1 array %.2f x %.2f um" $width [dict get $info height]]
quit -noprompt
