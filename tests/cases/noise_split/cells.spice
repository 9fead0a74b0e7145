* extracted block of the noise split case: net IN in two pieces, then one kit resistor
.subckt blk IN OUT
X0 IN__n2 OUT kitres
Rw0 IN IN__n1 100
Rw1 IN__n1 IN__n2 300
.ends blk
