* TERSA readout channel, top level, and the slice that the four-channel row repeats

* One strip's signal path. The decoder and the front end sit on the A domain (VDDA, VSSA): the
* decoder's T and TB hold the preamp's feedback taps, so IN keeps its DC path while VDDO is down.
* The shaper, the offset DAC and the followers sit on the O domain. Every block takes its bias as
* a current line into a diode of its own, on its own rails. The leaf blocks come from their own
* files, which the sign-off configuration lists.
.subckt tersa_slice VDDA VSSA VDDO VSSO IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 FBO FBI
+ RFBO RFBI IBN IBM IMP ICAS ISH IDAC IOB

* trim decoder
xdec VDDA VSSA BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 T0 T1 T2 T3 TB0 TB1 TB2 TB3 O0 O1 O2 O3 OB0 OB1 OB2 OB3
+ tersa_trimdec

* preamp and reference preamp
xfe VDDA VSSA IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS tersa_frontend

* shaper with its offset DAC
xsh VDDO VSSO OUTM OUTR SHP SHN T0 T1 T2 T3 TB0 TB1 TB2 TB3 IDP IDN ISH tersa_shaper
xdac VDDO VSSO O0 O1 O2 O3 OB0 OB1 OB2 OB3 IDP IDN IDAC tersa_ofsdac

* output followers
xob VDDO VSSO SHP SHN OUTP OUTN IOB tersa_outbuf

* wire estimate: front end to shaper, both inputs alike
cwoutm OUTM VSSO 40f
cwoutr OUTR VSSO 40f
* wire estimate: shaper to output followers
cwshp SHP VSSO 30f
cwshn SHN VSSO 30f
.ends tersa_slice

* Channel with both preamp loops brought out (FBO/FBI, RFBO/RFBI) for the loop bench: one slice,
* its own bias and test resistor, and the two domains tied together.
.subckt tersa_channel_open VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP FBO FBI RFBO RFBI

* bias
xbias VDD VSS IBN IBM IMP ICAS ISH IDAC IOB VBN VBP VCB VGM tersa_bias

* the signal path, its two domains tied together at the channel's VDD pin
xsl VDDA VSS VDDO VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 FBO FBI RFBO RFBI
+ IBN IBM IMP ICAS ISH IDAC IOB tersa_slice

* Wire estimate: the straps from the VDD pin to each domain's rail. The benches read each domain's
* current in them. (0 V sources here made every transient step take five times the iterations.)
rda VDD VDDA 0.1
rdo VDD VDDO 0.1

* wafer-probe test resistor
xtr TRP VSS tersa_testres

* wire estimate: bias lines across the macro
cwibn IBN VSS 100f
cwicas ICAS VSS 100f
cwibm IBM VSS 100f
cwimp IMP VSS 100f
cwish ISH VSS 100f
cwidac IDAC VSS 100f
cwiob IOB VSS 100f
.ends tersa_channel_open

* The channel as shipped: both loops closed.
.subckt tersa_channel VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP
xch VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP FB FB RFB RFB tersa_channel_open
.ends tersa_channel
