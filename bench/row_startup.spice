* TERSA row start-up bench: each domain ramped from 0 V over 1 us, VDDA first and then VDDO
* first, every node from 0 V. time_us runs from the start of VDDA's ramp until the row's VDDA
* current exceeds 8 mA; the slices' currents are read over the last microsecond.
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.include row_fixture.inc

* KLU, as in the row bench
.option klu

* the corner's supply, for the ramps
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save vdd#branch vddo#branch @r.xdut.rva0[i] @r.xdut.rva1[i] @r.xdut.rva2[i] @r.xdut.rva3[i]
+ @r.xdut.rvo0[i] @r.xdut.rvo1[i] @r.xdut.rvo2[i] @r.xdut.rvo3[i]

* VDDA first
alter @vdd[pwl] = [ 0 0 1u $&supply ]
alter @vddo[pwl] = [ 0 0 1u 0 2u $&supply ]
tran 5n 12u 0 20n uic
let ia = -i(vdd)
let io = -i(vddo)
let ia0 = @r.xdut.rva0[i]
let ia1 = @r.xdut.rva1[i] - @r.xdut.rva0[i]
let ia2 = @r.xdut.rva2[i] - @r.xdut.rva3[i]
let ia3 = @r.xdut.rva3[i]
let io0 = @r.xdut.rvo0[i]
let io1 = @r.xdut.rvo1[i] - @r.xdut.rvo0[i]
let io2 = @r.xdut.rvo2[i] - @r.xdut.rvo3[i]
let io3 = @r.xdut.rvo3[i]
wrdata row_startup_a.txt ia io ia0 ia1 ia2 ia3 io0 io1 io2 io3

* VDDO first
alter @vdd[pwl] = [ 0 0 1u 0 2u $&supply ]
alter @vddo[pwl] = [ 0 0 1u $&supply ]
tran 5n 13u 0 20n uic
let ia = -i(vdd)
let io = -i(vddo)
let ia0 = @r.xdut.rva0[i]
let ia1 = @r.xdut.rva1[i] - @r.xdut.rva0[i]
let ia2 = @r.xdut.rva2[i] - @r.xdut.rva3[i]
let ia3 = @r.xdut.rva3[i]
let io0 = @r.xdut.rvo0[i]
let io1 = @r.xdut.rvo1[i] - @r.xdut.rvo0[i]
let io2 = @r.xdut.rvo2[i] - @r.xdut.rvo3[i]
let io3 = @r.xdut.rvo3[i]
wrdata row_startup_o.txt ia io ia0 ia1 ia2 ia3 io0 io1 io2 io3
.endc
.end
