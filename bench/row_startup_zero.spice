* TERSA row start-up bench from the zero-current state: both domains on, the bias core held off
* by the operating point and let go by the transient
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.include row_fixture.inc

* KLU, as in the row bench
.option klu

.ic v(xdut.vbn)=0 v(xdut.vbp)={vdd} v(xdut.vgm)=0 v(xdut.xbias.xcore.vgp)={vdd}

.control
set wr_singlescale
set wr_vecnames
save vdd#branch vddo#branch @r.xdut.rva0[i] @r.xdut.rva1[i] @r.xdut.rva2[i] @r.xdut.rva3[i]
+ @r.xdut.rvo0[i] @r.xdut.rvo1[i] @r.xdut.rvo2[i] @r.xdut.rvo3[i]
tran 5n 12u 0 20n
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
wrdata row_startup_z.txt ia io ia0 ia1 ia2 ia3 io0 io1 io2 io3
.endc
.end
