* TERSA row noise bench: output noise of each slice and of the four outputs' sum, and slice 0's
* 4 fC peak for the scale in electrons
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.param qin=4f t0=100n
.include row_fixture.inc

* the four differential outputs summed, a probe that loads nothing
bsum sum 0 v = v(outp0) - v(outn0) + v(outp1) - v(outn1) + v(outp2) - v(outn2) + v(outp3) - v(outn3)
rsum sum 0 1meg

* detector current into slice 0: AC for .noise, the 4 fC pulse for the scale
iq0 0 in0 dc 0 ac 1 pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

* the step of the pulse bench near slice 0's peak
vstep step 0 pulse(0 1 {t0 - 1n} 0.25n 0.25n 0.25n 0.75n 82)
rstep step 0 1k

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* Sparse for .noise, which KLU breaks; 10 points a decade for a reported figure
option sparse
noise v(sum) iq0 dec 10 1k 10g
let n_sum = onoise_total
print n_sum
noise v(outp0, outn0) iq0 dec 10 1k 10g
let n_0 = onoise_total
print n_0
noise v(outp1, outn1) iq0 dec 10 1k 10g
let n_1 = onoise_total
print n_1
noise v(outp2, outn2) iq0 dec 10 1k 10g
let n_2 = onoise_total
print n_2
noise v(outp3, outn3) iq0 dec 10 1k 10g
let n_3 = onoise_total
print n_3

option klu
tran 0.05n 160n 0 1n
let out0 = v(outp0) - v(outn0)
wrdata row_noise_pulse.txt out0
.endc
.end
