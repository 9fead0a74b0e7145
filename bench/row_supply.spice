* TERSA row supply bench: the input impedance of slice 1 at 10 MHz, and the gain from each supply
* domain's board source to slice 1's differential output, through the package, trimmed from TRP
.include ../analog/tersa_row4.spice
.include ../analog/tersa_channel.spice
.include row_fixture.inc

* 1 Ohm between slice 1's detector and its input pin: the input current is the drop over it.
* The fixture's own detector on IN1 is left at 1 fF.
.param cdet1=1f
cpin1 in1p 0 20p
rpin1 in1p in1 1
iin1 0 in1p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* input impedance: current into the detector's node, V(IN1) over the current into the pin
alter iin1 acmag = 1
ac dec 10 1meg 100meg
let zin = mag(v(in1) / (v(in1p) - v(in1)))
meas ac zin_10mhz_ohm find zin at=10meg
alter iin1 acmag = 0

* VDDA's board source: 1 V in AC
alter vdd acmag = 1
ac dec 10 1meg 100meg
let g = mag(v(outp1) - v(outn1))
meas ac vdda_gain_1mhz find g at=1meg
meas ac vdda_gain_10mhz find g at=10meg
meas ac vdda_gain_30mhz find g at=30meg
alter vdd acmag = 0

* VDDO's board source
alter vddo acmag = 1
ac dec 10 1meg 100meg
let g = mag(v(outp1) - v(outn1))
meas ac vddo_gain_1mhz find g at=1meg
meas ac vddo_gain_10mhz find g at=10meg
meas ac vddo_gain_30mhz find g at=30meg
.endc
.end
