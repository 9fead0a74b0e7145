* tersa_row4: four slices on one bias core and one test resistor, on two supply domains

* VDDA and VSSA feed the bias, the four front ends and their decoders; VDDO and VSSO the shapers,
* DACs and followers. BIN[2:0] is bussed to the four decoders; OFSi_0 to OFSi_3 is slice i's code.
.subckt tersa_row4 VDDA VSSA VDDO VSSO IN0 IN1 IN2 IN3 OUTP0 OUTN0 OUTP1 OUTN1 OUTP2 OUTN2
+ OUTP3 OUTN3 BIN0 BIN1 BIN2 OFS0_0 OFS0_1 OFS0_2 OFS0_3 OFS1_0 OFS1_1 OFS1_2 OFS1_3
+ OFS2_0 OFS2_1 OFS2_2 OFS2_3 OFS3_0 OFS3_1 OFS3_2 OFS3_3 TRP

* bias and test resistor, at the row's centre beside the supply pads: the bias block with slice
* 0's lines, and one more line set a slice from its gate voltages; the lines leave as currents
xbias VDDA VSSA IBN0 IBM0 IMP0 ICAS0 ISH0 IDAC0 IOB0 VBN VBP VCB VGM tersa_bias
xtr TRP VSSA tersa_testres
xl1 VDDA VSSA VBN VBP VCB VGM IBN1 IBM1 IMP1 ICAS1 ISH1 IDAC1 IOB1 tersa_bias_lines
xl2 VDDA VSSA VBN VBP VCB VGM IBN2 IBM2 IMP2 ICAS2 ISH2 IDAC2 IOB2 tersa_bias_lines
xl3 VDDA VSSA VBN VBP VCB VGM IBN3 IBM3 IMP3 ICAS3 ISH3 IDAC3 IOB3 tersa_bias_lines

* slices, each with both loops closed
xsl0 VDDA0 VSSA0 VDDO0 VSSO0 IN0 OUTP0 OUTN0 BIN0 BIN1 BIN2 OFS0_0 OFS0_1 OFS0_2 OFS0_3 FB0 FB0 RFB0 RFB0
+ IBN0 IBM0 IMP0 ICAS0 ISH0 IDAC0 IOB0 tersa_slice
xsl1 VDDA1 VSSA1 VDDO1 VSSO1 IN1 OUTP1 OUTN1 BIN0 BIN1 BIN2 OFS1_0 OFS1_1 OFS1_2 OFS1_3 FB1 FB1 RFB1 RFB1
+ IBN1 IBM1 IMP1 ICAS1 ISH1 IDAC1 IOB1 tersa_slice
xsl2 VDDA2 VSSA2 VDDO2 VSSO2 IN2 OUTP2 OUTN2 BIN0 BIN1 BIN2 OFS2_0 OFS2_1 OFS2_2 OFS2_3 FB2 FB2 RFB2 RFB2
+ IBN2 IBM2 IMP2 ICAS2 ISH2 IDAC2 IOB2 tersa_slice
xsl3 VDDA3 VSSA3 VDDO3 VSSO3 IN3 OUTP3 OUTN3 BIN0 BIN1 BIN2 OFS3_0 OFS3_1 OFS3_2 OFS3_3 FB3 FB3 RFB3 RFB3
+ IBN3 IBM3 IMP3 ICAS3 ISH3 IDAC3 IOB3 tersa_slice

* Wire estimate: the rails from the pads at the centre to slices 1 and 2 (half a pitch) and on to
* slices 0 and 3 (a pitch), metal5 at 29 mOhm/sq in the front end's rail widths: VDD 14.3 um,
* VSS 36 um, slice pitch 500 um.
rva1 VDDA VDDA1 0.5
rva0 VDDA1 VDDA0 1.0
rva2 VDDA VDDA2 0.5
rva3 VDDA2 VDDA3 1.0
rsa1 VSSA VSSA1 0.2
rsa0 VSSA1 VSSA0 0.4
rsa2 VSSA VSSA2 0.2
rsa3 VSSA2 VSSA3 0.4
rvo1 VDDO VDDO1 0.5
rvo0 VDDO1 VDDO0 1.0
rvo2 VDDO VDDO2 0.5
rvo3 VDDO2 VDDO3 1.0
rso1 VSSO VSSO1 0.2
rso0 VSSO1 VSSO0 0.4
rso2 VSSO VSSO2 0.2
rso3 VSSO2 VSSO3 0.4

* Decoupling, 7.2 pF a slice and domain, 28.8 pF a domain: with the package's 2 nH a rail pair
* the rails ring near 660 MHz, where the channel's transfer is far below its peak.
xcda0a VDDA0 VSSA0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcda0b VDDA0 VSSA0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda0c VDDA0 VSSA0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda0d VDDA0 VSSA0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda1a VDDA1 VSSA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda1b VDDA1 VSSA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda1c VDDA1 VSSA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda1d VDDA1 VSSA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda2a VDDA2 VSSA2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda2b VDDA2 VSSA2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda2c VDDA2 VSSA2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda2d VDDA2 VSSA2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda3a VDDA3 VSSA3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda3b VDDA3 VSSA3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda3c VDDA3 VSSA3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcda3d VDDA3 VSSA3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo0a VDDO0 VSSO0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo0b VDDO0 VSSO0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo0c VDDO0 VSSO0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo0d VDDO0 VSSO0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo1a VDDO1 VSSO1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo1b VDDO1 VSSO1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo1c VDDO1 VSSO1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo1d VDDO1 VSSO1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo2a VDDO2 VSSO2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo2b VDDO2 VSSO2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo2c VDDO2 VSSO2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo2d VDDO2 VSSO2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo3a VDDO3 VSSO3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo3b VDDO3 VSSO3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo3c VDDO3 VSSO3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdo3d VDDO3 VSSO3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimate: the lines from the core to the slices, 100 fF each as in the channel
cwibn0 IBN0 VSSA 100f
cwibm0 IBM0 VSSA 100f
cwimp0 IMP0 VSSA 100f
cwicas0 ICAS0 VSSA 100f
cwish0 ISH0 VSSA 100f
cwidac0 IDAC0 VSSA 100f
cwiob0 IOB0 VSSA 100f
cwibn1 IBN1 VSSA 100f
cwibm1 IBM1 VSSA 100f
cwimp1 IMP1 VSSA 100f
cwicas1 ICAS1 VSSA 100f
cwish1 ISH1 VSSA 100f
cwidac1 IDAC1 VSSA 100f
cwiob1 IOB1 VSSA 100f
cwibn2 IBN2 VSSA 100f
cwibm2 IBM2 VSSA 100f
cwimp2 IMP2 VSSA 100f
cwicas2 ICAS2 VSSA 100f
cwish2 ISH2 VSSA 100f
cwidac2 IDAC2 VSSA 100f
cwiob2 IOB2 VSSA 100f
cwibn3 IBN3 VSSA 100f
cwibm3 IBM3 VSSA 100f
cwimp3 IMP3 VSSA 100f
cwicas3 ICAS3 VSSA 100f
cwish3 ISH3 VSSA 100f
cwidac3 IDAC3 VSSA 100f
cwiob3 IOB3 VSSA 100f
.ends tersa_row4
