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

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc
tran 0.05n 1200n 0 0.25n
let outd = v(outp) - v(outn)
wrdata linearity.txt outd
.endc
.end
