* TERSA leakage bench: output DC shift per nA of detector leakage, trimmed, at the corner
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

.control
* no leakage
* The fixture's leakage is a parameter, so each point needs a reset, and the reset drops the trim,
* so the probe step runs again after it.
alterparam ileak = 0
reset
.include wafer_probe.inc
op
let out_dry = v(outp) - v(outn)
set dry_plot = $curplot

* 5 nA flowing at the corner's temperature
let leak_27 = 5e-9 / 2 ^ (($corner_tempv - 27) / 7)
set leak_27v = $&leak_27
alterparam ileak = $leak_27v
reset
.include wafer_probe.inc
op
let leak_na = 1e9 * @bleak[i]
let shift_mv_per_na = 1e3 * (v(outp) - v(outn) - {$dry_plot}.out_dry) / leak_na
print leak_na shift_mv_per_na
.endc
.end
