* small extracted-style netlist with known net capacitances
.subckt ota1 inp inn outp outn vss
C0 inp vss 10f
C1 inn vss 10.05f
C2 inp inn 0.5f
C3 foldp vss 20f
C4 foldn vss 21f
C5 outp vss 100f
C6 outn vss 99f
XM1 foldp inp tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1
.ends
