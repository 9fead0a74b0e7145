# TERSA datasheet

TERSA turns the charge of one silicon strip into a differential voltage pulse. A positive charge
flowing into IN raises V(OUTP) - V(OUTN) by about 20 mV/fC, with the peak 10 ns after the charge
arrives. The channel runs from one 1.71 to 1.89 V supply between -20 and 85 C. Its figures at each
corner, the DC levels of IN and the outputs among them, are listed under Characteristics.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, one ground |
| IN | input | DC level under Characteristics | strip input, DC coupled; positive charge flows into IN |
| OUTP, OUTN | output | common mode under Characteristics | differential pulse, each side into 2 pF |
| BIN[2:0] | static input | CMOS | trim bin 0 to 4 read from the test resistor; 5 to 7 act as 4 |
| OFS[3:0] | static input | CMOS | offset code, offset binary; code 8 applies no correction |
| TRP | analog | about 0.5 V at 50 uA | test resistor to VSS, for wafer probe only |

## Characteristics

`make results` (`doc/results.tcl`) writes the tables of this section, of Detector leakage and of
Model from the last sign-off run, with no figure typed. The channel's rows simulate the front end
(`tersa_frontend`) from its extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads, and the source column names the netlist behind each figure.
Each figure is given at tt and as the range over the corners of the sign-off, and over the mismatch
seeds and detector loads where the row has them. The model's own figures are under Model.

The pulse figures are for 4 fC into 20 pF on IN, on the nominal die, with no mismatch; only the
offset rows run mismatch seeds. The trim is the one that the deck reads from TRP, unless the row says
bin 2 (untrimmed, offset code 8). The DC level of IN, the output common mode and the idle
power are the pulse bench's own figures at each corner (`in_dc_v`, `out_cm_v` and `power_mw`).

<!-- characteristics: written by doc/results.tcl from the last signoff run -->

These figures come from `signoff run signoff/tersa.toml` of 2026-12-24 (verdict PASS), with the front end from
its extracted layout (capacitance only) and every other block from its schematic with
estimated wire loads.

| corner | transistors | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_hot | slow | 1.71 | 85 | high |
| ff_cold | fast | 1.89 | -20 | low |
| ss_cold | slow | 1.71 | -20 | low |
| ff_hot | fast | 1.71 | 85 | high |
| ss_cold_hv_high | slow | 1.89 | -20 | high |

| characteristic | tt | over the corners | unit | source |
|---|---|---|---|---|
| differential peak | 81.35 | 77.18 to 85.29 | mV | extracted front end |
| charge gain | 20.34 | 19.3 to 21.32 | mV/fC | extracted front end |
| peak time from charge arrival | 10.1 | 9.27 to 10.93 | ns | extracted front end |
| largest deviation from baseline from 60 ns after arrival | 0.6194 | 0.3983 to 0.8761 | % of the peak | extracted front end |
| charge gain at bin 2 | 20.34 | 19.28 to 21.33 | mV/fC | extracted front end |
| peak time at bin 2 | 10.1 | 8.223 to 12.28 | ns | extracted front end |
| DC level of IN | 0.6692 | 0.6212 to 0.7156 | V | extracted front end |
| output common mode | 1.19 | 1.075 to 1.273 | V | extracted front end |
| supply power, idle | 10.73 | 8.696 to 11.89 | mW | extracted front end |
| equivalent noise charge at 20 pF, from .noise | 1525 | 1352 to 1715 | e rms | extracted front end |
| preamp loop phase margin, detector 15 to 25 pF | 65.34 to 70.47 | 63.24 to 72.8 | deg | extracted front end |
| output DC offset, trim set at 27 C and 1.8 V and held, 20 mismatch seeds | 0.1013 to 3.727 | 0.007874 to 4.626 | mV | extracted front end |
| output DC offset at bin 2 and offset code 8, 20 mismatch seeds | 0.1013 to 14.84 | 0.03857 to 15.31 | mV | extracted front end |
| output DC shift per nA of detector leakage at the corner's temperature | 0.3267 | 0.314 to 0.3476 | mV/nA | extracted front end |
| gain error at 16 fC against 2 fC | 3.208 | 2.916 to 4.91 | % | extracted front end |
| time from a 1 us supply ramp until the supply current exceeds 2 mA | 0.9965 | 0.9324 to 1.31 | us | extracted front end |

<!-- end of characteristics -->

The charge gain rises with the supply, 3.7% (ff_hot) to 6.3% (ss_cold) from 1.71 to 1.89 V, because
node C sits at a fixed level above VSS and the current in its load resistor follows VDD. The highest
gain is at slow transistors, 85 C, 1.89 V and high passives: 21.90 mV/fC in the run above (project
row `gain_ss_hot_high_supply`). The rise at each corner comes from a `signoff sim
signoff/tersa.toml pulse` run of 2026-12-24 that named the six corners and so also ran each of them at
1.89 V.

"Extracted front end" above means its extraction with capacitance only. With the front end's wire
resistance as well (`signoff run signoff/tersa_rc.toml` in `make test`, 2026-12-24) the pulse and
noise at the two corners that the wire-resistance configuration runs are:

| characteristic | tt | ff_hot | unit |
|---|---|---|---|
| charge gain | 20.41 | 19.35 | mV/fC |
| peak time from charge arrival | 10.28 | 11.10 | ns |
| equivalent noise charge at 20 pF, from .noise | 1552 | 1743 | e rms |

These lie within 2% of the capacitance-only figures. The transfer above the band falls 3.3 to 3.6%
faster with wire resistance, which the layout notes discuss.

## Detector leakage

IN is DC coupled, so the strip's leakage current flows into IN and leaves through R_F, and the output
moves with it. The offset code is searched at wafer probe, where no detector is bonded, so the shift
adds to the held offset. A silicon strip's leakage roughly doubles every 7 K. The bench fixture
carries it as a current into IN whose value is stated at 27 C (the parameter `ileak`, 0 unless set)
and grows by that law at the corner's temperature. Every row of the specification runs with no
leakage, and any bench can be given one, for example `signoff sim signoff/tersa.toml noise --corner
ss_hot --at ileak=0.1n`. At 85 C the leakage is about 310 times its value at 27 C.

The leakage bench (`bench/leakage.spice`) trims the channel as the other decks do and takes two
operating points, one with no leakage and one with 5 nA flowing at the corner's temperature. It
prints the shift of V(OUTP) - V(OUTN) per nA (`shift_mv_per_na`, row `leakage_shift`). At each corner
the offset row leaves 8 mV less the worst held offset of the 20 seeds, and that margin divided by the
shift is the leakage the corner allows. The table gives it at the corner's temperature and, by the
7 K law, as the leakage at 27 C that grows to it.

<!-- leakage: written by doc/results.tcl from the last signoff run -->

From `signoff run signoff/tersa.toml` of 2026-12-24 (verdict PASS), with the front end from
its extracted layout (capacitance only) and every other block from its schematic with
estimated wire loads.

| corner | temperature (C) | worst held offset (mV) | shift (mV/nA) | leakage at the corner | the same leakage at 27 C |
|---|---|---|---|---|---|
| tt | 27 | 3.727 | 0.3267 | 13.1 nA | 13.1 nA |
| ss_hot | 85 | 3.805 | 0.3476 | 12.1 nA | 38.7 pA |
| ff_cold | -20 | 4.184 | 0.314 | 12.2 nA | 1.28 uA |
| ss_cold | -20 | 4.626 | 0.3236 | 10.4 nA | 1.09 uA |
| ff_hot | 85 | 3.226 | 0.3348 | 14.3 nA | 45.7 pA |
| ss_cold_hv_high | -20 | 3.579 | 0.3157 | 14 nA | 1.47 uA |

For the sign-off's 20 seeds at its six corners, with the front end extracted with capacitance only,
a detector that leaks at most 38.7 pA at 27 C keeps the offset within 8 mV. Other dies have less
room, so this is no bound for a die. The tightest corner is ss_hot, where that leakage has grown to
12.1 nA at 85 C. Counted at each corner's own temperature, the least leakage is 10.4 nA, at ss_cold.

<!-- end of leakage -->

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

BIN[2:0] and OFS[3:0] are static inputs, and the decoder between them and the trim switches holds
no state. Its paths are timed in the stock OpenROAD flow against a 100 ns virtual clock, with 20 ns
of input delay, 20 ns of output delay and 0.1 pF on each output, at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. The worst setup slack is 57.87 ns at the
slow corner, so a new code reaches every switch within about 2 ns (`signoff sim signoff/tersa.toml
flow` of 2026-12-23). The channel itself then needs a few microseconds to settle, mostly in the
OUTR filter, before the offset search reads the output.

## Trim bins at their edges

The kit's own resistor corners read near -15% and +14% at typical, so they land only in bins 0, 2 and
4. The bins bench (`make bins`) covers the rest. It sets the sheet value of res_high_po in its own
copy of the kit's header and runs the pulse deck at each value. Each point reads TRP with the probe
step that every deck uses (50 uA at 27 C), and is then pulsed with 4 fC into 20 pF, once trimmed and
once at bin 2. Only the sheet value moves, while the resistor heads and the capacitors stay at the
corner's own.

At typical the points lie 0.5% on each side of every bin edge and at -15% and +15%. The heads add a
fixed part to the test resistor, so its resistance is affine in the sheet value, and two probe runs at
the kit's low and high sheet values (277 and 370 ohm/sq) give the sheet value for each reading. A point
that reads more than 0.05% from its target, or lands in another bin than the one meant for it, fails
the bench. At ff_hot and ss_cold the points are the kit's low and high sheet values. Their readings
differ from those at typical because the heads keep the corner's resistor setting and the transistor
corner moves the poly width.

| corner | TRP reading | sheet value (ohm/sq) | bin | gain, trimmed (mV/fC) | peak, trimmed (ns) | gain at bin 2 (mV/fC) | peak at bin 2 (ns) |
|---|---|---|---|---|---|---|---|
| tt | -15.0% | 275.1 | 0 | 19.76 | 9.96 | 19.99 | 8.76 |
| tt | -9.5% | 293.4 | 0 | 19.89 | 10.51 | 20.13 | 9.25 |
| tt | -8.5% | 296.7 | 1 | 20.08 | 9.82 | 20.16 | 9.34 |
| tt | -3.5% | 313.4 | 1 | 20.19 | 10.29 | 20.27 | 9.79 |
| tt | -2.5% | 316.7 | 2 | 20.29 | 9.88 | 20.29 | 9.88 |
| tt | +2.5% | 333.3 | 2 | 20.38 | 10.33 | 20.38 | 10.33 |
| tt | +3.5% | 336.6 | 3 | 20.44 | 9.93 | 20.40 | 10.42 |
| tt | +8.5% | 353.2 | 3 | 20.53 | 10.36 | 20.49 | 10.86 |
| tt | +9.5% | 356.6 | 4 | 20.49 | 9.84 | 20.50 | 10.95 |
| tt | +15.0% | 374.8 | 4 | 20.58 | 10.29 | 20.58 | 11.45 |
| ff_hot | -13.5% | 277.0 | 0 | 18.27 | 10.99 | 18.49 | 9.58 |
| ff_hot | +14.7% | 370.0 | 4 | 19.30 | 10.93 | 19.28 | 12.28 |
| ss_cold | -15.4% | 277.0 | 0 | 19.72 | 9.48 | 19.92 | 8.43 |
| ss_cold | +12.4% | 370.0 | 4 | 20.29 | 9.87 | 20.30 | 10.86 |

The table above and the curve below come from the bins run of `make datasheet` on 2026-12-24, on the
present design with the front end extracted (capacitance only). Over every edge point at typical the
trimmed gain is 19.76 to 20.58 mV/fC and the peak 9.82 to 10.51 ns, and at the kit's low and high
sheet values it is 18.27 to 19.30 mV/fC at ff_hot and 19.72 to 20.29 mV/fC at ss_cold, against the
project's 18.08 to 21.92.

## Model

The Verilog-A model (`model/tersa_channel.va`) takes its parameters at each corner from block benches
on transistors with the front end extracted, and is compared with the channel's own 4 fC pulse.

<!-- model: written by doc/results.tcl from the last signoff run -->

From `signoff run signoff/tersa.toml` of 2026-12-24 (verdict PASS), with the front end from
its extracted layout (capacitance only) and every other block from its schematic with
estimated wire loads. The model's figures come from the model, with its
parameters from block benches on transistors.

| corner | model gain (mV/fC) | transistors (mV/fC) | model peak time (ns) | transistors (ns) | peak error (%) | peak error at bin 2 (%) |
|---|---|---|---|---|---|---|
| tt | 20.4 | 20.34 | 10.14 | 10.1 | 0.2932 | 0.2932 |
| ss_hot | 20.72 | 20.97 | 10.84 | 10.88 | 1.164 | 0.6633 |
| ff_cold | 19.85 | 19.45 | 9.388 | 9.27 | 2.069 | 1.329 |
| ss_cold | 20.01 | 19.72 | 9.638 | 9.482 | 1.469 | 1.069 |
| ff_hot | 19.04 | 19.3 | 10.88 | 10.93 | 1.309 | 0.7649 |
| ss_cold_hv_high | 20.81 | 21.32 | 10.15 | 10.19 | 2.412 | 1.205 |

<!-- end of model -->

The linearity sweep and the pile-up record run on the model through `make records` (outside CI),
with the card that the model bench writes at the corner. In the sweep of 2026-12-24 the model's gain
against 2 fC is -2.3% at 16 fC and -22.0% at 40 fC at tt, where the transistors give -3.2% and
-17.5%, and -6.3% and -26.4% at ss_cold, where the transistors give -4.3% and -23.8%. The model
therefore misses the transistors by 1 to 5 points of gain error at the large charges, because its
limits come from DC sweeps and it lacks the preamp's slight expansion at large pulses.

The pile-up record puts 200 hits at a mean rate of 5 MHz (seed 1, charges of 2.5 fC plus an
exponential tail of mean 2 fC) through the model at tt, and reads each hit where a lone hit of its
charge peaks. The 85 hits with no other hit within 100 ns on either side read within 1.3% rms (2.8%
at worst) of a lone hit, and sit on a baseline 0.96 mV above the quiet one on average (1.99 mV at
worst), from the slow tail of OUTR's filter. Hits closer than about 15 ns to the one before, or with
the next hit before their own peak, are read tens of percent high (up to 222%). The sweep and the
record are those of `make datasheet` on 2026-12-24.

## Four-channel row

`tersa_row4` (`analog/tersa_row4.spice`) puts four slices of the channel on one bias core, with a set
of current lines for each slice, one test resistor, and two supply domains. It is simulated on
transistors, the front ends from their extracted layout (capacitance only) and every other block from
its schematic; the rails between the slices, the lines and the ties are wire estimates, since the
row is not drawn. Substrate coupling is not simulated: the extraction takes capacitance to one
substrate node tied to VSS.

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V | bias, front ends and decoders |
| VDDO, VSSO | supply | 1.71 to 1.89 V | shapers, offset DACs and output followers |
| IN0 to IN3 | input | as IN | strip inputs |
| OUTP0 to OUTP3, OUTN0 to OUTN3 | output | as OUTP, OUTN | each slice's differential pulse |
| BIN[2:0] | static input | CMOS, VDDA | one bin for the four slices |
| OFSi_0 to OFSi_3 | static input | CMOS, VDDA | slice i's offset code |
| TRP | analog | as TRP | the row's one test resistor |

Every bench of the row feeds each supply rail through two package pins (2 nH and 0.2 Ohm a pin) and
returns the detectors to the board's ground. The supply pads sit at the row's centre beside the bias
core. Each domain has 28.8 pF of decoupling, which puts the package's ring near 660 MHz.

From the clean-clone CI run of 2026-12-24 (commit 37221b5), at every corner:

| figure | tt | over the corners | row |
|---|---|---|---|
| gain of each slice, 4 fC after trim | 20.11 to 20.17 mV/fC | 19.13 to 21.16 mV/fC | 17.6 to 22.4 (locked) |
| spread of the four gains | 0.30% | at most 0.59% | at most 2% |
| crosstalk, largest of the twelve pairs | 0.68% | at most 0.74% (ff_cold) | at most 1% (locked) |
| power a channel, idle | 10.61 mW | | at most 14 mW (locked) |
| VDDA current above 8 mA after the domains' ramps, either order | 2.61 us | at most 4.25 us (ss_cold_hv_high) | at most 5 us (locked) |
| the same from the zero-current state | 1.79 us | at most 3.12 us | at most 5 us |
| each slice's VDDA current after start-up | 4.37 mA | 3.36 to 4.72 mA | 2.9 to 5.6 mA |
| each slice's VDDO current after start-up | 1.43 mA | 1.07 to 1.55 mA | 0.9 to 1.85 mA |
| slice 1 unbonded (1 pF): its gain, and how far it strays 200 ns after its peak | 34.0 mV/fC, 0.44% | 0.36 to 0.44% (tt, ss_hot) | at most 5% |
| crosstalk with slice 1 unbonded | 0.84% | 0.81 to 0.84% (tt, ss_hot) | at most 1% |

The crosstalk is about 0.47% between any two slices and 0.68% between the two slices on each side of
the pads, which share a piece of rail. The four gains sit about 1% below the single channel's,
which has no package in its benches.

Reported at tt, with no limit, from the same run:

| figure | value |
|---|---|
| interstrip detector (4 pF to the backplane, 8 pF to each neighbour, outer neighbours grounded), 4 fC into strip 1: its peak | 62.6 mV |
| the neighbours' largest deviation within 200 ns, share of that peak | 14.8% (strip 0), 13.0% (strip 2), 2.1% (strip 3) |
| largest deviation of any output 200 to 500 ns after the charge | 0.56% of that peak |
| input impedance of a slice at 10 MHz | 238 Ohm |
| preamp loop phase margin at 7 and 33 pF, the interstrip detector's lowest and highest modes | 59.0 and 73.3 deg |
| gain from VDDA's board source to a slice's differential output at 1, 10 and 30 MHz | 0.37, 4.0 and 7.3 V/V |
| gain from VDDO's board source, the same | 0.020, 0.11 and 0.17 V/V |
| noise of each slice, in electrons | 1521 to 1523 e |
| coherent noise, sqrt((N_sum^2 - N_0^2 - N_1^2 - N_2^2 - N_3^2) / 12) | 125 e |

Through the strips' own 8 pF the charge spreads to the neighbours by about the ratio of 8 pF to the
preamp's effective input capacitance (about 67 pF at 10 MHz, from 238 Ohm), which the channel's own
input cannot reduce. VDDA must be far quieter than VDDO: 1 mV on VDDA at 10 MHz gives about 4 mV at
the output, near the channel's own 5.0 mV rms of noise.

## Curves

`make datasheet` reruns the benches below and redraws each curve from the tables of its own run.
Every curve below, and the model's linearity and pile-up records above, come from `make datasheet`
on 2026-12-24, on the present design. The curves are drawn by `doc/plots.tcl` with gnuplot, and the
runs are kept in `build/datasheet`. As in the sign-off, the front end is simulated from its extracted
layout (capacitance only) and every other block from its schematic.

![Crosstalk of the four-channel row](crosstalk.png)

The row's crosstalk at tt: for a 4 fC charge into each slice in turn, the other three slices'
largest deviation within 200 ns, in percent of the driven slice's peak, with the 1% limit. The run
is `signoff sim signoff/tersa.toml row --corner tt -j 1 --out build/datasheet/row` (`make
curve-row`), drawn from its printed figures.

![4 fC pulse at every corner](pulse_corners.png)

The 4 fC pulse into 20 pF, trimmed, at each of the six corners, as V(OUTP) - V(OUTN) against the
time from charge arrival (t0 = 100 ns in the deck). The run is
`signoff sim signoff/tersa.toml pulse -j 2 --out build/datasheet/pulse` (`make curve-pulse`), at the
rows' own corners, and the curves are the `pulse_trim.txt` tables in the six corners' folders. It runs
the sign-off's own pulse deck, so on the same design it prints the pulse figures under
Characteristics.

![Gain and peak time against the TRP reading](bins.png)

Gain and peak time at 4 fC against the TRP reading at wafer probe, trimmed and at bin 2. The lines
are the edge sweep at tt, and the single points are the kit's low and high sheet values of
res_high_po at ff_hot and ss_cold. The dotted lines mark the bin edges, halfway between the sweep's
points on either side. Trimmed, each edge takes the peak time back, while at bin 2 it climbs with
the resistance across the whole sweep. The run is
`signoff sim signoff/tersa.toml bins -j 1 --out build/datasheet/bins` (`make curve-bins`), which
runs the three bins rows at their own corners and points. The points are those of its `bins.tsv`
tables, listed under Trim bins at their edges.

![Linearity of the model and the transistors](linearity.png)

Gain against charge as a share of the gain at 2 fC, the model's sweep as lines and the transistors'
pulses at 2, 16 and 40 fC as points, at tt and ss_cold (`make curve-model`, from the tables of
`make records`).

![Pile-up record](pileup.png)

The amplitude error of each hit of the pile-up record against the time since the hit before (`make
curve-model`).

![Front-end layout](tersa_frontend.png)

The front end's layout, rendered by KLayout (`layout/render.py`, `make picture`) from the GDS that
`make layout` draws. "Front-end layout" describes its floorplan.
