* logicbuf: two-inverter buffer from a logic bridge output to switch gates
.subckt logicbuf vdd vss a y

XM1p mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small input load on the bridge
XM1n mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small input load on the bridge
XM2p y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 100 fF in about 1 ns at ss_cold
XM2n y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 100 fF in about 1 ns at ss_cold

.ends logicbuf
