* schematic netlist: no parasitic capacitance on the paired nets
.subckt ota1 inp inn outp outn vss
XM1 foldp inp tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XM2 foldn inn tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1
Cload outp vss 1p
.ends
