* TERSA start-up bench from the zero-current state: supply on, VBP at VDD, VBN at VSS
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture_ramp.inc

vdd vdd 0 {vdd}
xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

* the operating point holds the bias core off; the transient then lets it go
.ic v(xdut.xch.vbn)=0 v(xdut.xch.vbp)={vdd} v(xdut.xch.vgm)=0 v(xdut.xch.xbias.xcore.vgp)={vdd}

.control
save vdd i(vdd) outp outn
tran 5n 40u 0 20n
let isup = -i(vdd)
let outcm = (v(outp) + v(outn)) / 2
meas tran final_a avg isup from=38u to=40u
meas tran final_cm avg outcm from=38u to=40u
let final_ma = 1e3 * final_a
let outcm_v = final_cm
print final_ma outcm_v
.endc
.end
