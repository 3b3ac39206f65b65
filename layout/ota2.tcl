# OTA2: groups as placed, paired routes as solved, plain nets on side trunks

set layoutdir [file dirname [file normalize [info script]]]
set build [file dirname $layoutdir]/build/layout/ota2
cd $build
snap internal

source [file join $layoutdir draw.tcl]
source [file join $layoutdir assemble.tcl]

assemble ota2 ../ota2.gds {vdd vss inp inn outp outn vcmo vbn vbnc vbp vbpc phi1 phi2}
quit -noprompt
