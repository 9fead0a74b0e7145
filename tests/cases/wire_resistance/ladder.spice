* ladders for bench/wire_resistance.tcl, written by hand
.subckt ladder A B C D VSS

* gate line: three gates along 1 Ohm pieces, 14/9 Ohm from A with equal shares
Rw0 A A__n1 1
Rw1 A__n1 A__n2 1
Rw2 A__n2 A__n3 1
X0 D__t0 A__n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSS A__n2 D__t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 D__t2 A__n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15

* island reached only through a 1 GOhm piece
Rw3 A__n3 A__i1 1e9
Rw4 A__i1 A__i2 1
X3 VSS A__i2 VSS VSS sky130_fd_pr__pfet_01v8 w=1 l=0.15

* drain line: 2 Ohm pieces from the cascode's pin at D to the three fingers
Rw5 D D__t0 2
Rw6 D__t0 D__t1 2
Rw7 D__t1 D__t2 2
X4 D B C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ladder
