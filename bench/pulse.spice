* TERSA pulse bench: 4 fC into 20 pF, trimmed, then at bin 2
.include ../analog/tersa_channel.spice
.param cdet=20p qin=4f t0=100n
.include fixture.inc
.include peak_step.inc

* Runs on the front end extracted with its wire resistance set wires = 1, and keep only the
* trimmed transient, stopped once the peak is read.
.param wires=0
.csparam wires={wires}

* KLU: a tenth of Sparse's time on the extraction with wire resistance, the same figures
.option klu

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

* charge arrival: 1 ns with 0.1 ns edges
iq 0 in pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* headroom of node C and of the shaper's tail sources
* Node C is named as in the extracted front end (xpre_c), because signoff renames only the nets
* of cells that the deck itself instantiates; a run with --schematic needs xpre.c here.
if wires = 0
  op
  let headroom_c_v = v(vdd) - v(xdut.xch.xsl.xfe.xpre_c)
  let tail_p = v(vdd) - v(xdut.xch.xsl.xsh.sp)
  let tail_n = v(vdd) - v(xdut.xch.xsl.xsh.sn)
  let headroom_tail_v = (tail_p + tail_n - abs(tail_p - tail_n)) / 2
  print headroom_c_v headroom_tail_v

* DC levels of the input and the outputs
  let in_dc_v = v(in)
  let out_cm_v = (v(outp) + v(outn)) / 2
  print in_dc_v out_cm_v
end

* Steps as peak_step.inc sets them
set tstop = 600n
if wires = 1
  set tstop = 160n
end
save all @r.xdut.xch.rda[i] @r.xdut.xch.rdo[i]
tran 0.05n $tstop 0 1n
let outd = v(outp) - v(outn)
let vsup = v(vdd)
let isup = -i(vdd)
let vref = v(xdut.xch.xsl.vref)
let outm = v(xdut.xch.xsl.outm)
let shd = v(xdut.xch.xsl.shp) - v(xdut.xch.xsl.shn)
let isa = @r.xdut.xch.rda[i]
let iso = @r.xdut.xch.rdo[i]
wrdata pulse_trim.txt outd vsup isup vref outm shd isa iso

if wires = 0
.include bin2.inc
  tran 0.05n 600n 0 1n
  let outd = v(outp) - v(outn)
  wrdata pulse_bin2.txt outd
end
.endc
.end
