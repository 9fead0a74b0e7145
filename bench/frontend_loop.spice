* TERSA front-end loop bench: return ratios of both preamp loops on tersa_frontend alone, trimmed from TRP
.include ../analog/tersa_bias.spice
.include ../analog/tersa_testres.spice
.param cdet=20p

vdd vdd 0 {vdd}

xdut vdd 0 in outm fbo fbi outr vref rfbo rfbi t0 t1 t2 t3 tb0 tb1 tb2 tb3 ibn ibm imp icas tersa_frontend
xbias vdd 0 ibn ibm imp icas vdd vdd vdd vbn vbp vcb vgm tersa_bias
xtest trp 0 tersa_testres

* detector
cdet in 0 {cdet}

* wafer probe: the current into TRP and the BIN pins that the probe step sets
itrp 0 trp 0
vbin0 bin0 0 0
vbin1 bin1 0 0
vbin2 bin2 0 0

* decoder, as its RTL: T[i] is high while the bin exceeds i, so bins 5 to 7 act as 4
* These sources stand in for the decoder's netlist because its kit cells are not in the
* netlist that the front end's DC bench receives, and both benches must bin alike.
bt0 t0d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 0.5 * v(vdd)) ? v(vdd) : 0
bt1 t1d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 1.5 * v(vdd)) ? v(vdd) : 0
bt2 t2d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 2.5 * v(vdd)) ? v(vdd) : 0
bt3 t3d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 3.5 * v(vdd)) ? v(vdd) : 0
btb0 tb0d 0 v = v(vdd) - v(t0d)
btb1 tb1d 0 v = v(vdd) - v(t1d)
btb2 tb2d 0 v = v(vdd) - v(t2d)
btb3 tb3d 0 v = v(vdd) - v(t3d)

* trim pins through a driver's output resistance
rt0 t0d t0 1k
rt1 t1d t1 1k
rt2 t2d t2 1k
rt3 t3d t3 1k
rtb0 tb0d tb0 1k
rtb1 tb1d tb1 1k
rtb2 tb2d tb2 1k
rtb3 tb3d tb3 1k

* loads: one side of the shaper's input pair on each output, with its tail, bleed and R_L
xlpm shp outm spm spm sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xltm spm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9
xlbm shp vbn 0 0 sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
xlrm shp 0 0 sky130_fd_pr__res_high_po w=1.41 l=15.37
xlpr shn outr spr spr sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xltr spr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9
xlbr shn vbn 0 0 sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
xlrr shn 0 0 sky130_fd_pr__res_high_po w=1.41 l=15.37

* probes at the loop breaks, as in the channel's loop bench
vprobe fbi fbo dc 0 ac 0
iprobe 0 fbo dc 0 ac 0
vrprobe rfbi rfbo dc 0 ac 0
irprobe 0 rfbo dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* preamp: voltage injection, then current injection
alter vprobe acmag = 1
ac dec 20 1k 10g
let tv = -v(fbo) / v(fbi)
let apre = v(xdut.xpre.c) / v(in)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let ti = -(1 + i(vprobe)) / i(vprobe)
let tpre = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let apre = {$voltage_plot}.apre
wrdata loop_pre.txt tpre apre
alter iprobe acmag = 0

* reference preamp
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
let apre = v(xdut.xpre.c) / v(in)
wrdata loop_bin2.txt apre
.endc
.end
