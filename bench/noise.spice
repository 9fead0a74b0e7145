* TERSA noise bench: output noise from .noise, over the 4 fC peak
.include ../analog/tersa_channel.spice
.param cdet=20p qin=4f t0=100n
.include fixture.inc

* Estimate: M1's gate resistance, which the kit's models leave out. The layout script computes it
* from its own finger geometry and the kit's poly sheet resistance.
.include ../build/layout/tersa_frontend_rgate.inc
rgate in ing {rgate_in}

vdd vdd 0 {vdd}

xdut vdd 0 ing outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

iq 0 in dc 0 ac 1 pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

noise v(outp,outn) iq dec 20 1k 10g
let onoise_v = onoise_total
print onoise_v

tran 0.05n 600n 0 0.1n
let outd = v(outp) - v(outn)
wrdata noise_pulse.txt outd
.endc
.end
