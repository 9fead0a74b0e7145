* TERSA front-end DC bench: the extracted block beside its schematic, each from its own bias cell
.include ../analog/tersa_bias.spice
.include ../analog/tersa_testres.spice

vdd vdd 0 {vdd}

* each block's own VDD pin through an ammeter
vext vdd vdd_ext 0
vsch vdd vdd_sch 0

* extracted block
xext vdd_ext 0 in_ext outm_ext fb_ext fb_ext outr_ext vref_ext rfb_ext rfb_ext t0 t1 t2 t3 tb0 tb1 tb2 tb3
+ ibn_ext ibm_ext imp_ext icas_ext tersa_frontend
xbias_ext vdd 0 ibn_ext ibm_ext imp_ext icas_ext vdd vdd vdd vbn_ext vbp_ext vcb_ext vgm_ext tersa_bias

* schematic, its subcircuits renamed by the bench
xsch vdd_sch 0 in_sch outm_sch fb_sch fb_sch outr_sch vref_sch rfb_sch rfb_sch t0 t1 t2 t3 tb0 tb1 tb2 tb3
+ ibn_sch ibm_sch imp_sch icas_sch tersa_frontend_schematic
xbias_sch vdd 0 ibn_sch ibm_sch imp_sch icas_sch vdd vdd vdd vbn_sch vbp_sch vcb_sch vgm_sch tersa_bias

* wafer probe and the trim pins, as in the front end's loop bench
xtest trp 0 tersa_testres
itrp 0 trp 0
vbin0 bin0 0 0
vbin1 bin1 0 0
vbin2 bin2 0 0
bt0 t0d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 0.5 * v(vdd)) ? v(vdd) : 0
bt1 t1d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 1.5 * v(vdd)) ? v(vdd) : 0
bt2 t2d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 2.5 * v(vdd)) ? v(vdd) : 0
bt3 t3d 0 v = (v(bin0) + 2 * v(bin1) + 4 * v(bin2) > 3.5 * v(vdd)) ? v(vdd) : 0
btb0 tb0d 0 v = v(vdd) - v(t0d)
btb1 tb1d 0 v = v(vdd) - v(t1d)
btb2 tb2d 0 v = v(vdd) - v(t2d)
btb3 tb3d 0 v = v(vdd) - v(t3d)
rt0 t0d t0 1k
rt1 t1d t1 1k
rt2 t2d t2 1k
rt3 t3d t3 1k
rtb0 tb0d tb0 1k
rtb1 tb1d tb1 1k
rtb2 tb2d tb2 1k
rtb3 tb3d tb3 1k

.control
.include wafer_probe.inc
op
let isup_extracted = i(vext)
let isup_schematic = i(vsch)
let outm_vref_extracted = v(outm_ext) - v(vref_ext)
let outm_vref_schematic = v(outm_sch) - v(vref_sch)
print isup_extracted
print isup_schematic
print outm_vref_extracted
print outm_vref_schematic
.endc
.end
