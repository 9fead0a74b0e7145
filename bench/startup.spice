* TERSA start-up bench: supply from 0 V over 1 us, every node from 0 V
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture_ramp.inc

vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

.control
set wr_singlescale
set wr_vecnames
save vdd i(vdd) @m.xdut.xch.xbias.xcore.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xch.xbias.xcore.xmstartg.msky130_fd_pr__nfet_01v8[id]
tran 2n 21u 0 10n uic
let isup = -i(vdd)
wrdata startup.txt isup
* both start-up branches, the bias core's and the gm core's
meas tran branch_a find @m.xdut.xch.xbias.xcore.xmstart.msky130_fd_pr__nfet_01v8[id] at=21u
meas tran branch_gm_a find @m.xdut.xch.xbias.xcore.xmstartg.msky130_fd_pr__nfet_01v8[id] at=21u
let branch_ua = 1e6 * (abs(branch_a) + abs(branch_gm_a))
print branch_ua
.endc
.end
