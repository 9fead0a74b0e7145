* TERSA bench fixture: detector, static pins, probe, loads (the deck brings the supply)

* detector and its leakage into IN
* ileak is the leakage at 27 C, 0 unless a bench or --at sets it. A strip's leakage doubles every
* 7 K, so the source follows the corner's temperature.
.param ileak=0
cdet in 0 {cdet}
bleak 0 in i = {ileak} * pow(2, (temper - 27) / 7)

* trim pins through a driver's output resistance; BIN is set by the probe step
vbin0 bin0d 0 0
vbin1 bin1d 0 0
vbin2 bin2d 0 0
rbin0 bin0d bin0 1k
rbin1 bin1d bin1 1k
rbin2 bin2d bin2 1k

* offset code 8, no correction
vofs0 ofs0d 0 0
vofs1 ofs1d 0 0
vofs2 ofs2d 0 0
vofs3 ofs3d 0 {vdd}
rofs0 ofs0d ofs0 1k
rofs1 ofs1d ofs1 1k
rofs2 ofs2d ofs2 1k
rofs3 ofs3d ofs3 1k

* wafer-probe current, on only while TRP is read
itrp 0 trp 0

* output loads
cloadp outp 0 2p
cloadn outn 0 2p
