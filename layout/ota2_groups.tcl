# Device groups of OTA2 as Magic cells, and the groups file for the placer

set layoutdir [file dirname [file normalize [info script]]]
set build [file dirname $layoutdir]/build/layout/ota2
file mkdir $build
cd $build
snap internal

source [file join $layoutdir groupkit.tcl]

# Devices

mos_cell ota2_input_unit pfet 12.5 1 2
mos_cell ota2_tail_source pfet 8.335 4 6
mos_cell ota2_fold_source nfet 20 16 1
mos_cell ota2_n_cascode nfet 5 0.5 1
mos_cell ota2_p_cascode pfet 10 0.5 1
mos_cell ota2_p_source pfet 8.335 4 3
mos_cell ota2_n_switch nfet 0.42 0.15 1
mos_cell ota2_p_switch pfet 0.42 0.15 1
mos_cell ota2_p_inverter pfet 0.84 0.15 1
mos_cell ota2_n_pass nfet 2 0.15 1
mos_cell ota2_p_pass pfet 2 0.15 1
cap_cell ota2_load_cap 14 14
cap_cell ota2_sense_cap 5 5
cap_cell ota2_refresh_cap 7 7

# Input pair
# Four units a side in the order ABBABAAB, with an off unit at each end. A is XM2 (inn, foldp)
# and B is XM1 (inp, foldn). The right half is flipped, so the row is its own mirror image.

set units [dict create \
    a {g inn sd {tail foldp} b tail} \
    b {g inp sd {tail foldn} b tail} \
    dummy {g tail sd {tail tail} b tail}]
set count [dict create a 0 b 0]
set row [list [list XMD1 ota2_input_unit 0 [dict get $units dummy]]]
set position 0
foreach side {a b b a b a a b} {
    dict incr count $side
    set device [expr {$side eq "a" ? "XM2" : "XM1"}]_[dict get $count $side]
    lappend row [list $device ota2_input_unit [expr {$position >= 4}] [dict get $units $side]]
    incr position
}
lappend row [list XMD2 ota2_input_unit 1 [dict get $units dummy]]

# Every drop crosses its whole channel, and tail shields sit between the signal tracks, so
# both halves see the same wires.
build_group ota2_pair [list $row] {
    {{=tail} {foldp} {=tail} {foldn} {tail}}
    {{tail} {inn} {=tail} {inp} {=tail}}
} {
    {foldp left 0} {foldn right 0} {inn left 1} {inp right 1}
} {tail} {left {} right {}} 1

# Tail

build_group ota2_tail {
    {{XM3 ota2_tail_source 0 {g cmc sd {vdd tail} b vdd}}}
} {
    {{vdd} {tail}}
    {{vdd} {cmc}}
} {} {vdd tail cmc} {left {} right {}}

# Folding sources under the NMOS cascodes
# On each side the folding node's pin is above the output's, so that the routes of the two nets
# part without crossing when the pair is above the stack and the output groups below it.

build_group ota2_nstack {
    {{XM4 ota2_fold_source 0 {g vbn sd {vss foldp} b vss}} {XM5 ota2_fold_source 1 {g vbn sd {vss foldn} b vss}}}
    {{XM6 ota2_n_cascode 0 {g vbnc sd {foldp outp} b vss}} {XM7 ota2_n_cascode 1 {g vbnc sd {foldn outn} b vss}}}
} {
    {{vss} {foldp foldn}}
    {{outp outn} {vss} {vbn} {foldp foldn}}
    {{vss} {vbnc}}
} {
    {foldp left 1} {foldn right 1} {outp left 1} {outn right 1}
} {vss vbn vbnc} {left {foldp} right {foldn}}

# Output sources under the PMOS cascodes

build_group ota2_pstack {
    {{XM10 ota2_p_source 0 {g vbp sd {vdd topp} b vdd}} {XM11 ota2_p_source 1 {g vbp sd {vdd topn} b vdd}}}
    {{XM8 ota2_p_cascode 0 {g vbpc sd {topp outp} b vdd}} {XM9 ota2_p_cascode 1 {g vbpc sd {topn outn} b vdd}}}
} {
    {{vdd} {topp topn}}
    {{vdd} {vbp} {topp topn} {outp outn}}
    {{vdd} {vbpc}}
} {
    {outp left 1} {outn right 1}
} {vdd vbp vbpc} {left {topp} right {topn}}

# CMFB: switches, clock inverters and capacitors, each row mirrored about the centre
# Every NMOS switch has its PMOS twin numbered one above it, in the row above.

set nrow {}
set prow {}
foreach {device cell gate from to} {
    XM16 pass phi1 vcmo rfpt
    XM18 switch phi1 vbp rfpb
    XM24 pass phi2 outp rfpt
    XM26 switch phi2 cmc rfpb
} {
    lappend nrow [list $device ota2_n_$cell 0 [list g $gate sd [list $from $to] b vss]]
    set pdevice XM[expr {[string range $device 2 end] + 1}]
    lappend prow [list $pdevice ota2_p_$cell 0 [list g ${gate}b sd [list $from $to] b vdd]]
}
lappend nrow {XM12 ota2_n_switch 0 {g phi1 sd {vss phi1b} b vss}} {XM14 ota2_n_switch 1 {g phi2 sd {vss phi2b} b vss}}
lappend prow {XM13 ota2_p_inverter 0 {g phi1 sd {vdd phi1b} b vdd}} {XM15 ota2_p_inverter 1 {g phi2 sd {vdd phi2b} b vdd}}
foreach {device cell gate from to} {
    XM30 switch phi2 cmc rfnb
    XM28 pass phi2 outn rfnt
    XM22 switch phi1 vbp rfnb
    XM20 pass phi1 vcmo rfnt
} {
    lappend nrow [list $device ota2_n_$cell 1 [list g $gate sd [list $from $to] b vss]]
    set pdevice XM[expr {[string range $device 2 end] + 1}]
    lappend prow [list $pdevice ota2_p_$cell 1 [list g ${gate}b sd [list $from $to] b vdd]]
}
set caprow {
    {XC1 ota2_load_cap 0 {top outp bottom vss}}
    {XC3 ota2_sense_cap 0 {top outp bottom cmc}}
    {XC5 ota2_refresh_cap 0 {top rfpt bottom rfpb}}
    {XC6 ota2_refresh_cap 1 {top rfnt bottom rfnb}}
    {XC4 ota2_sense_cap 1 {top outn bottom cmc}}
    {XC2 ota2_load_cap 1 {top outn bottom vss}}
}

build_group ota2_cmfb [list $nrow $prow $caprow] {
    {{vss} {phi1b} {phi2b} {vcmo} {vbp} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {{vss} {phi1} {phi2} {vdd} {phi1b} {phi2b} {vcmo} {vbp} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {{vdd} {phi1} {phi2} {phi1b} {phi2b} {vss} {cmc} {rfpt rfnt} {rfpb rfnb} {outp outn}}
    {}
} {
    {outp left 2} {outn right 2}
} {vss vdd vcmo vbp cmc phi1 phi2} {left {outp rfpt rfpb phi1b} right {outn rfnt rfnb phi2b}}

# Groups file and rails
# Side strips of 24 um carry the paired routes, and the stack needs room between its groups.

set widest 0
set stack 0
foreach name $groups {
    set widest [expr {max($widest, [dict get $group_info $name width])}]
    set stack [expr {$stack + [dict get $group_info $name height]}]
}
set outline_w [snapup [expr {$widest + 48.0}] 0.1]
set outline_h [snapup [expr {$stack + ([llength $groups] + 2) * 6.0 + 12.0}] 0.1]

set inlet [snapup [expr {[dict get $group_info ota2_pair width] / 2.0 + 6.0}] 0.1]
set corepins [list \
    [list inn [expr {$outline_w / 2.0 - $inlet}] $outline_h] \
    [list inp [expr {$outline_w / 2.0 + $inlet}] $outline_h]]

write_groups_file $build/ota2_groups.txt "OTA2 device groups, written by layout/ota2_groups.tcl" \
    [list $outline_w $outline_h] {inp inn foldp foldn outp outn} {
        inn ota2_pair inp ota2_pair
        foldp {ota2_pair ota2_nstack} foldn {ota2_pair ota2_nstack}
        outp {ota2_nstack ota2_pstack ota2_cmfb} outn {ota2_nstack ota2_pstack ota2_cmfb}
    } $corepins
write_rails $build/ota2_rails.txt

quit -noprompt
