* TERSA bias loop bench: loop gain of both bias cores' positive-feedback loops, two current injections each
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

* Each beta multiplier is a loop through two rails: VBN drives VBP through XMN2 and XR1, and VBP
* drives VBN back through XMP1 into XMN1. A shunt current into either rail in turn gives
* L = v(VBP)/v(VBN) * v(VBN)/v(VBP), positive at DC, and a loop whose |L| stays below 1 at every
* frequency cannot encircle +1. The channel stays closed.
iprobe_n 0 xdut.xch.vbn dc 0 ac 0
iprobe_p 0 xdut.xch.vbp dc 0 ac 0

* the gm core of the preamps, the same way: VGM (diode XMG1) and VGP
iprobe_gn 0 xdut.xch.vgm dc 0 ac 0
iprobe_gp 0 xdut.xch.xbias.xcore.vgp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* the core's operating point, running
op
let vbn_v = v(xdut.xch.vbn)
let vsg_vbp_v = v(vdd) - v(xdut.xch.vbp)
print vbn_v vsg_vbp_v

* a current into VBN, then a current into VBP
alter iprobe_n acmag = 1
ac dec 20 10 10g
let hpn = v(xdut.xch.vbp) / v(xdut.xch.vbn)
set n_plot = $curplot
alter iprobe_n acmag = 0
alter iprobe_p acmag = 1
ac dec 20 10 10g
let hnp = v(xdut.xch.vbn) / v(xdut.xch.vbp)
let lbias = {$n_plot}.hpn * hnp
wrdata bias_loop.txt lbias
alter iprobe_p acmag = 0

* gm core
alter iprobe_gn acmag = 1
ac dec 20 10 10g
let hpn = v(xdut.xch.xbias.xcore.vgp) / v(xdut.xch.vgm)
set n_plot = $curplot
alter iprobe_gn acmag = 0
alter iprobe_gp acmag = 1
ac dec 20 10 10g
let hnp = v(xdut.xch.vgm) / v(xdut.xch.xbias.xcore.vgp)
let lgm = {$n_plot}.hpn * hnp
wrdata gm_loop.txt lgm
alter iprobe_gp acmag = 0
.endc
.end
