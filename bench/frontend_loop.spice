* TERSA front-end loop bench: return ratios of both preamp loops on tersa_frontend alone, bin 2
.param cdet=20p
vdd vdd 0 {vdd}

xdut vdd 0 in outm fbo fbi outr vref rfbo rfbi t0 t1 t2 t3 tb0 tb1 tb2 tb3 vbn vbm vcas tersa_frontend

* detector
cdet in 0 {cdet}

* bias: the reference diodes and bypass caps of both cores, at their currents at tt
ibm vbm 0 17u
xmpg2 vbm vbm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcbm vdd vbm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
ibn vdd vbn 20u
xmn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 20u
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
icas vdd vcas 20u
xmc1 vcas vcas nc 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmc2 nc nc 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbc vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trim pins at bin 2 (T = 0011), through a driver's output resistance
vhigh high 0 {vdd}
rt0 high t0 1k
rt1 high t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rtb0 0 tb0 1k
rtb1 0 tb1 1k
rtb2 high tb2 1k
rtb3 high tb3 1k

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
* the bench runs at bin 2, so the trimmed and the bin-2 pole are the same
wrdata loop_bin2.txt apre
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
.endc
.end
