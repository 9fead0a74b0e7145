* TERSA noise bench: output noise from .noise, over the 4 fC peak
.include ../analog/tersa_channel.spice
.param cdet=20p qin=4f t0=100n
.include fixture.inc
.include peak_step.inc

* Runs on the front end extracted with its wire resistance set wires = 1. That netlist holds the
* gate poly and its wiring, so the estimate below stays out.
.param wires=0
.csparam wires={wires}

* KLU for the operating points and the transient, a tenth of Sparse's time with wire resistance;
* Sparse for .noise, which KLU breaks.
.option klu

* split = 1 keeps every noise generator's density and writes the spectra for bench/noise_split.tcl
.param split=0
.csparam split={split}

* Estimate: M1's gate resistance, which the kit's models leave out. The layout script computes it
* from its own finger geometry and the kit's poly sheet resistance. With wires = 1 a 1 mOhm link
* stands in for it, because ngspice takes no zero resistor and its .if fails on the kit's models.
.include ../build/layout/tersa_frontend_rgate.inc
rgate in ing {wires == 1 ? 0.001 : rgate_in}

vdd vdd 0 {vdd}

xdut vdd 0 ing outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

iq 0 in dc 0 ac 1 pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

option sparse
if split = 1
  noise v(outp,outn) iq dec 20 1k 10g 1
else
  noise v(outp,outn) iq dec 20 1k 10g
end
let onoise_v = onoise_total
print onoise_v

* the spectra's ratio is the transfer from the detector current to the output
setplot previous
wrdata noise_transfer.txt onoise_spectrum inoise_spectrum
if split = 1
  set filetype=ascii
  write noise_split.raw all
end

* the peak alone: 60 ns past the charge, steps as peak_step.inc sets them
option klu
tran 0.05n 160n 0 1n
let outd = v(outp) - v(outn)
wrdata noise_pulse.txt outd
.endc
.end
