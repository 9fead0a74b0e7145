* TERSA row bench: 4 fC into slice 0, 1, 2 and 3 in turn, 1 us apart, trimmed from TRP
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.param qin=4f t0=100n tgap=1u
.include row_fixture.inc

* KLU, as in the channel's pulse bench
.option klu

* charge arrivals: 1 ns with 0.1 ns edges, slice i at t0 + i tgap
iq0 0 in0 pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)
iq1 0 in1 pulse(0 {qin/1n} {t0 + tgap} 0.1n 0.1n 0.9n 1)
iq2 0 in2 pulse(0 {qin/1n} {t0 + 2 * tgap} 0.1n 0.1n 0.9n 1)
iq3 0 in3 pulse(0 {qin/1n} {t0 + 3 * tgap} 0.1n 0.1n 0.9n 1)

* Steps of 0.5 ns from 1 ns before each arrival to 60 ns after it: the edges of these sources are
* breakpoints, and they drive nothing else. Between the windows the step may grow to 5 ns.
vstep0 step0 0 pulse(0 1 {t0 - 1n} 0.5n 0.5n 0.5n 1.5n 41)
vstep1 step1 0 pulse(0 1 {t0 + tgap - 1n} 0.5n 0.5n 0.5n 1.5n 41)
vstep2 step2 0 pulse(0 1 {t0 + 2 * tgap - 1n} 0.5n 0.5n 0.5n 1.5n 41)
vstep3 step3 0 pulse(0 1 {t0 + 3 * tgap - 1n} 0.5n 0.5n 0.5n 1.5n 41)
rstep0 step0 0 1k
rstep1 step1 0 1k
rstep2 step2 0 1k
rstep3 step3 0 1k

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc
save all @r.xdut.rva0[i] @r.xdut.rva1[i] @r.xdut.rva2[i] @r.xdut.rva3[i]
+ @r.xdut.rvo0[i] @r.xdut.rvo1[i] @r.xdut.rvo2[i] @r.xdut.rvo3[i]
tran 0.05n 3.6u 0 5n
let out0 = v(outp0) - v(outn0)
let out1 = v(outp1) - v(outn1)
let out2 = v(outp2) - v(outn2)
let out3 = v(outp3) - v(outn3)
let ia = -i(vdd)
let io = -i(vddo)
let pa = v(vdd) * ia
let po = v(vddo) * io
* each slice's own currents: the rail pieces carry the slices beyond them
let ia0 = @r.xdut.rva0[i]
let ia1 = @r.xdut.rva1[i] - @r.xdut.rva0[i]
let ia2 = @r.xdut.rva2[i] - @r.xdut.rva3[i]
let ia3 = @r.xdut.rva3[i]
let io0 = @r.xdut.rvo0[i]
let io1 = @r.xdut.rvo1[i] - @r.xdut.rvo0[i]
let io2 = @r.xdut.rvo2[i] - @r.xdut.rvo3[i]
let io3 = @r.xdut.rvo3[i]
wrdata row.txt out0 out1 out2 out3 pa po ia0 ia1 ia2 ia3 io0 io1 io2 io3
.endc
.end
