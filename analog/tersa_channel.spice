* TERSA readout channel, top level

* Channel with both preamp loops brought out (FBO/FBI, RFBO/RFBI) for the loop bench.
* The leaf blocks come from their own files, which the sign-off configuration lists.
.subckt tersa_channel_open VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP FBO FBI RFBO RFBI

* trim decoder
xdec VDD VSS BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 T0 T1 T2 T3 TB0 TB1 TB2 TB3 O0 O1 O2 O3 OB0 OB1 OB2 OB3
+ tersa_trimdec

* bias
xbias VDD VSS VBN VBP VBS VBNS IBN IBM IMP ICAS tersa_bias

* preamp and reference preamp
xfe VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS tersa_frontend

* shaper with its offset DAC
xsh VDD VSS OUTM OUTR SHP SHN T0 T1 T2 T3 TB0 TB1 TB2 TB3 IDP IDN VBNS VBS tersa_shaper
xdac VDD VSS O0 O1 O2 O3 OB0 OB1 OB2 OB3 IDP IDN VBN VBP tersa_ofsdac

* output followers
xob VDD VSS SHP SHN OUTP OUTN VBN VBP tersa_outbuf

* wafer-probe test resistor
xtr TRP VSS tersa_testres

* wire estimate: front end to shaper, both inputs alike
cwoutm OUTM VSS 40f
cwoutr OUTR VSS 40f
* wire estimate: shaper to output followers
cwshp SHP VSS 30f
cwshn SHN VSS 30f
* wire estimate: bias rails across the macro
cwvbn VBN VSS 200f
cwibn IBN VSS 100f
cwvbp VBP VSS 200f
cwicas ICAS VSS 100f
cwibm IBM VSS 100f
cwimp IMP VSS 100f
.ends tersa_channel_open

* The channel as shipped: both loops closed.
.subckt tersa_channel VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP
xch VDD VSS IN OUTP OUTN BIN0 BIN1 BIN2 OFS0 OFS1 OFS2 OFS3 TRP FB FB RFB RFB tersa_channel_open
.ends tersa_channel
