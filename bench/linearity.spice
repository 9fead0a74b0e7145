* TERSA linearity bench: trimmed pulses of 2 fC, then 16 fC 600 ns later
.include ../analog/tersa_channel.spice
.param cdet=20p t0=100n
.include fixture.inc

* KLU, the same figures as Sparse in less time
.option klu

vdd vdd 0 {vdd}
xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

iqs 0 in pulse(0 {2f/1n} {t0} 0.1n 0.1n 0.9n 1)
iql 0 in pulse(0 {16f/1n} {t0 + 600n} 0.1n 0.1n 0.9n 1)

* Steps of 0.25 ns from 1 ns before each charge to 60 ns after it, as in peak_step.inc, and up to
* 1 ns elsewhere; the edges of these sources are breakpoints, and they drive nothing else.
vsteps stepss 0 pulse(0 1 {t0 - 1n} 0.25n 0.25n 0.25n 0.75n 82)
rsteps stepss 0 1k
vstepl stepl 0 pulse(0 1 {t0 + 599n} 0.25n 0.25n 0.25n 0.75n 82)
rstepl stepl 0 1k

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc
tran 0.05n 1200n 0 1n
let outd = v(outp) - v(outn)
wrdata linearity.txt outd
.endc
.end
