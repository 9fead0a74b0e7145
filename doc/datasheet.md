# TERSA datasheet

TERSA turns the charge of one silicon strip into a differential voltage pulse. A positive charge
flowing into IN raises V(OUTP) - V(OUTN) by about 20 mV/fC, with the peak 10 ns after the charge
arrives. The channel runs from one 1.71 to 1.89 V supply between -20 and 85 C and draws about 10 mW
at typical. These figures, and the DC levels of IN and the outputs in the table below (pulse bench,
`in_dc_v` and `out_cm_v` at tt), come from the schematic in the sign-off run of 2026-12-23.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, one ground |
| IN | input | about 0.68 V DC | strip input, DC coupled; positive charge flows into IN |
| OUTP, OUTN | output | about 1.28 V common mode | differential pulse, each side into 2 pF |
| BIN[2:0] | static input | CMOS | trim bin 0 to 4 read from the test resistor; 5 to 7 act as 4 |
| OFS[3:0] | static input | CMOS | offset code, offset binary; code 8 applies no correction |
| TRP | analog | about 0.5 V at 50 uA | test resistor to VSS, for wafer probe only |

## Trim at wafer probe

The trim is set once, at 27 C and 1.8 V, and then held over supply and temperature.

1. Force 50 uA into TRP and read its voltage. The bin follows from the reading against the nominal
   0.500 V: below -9% is bin 0, -9% to -3% bin 1, -3% to +3% bin 2, +3% to +9% bin 3 and above +9%
   bin 4. A reading beyond +-25% is a probe fault, and the die gets no trim code.
2. Apply the bin on BIN[2:0] and release TRP.
3. Search the offset code on V(OUTP) - V(OUTN) one bit at a time, starting from the most significant
   bit, keep every code tried with its residual, and program the code with the smallest residual.

The offset search must see 15 to 25 pF on IN, from the probe card or from the bonded detector. With
only the bare pad on IN (about 1.5 pF) the preamp's loop crosses unity far above its design point and
can ring, and the search would then store a wrong code. `trim/tersa_trim.py` refuses any other load.

## Characteristics

The figures of the last sign-off run are in the results table of the README, and that table says
what they come from. The front end is now drawn, so the channel's rows run on its extracted netlist
(capacitance only) with the other blocks still schematics with estimated wire loads; its effect on
gain and peaking is in `doc/layout.md`. No figure comes from a model.
