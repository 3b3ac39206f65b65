# Device groups of OTA1 as Magic cells, and the groups file for the placer

set layoutdir [file dirname [file normalize [info script]]]
set root [file dirname $layoutdir]
set build $root/build/layout
file mkdir $build
cd $build
snap internal

source [file join $layoutdir groupkit.tcl]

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

# Groups file and rails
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

set inlet [snapup [expr {[dict get $group_info inchop width] / 2.0 + 6.0}] 0.1]
set corepins [list \
    [list inn [expr {$outline_w / 2.0 - $inlet}] $outline_h] \
    [list inp [expr {$outline_w / 2.0 + $inlet}] $outline_h]]

write_groups_file $build/ota1_groups.txt "OTA1 device groups, written by layout/groups.tcl" \
    [list $outline_w $outline_h] {inp inn g1 g2 foldp foldn srcp srcn outp outn} {
        inn inchop inp inchop g2 {inchop pair} g1 {inchop pair}
        foldp {pair dac outchop nstack} foldn {pair dac outchop nstack}
        srcp {outchop nstack} srcn {outchop nstack}
        outp {nstack pstack cmfb} outn {nstack pstack cmfb}
    } $corepins
write_rails $build/ota1_rails.txt

quit -noprompt
