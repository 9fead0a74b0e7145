* TERSA row interstrip bench: the strips' capacitances as the detector, 4 fC into strip 1
* Each strip has 4 pF to the backplane and 8 pF to each neighbour; the strips beyond the row's
* ends are grounded, so the outer inputs see 12 pF to ground.
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.param qin=4f t0=100n
.param cdet0=12p cdet1=4p cdet2=4p cdet3=12p
.include row_fixture.inc

* KLU, as in the row bench
.option klu

* neighbours
cx01 in0 in1 8p
cx12 in1 in2 8p
cx23 in2 in3 8p

iq1 0 in1 pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

* steps of 0.5 ns from 1 ns before the charge to 60 ns after it, as in the row bench
vstep step 0 pulse(0 1 {t0 - 1n} 0.5n 0.5n 0.5n 1.5n 41)
rstep step 0 1k

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc
tran 0.05n 600n 0 5n
let out0 = v(outp0) - v(outn0)
let out1 = v(outp1) - v(outn1)
let out2 = v(outp2) - v(outn2)
let out3 = v(outp3) - v(outn3)
wrdata row_interstrip.txt out0 out1 out2 out3
.endc
.end
