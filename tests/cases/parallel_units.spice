* three equal units, one listed with drain and source the other way round, a longer unit,
* a shorted dummy and a body-tied dummy, with wiring capacitance; written for tests/test_parallel.py
.subckt pair vdd vss d g s
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=8
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=8
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=8
X3 s g d vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X4 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=8
X6 vdd vss vdd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
C0 d vss 1.5f
C1 g s 0.25f
.ends
