* TERSA loop bench: return ratio of the preamp and reference preamp loops, Tian's double injection
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp fbo fbi rfbo rfbi tersa_channel_open

* probes at the loop breaks: a series voltage and a shunt current, both 0 in DC.
* Return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(FBO)/v(FBI) under voltage injection,
* Ti = current into the FBO side over current into the FBI side under current injection.
vprobe fbi fbo dc 0 ac 0
iprobe 0 fbo dc 0 ac 0
vrprobe rfbi rfbo dc 0 ac 0
irprobe 0 rfbo dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* preamp: voltage injection, then current injection
* Node C is named as in the extracted front end, as in the pulse bench.
alter vprobe acmag = 1
ac dec 20 1k 10g
let tv = -v(fbo) / v(fbi)
let apre = v(xdut.xsl.xfe.xpre_c) / v(in)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let ti = -(1 + i(vprobe)) / i(vprobe)
let tpre = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let apre = {$voltage_plot}.apre
wrdata loop_pre.txt tpre apre
alter iprobe acmag = 0

* reference preamp, the same way
alter vrprobe acmag = 1
ac dec 20 1k 10g
let tv = -v(rfbo) / v(rfbi)
set voltage_plot = $curplot
alter vrprobe acmag = 0
alter irprobe acmag = 1
ac dec 20 1k 10g
let ti = -(1 + i(vrprobe)) / i(vrprobe)
let tref = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
wrdata loop_ref.txt tref
alter irprobe acmag = 0

* node-C pole at bin 2, whatever TRP reads
.include bin2.inc
alter vprobe acmag = 1
ac dec 20 1k 10g
let apre = v(xdut.xsl.xfe.xpre_c) / v(in)
wrdata loop_bin2.txt apre
.endc
.end
