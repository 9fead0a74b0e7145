* TERSA model bench: preamp, shaper and followers on transistors at one bin
.include ../analog/tersa_channel.spice
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp fbo fbi rfb rfb tersa_channel_open

* preamp loop break: a series source, 0 in DC
vinj fbo fbi dc 0 ac 0

* detector current
iq 0 in dc 0 ac 0

* Slow ramp for the large-signal transfer, 1 uA a millisecond from the operating point: within
* 0.01% of a DC sweep, whose every point runs a whole operating point again under the kit's
* compatibility mode. It is 0 in the operating points and the AC runs.
iramp 0 in pwl(0 0 6m 6u)

* the bin, set by the model bench
.csparam bin = {bin}

.control
set wr_singlescale
set wr_vecnames

* BIN pins for the bin
op
let logic_high = v(vdd)
set logic_highv = $&logic_high
let bin = const.bin
if bin = 1 | bin = 3
  alter vbin0 dc = $logic_highv
end
if bin = 2 | bin = 3
  alter vbin1 dc = $logic_highv
end
if bin = 4
  alter vbin2 dc = $logic_highv
end

* DC levels of the input and the outputs
op
let in_dc_v = v(in)
let out_cm_v = (v(outp) + v(outn)) / 2
print in_dc_v out_cm_v

* detector current in: the loop, shaper and followers in place
alter iq acmag = 1
ac dec 20 1k 3g
let vin = v(in)
let vc = v(xdut.xsl.xfe.xpre_c)
let vo = v(xdut.xsl.outm)
let vr = v(xdut.xsl.vref)
let vm = v(xdut.xsl.outm) - v(xdut.xsl.outr)
let vf = v(xdut.xsl.outm) - v(xdut.xsl.vref)
let ifb = i(vinj)
let vsh = v(xdut.xsl.shp) - v(xdut.xsl.shn)
let vout = v(outp) - v(outn)
wrdata model_current.txt vin vc vo vr vm vf ifb vsh vout

* 1 V in the loop break: the tap ratio with no current in R_F
alter iq acmag = 0
alter vinj acmag = 1
ac dec 10 1k 10k
let vin = v(in)
let vf = v(xdut.xsl.outm) - v(xdut.xsl.vref)
let vr = v(xdut.xsl.vref)
wrdata model_break.txt vin vf vr
alter vinj acmag = 0

* detector current in DC, beyond what a 40 fC pulse gives at OUTM: the shaper's and
* the followers' large-signal transfer, read every 0.2 uA of the ramp
tran 200u 6m 0 20u
linearize
let vm = v(xdut.xsl.outm) - v(xdut.xsl.outr)
let vsh = v(xdut.xsl.shp) - v(xdut.xsl.shn)
let vout = v(outp) - v(outn)
wrdata model_dc.txt vm vsh vout
.endc
.end
