# OTA1 core: groups as placed, paired routes as solved, plain nets on side trunks

set layoutdir [file dirname [file normalize [info script]]]
set build [file dirname $layoutdir]/build/layout
cd $build
snap internal

source [file join $layoutdir draw.tcl]
source [file join $layoutdir assemble.tcl]

assemble ota1 ota1.gds {vdd vss inp inn outp outn vcmo vbn vbnc vbp vbpc phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 trim_half cha chb}
quit -noprompt
