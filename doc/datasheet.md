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
| differential peak | 83.6 | 79.29 to 87.62 | mV | extracted front end |
| charge gain | 20.9 | 19.82 to 21.91 | mV/fC | extracted front end |
| peak time from charge arrival | 10.08 | 9.252 to 10.9 | ns | extracted front end |
| largest deviation from baseline from 60 ns after arrival | 0.6346 | 0.4079 to 0.8969 | % of the peak | extracted front end |
| charge gain at bin 2 | 20.9 | 19.83 to 21.94 | mV/fC | extracted front end |
| peak time at bin 2 | 10.08 | 8.206 to 12.25 | ns | extracted front end |
| DC level of IN | 0.6692 | 0.6212 to 0.7156 | V | extracted front end |
| output common mode | 1.19 | 1.075 to 1.273 | V | extracted front end |
| supply power, idle | 10.73 | 8.696 to 11.89 | mW | extracted front end |
| equivalent noise charge at 20 pF, from .noise | 1526 | 1353 to 1716 | e rms | extracted front end |
| preamp loop phase margin, detector 15 to 25 pF | 65.33 to 70.46 | 63.22 to 72.79 | deg | extracted front end |
| output DC offset, trim set at 27 C and 1.8 V and held, 20 mismatch seeds | 0.08146 to 3.92 | 0.01426 to 5.129 | mV | extracted front end |
| output DC offset at bin 2 and offset code 8, 20 mismatch seeds | 0.08146 to 15.38 | 0.08146 to 15.9 | mV | extracted front end |
| output DC shift per nA of detector leakage at the corner's temperature | 0.3371 | 0.3241 to 0.3588 | mV/nA | extracted front end |
| gain error at 16 fC against 2 fC | 3.441 | 3.138 to 5.246 | % | extracted front end |
| time from a 1 us supply ramp until the supply current exceeds 2 mA | 0.9963 | 0.9328 to 1.312 | us | extracted front end |

<!-- end of characteristics -->

"Extracted front end" above means its extraction with capacitance only. With the front end's wire
resistance as well (`signoff run signoff/tersa_rc.toml` in `make test`, 2026-12-24) the pulse and
noise at the two corners that the wire-resistance configuration runs are:

| characteristic | tt | ff_hot | unit |
|---|---|---|---|
| charge gain | 20.97 | 19.88 | mV/fC |
| peak time from charge arrival | 10.20 | 11.01 | ns |
| equivalent noise charge at 20 pF, from .noise | 1555 | 1747 | e rms |

These lie within 2% of the capacitance-only figures. The transfer above the band falls 3.5 to 3.7%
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
| tt | 27 | 3.92 | 0.3371 | 12.1 nA | 12.1 nA |
| ss_hot | 85 | 4.009 | 0.3588 | 11.1 nA | 35.6 pA |
| ff_cold | -20 | 5.129 | 0.3241 | 8.86 nA | 930 nA |
| ss_cold | -20 | 3.795 | 0.3343 | 12.6 nA | 1.32 uA |
| ff_hot | 85 | 3.602 | 0.345 | 12.7 nA | 40.8 pA |
| ss_cold_hv_high | -20 | 3.78 | 0.3254 | 13 nA | 1.36 uA |

A detector that leaks at most 35.6 pA at 27 C keeps the offset within 8 mV at every corner. The
tightest corner is ss_hot, where that leakage has grown to 11.1 nA at 85 C. Counted at each corner's
own temperature, the least leakage is 8.86 nA, at ff_cold.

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
| tt | -15.0% | 275.1 | 0 | 20.22 | 9.82 | 20.52 | 8.62 |
| tt | -9.5% | 293.4 | 0 | 20.16 | 10.32 | 20.48 | 9.12 |
| tt | -8.5% | 296.7 | 1 | 20.37 | 9.62 | 20.47 | 9.22 |
| tt | -3.5% | 313.4 | 1 | 20.31 | 10.12 | 20.41 | 9.62 |
| tt | -2.5% | 316.7 | 2 | 20.40 | 9.72 | 20.40 | 9.72 |
| tt | +2.5% | 333.3 | 2 | 20.34 | 10.12 | 20.34 | 10.12 |
| tt | +3.5% | 336.6 | 3 | 20.39 | 9.72 | 20.33 | 10.22 |
| tt | +8.5% | 353.2 | 3 | 20.33 | 10.12 | 20.27 | 10.62 |
| tt | +9.5% | 356.6 | 4 | 20.30 | 9.62 | 20.26 | 10.72 |
| tt | +15.0% | 374.8 | 4 | 20.24 | 10.02 | 20.20 | 11.22 |
| ff_hot | -13.5% | 277.0 | 0 | 17.95 | 10.82 | 18.24 | 9.42 |
| ff_hot | +14.7% | 370.0 | 4 | 18.52 | 10.72 | 18.45 | 12.12 |
| ss_cold | -15.4% | 277.0 | 0 | 20.14 | 9.32 | 20.38 | 8.22 |
| ss_cold | +12.4% | 370.0 | 4 | 20.23 | 9.52 | 20.22 | 10.52 |

The table above and the curve below come from the bins run of `make datasheet` on 2026-12-23, made
on the channel before the front end was redrawn for its currents (1600 um M1, L = 1 um bleeds), and
have not been run again. In the CI sign-off run of 2026-12-23 on the present design (front end
extracted, capacitance only), the bins rows give at typical a trimmed gain of 20.10 to 20.86 mV/fC
and a peak of 9.82 to 10.42 ns over every edge point, and at the kit's low and high sheet values
18.58 to 19.55 mV/fC at ff_hot and 20.08 to 20.59 mV/fC at ss_cold, against the project's 18.08 to
21.92. Peak times are read on the transient's 0.1 ns grid.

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
| tt | 20.96 | 20.9 | 10.12 | 10.08 | 0.2635 | 0.2635 |
| ss_hot | 21.3 | 21.57 | 10.81 | 10.86 | 1.213 | 0.7102 |
| ff_cold | 20.39 | 19.98 | 9.368 | 9.252 | 2.05 | 1.547 |
| ss_cold | 20.7 | 20.28 | 9.613 | 9.467 | 2.077 | 1.017 |
| ff_hot | 19.55 | 19.82 | 10.84 | 10.9 | 1.369 | 0.8219 |
| ss_cold_hv_high | 21.36 | 21.91 | 10.13 | 10.17 | 2.489 | 1.244 |

<!-- end of model -->

The linearity sweep and the pile-up record run on the model through `make records` (outside CI),
with the card that the model bench writes at the corner. In the sweep of 2026-12-23 the model's gain
against 2 fC is -0.9% at 16 fC and -20.0% at 40 fC at tt, where the transistors give -2.1% and
-16.1%, and -3.0% and -27.1% at ss_cold, where the transistors give -4.3% and -25.9%. The model
therefore misses the transistors by 1 to 4 points of gain error at the large charges, because its
limits come from DC sweeps and it lacks the preamp's slight expansion at large pulses.

The pile-up record puts 200 hits at a mean rate of 5 MHz (seed 1, charges of 2.5 fC plus an
exponential tail of mean 2 fC) through the model at tt, and reads each hit where a lone hit of its
charge peaks. The 85 hits with no other hit within 100 ns on either side read within 1.2% rms (2.5%
at worst) of a lone hit, and sit on a baseline 0.89 mV above the quiet one on average (1.84 mV at
worst), from the slow tail of OUTR's filter. Hits closer than about 15 ns to the one before, or with
the next hit before their own peak, are read tens of percent high (up to 222%).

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

From `signoff sim signoff/tersa.toml row row_startup row_startup_zero` at every corner, 2026-12-24:

| figure | tt | over the corners | row |
|---|---|---|---|
| gain of each slice, 4 fC after trim | 20.67 to 20.73 mV/fC | 19.65 to 21.74 mV/fC | 17.6 to 22.4 (locked) |
| spread of the four gains | 0.30% | at most 0.59% | at most 2% |
| crosstalk, largest of the twelve pairs | 0.69% | at most 0.75% (ff_cold) | at most 1% (locked) |
| power a channel, idle | 10.61 mW | | at most 14 mW (locked) |
| VDDA current above 8 mA after the domains' ramps, either order | 2.59 us | at most 4.24 us (ss_cold_hv_high) | at most 5 us (locked) |
| the same from the zero-current state | 1.79 us | at most 3.11 us | at most 5 us |
| each slice's VDDA current after start-up | 4.37 mA | 3.36 to 4.72 mA | 2.9 to 5.6 mA |
| each slice's VDDO current after start-up | 1.43 mA | 1.07 to 1.55 mA | 0.9 to 1.85 mA |
| slice 1 unbonded (1 pF): its gain, and how far it strays 200 ns after its peak | 35.0 mV/fC, 0.45% | 0.37 to 0.45% (tt, ss_hot) | at most 5% |
| crosstalk with slice 1 unbonded | 0.86% | 0.83 to 0.86% (tt, ss_hot) | at most 1% |

The crosstalk is about 0.48% between any two slices and 0.68% between the two slices on each side of
the pads, which share a piece of rail. The four gains sit about 1% below the single channel's,
which has no package in its benches.

Reported at tt, with no limit (`signoff sim signoff/tersa.toml row_interstrip row_supply row_noise
--corner tt`, and the loop bench with `--at cdet=7p,33p`, 2026-12-24):

| figure | value |
|---|---|
| interstrip detector (4 pF to the backplane, 8 pF to each neighbour, outer neighbours grounded), 4 fC into strip 1: its peak | 64.4 mV |
| the neighbours' largest deviation within 200 ns, share of that peak | 14.8% (strip 0), 13.0% (strip 2), 2.1% (strip 3) |
| largest deviation of any output 200 to 500 ns after the charge | 0.58% of that peak |
| input impedance of a slice at 10 MHz | 238 Ohm |
| preamp loop phase margin at 7 and 33 pF, the interstrip detector's lowest and highest modes | 59.0 and 73.3 deg |
| gain from VDDA's board source to a slice's differential output at 1, 10 and 30 MHz | 0.38, 4.1 and 7.5 V/V |
| gain from VDDO's board source, the same | 0.020, 0.12 and 0.18 V/V |
| noise of each slice, in electrons | 1522 to 1524 e |
| coherent noise, sqrt((N_sum^2 - N_0^2 - N_1^2 - N_2^2 - N_3^2) / 12) | 124 e |

Through the strips' own 8 pF the charge spreads to the neighbours by about the ratio of 8 pF to the
preamp's effective input capacitance (about 67 pF at 10 MHz, from 238 Ohm), which the channel's own
input cannot reduce. VDDA must be far quieter than VDDO: 1 mV on VDDA at 10 MHz gives about 4 mV at
the output, near the channel's own 5.1 mV rms of noise.

## Curves

`make datasheet` reruns the benches below and redraws each curve from the tables of its own run.
The row's crosstalk plot was drawn on 2026-12-24 on the present design. The other curves below, and
the model's linearity and pile-up records above, were drawn on 2026-12-23 before the front end was
redrawn for its currents, the shaper's bias was moved to the gm core and every block took its bias as
a current line, and have not been redrawn since. The layout picture shows the present front end.
The curves are drawn by `doc/plots.tcl` with gnuplot, and the runs are kept in `build/datasheet`.
As in the sign-off, the front end is simulated from its extracted layout and every other block from
its schematic.

![Crosstalk of the four-channel row](crosstalk.png)

The row's crosstalk at tt: for a 4 fC charge into each slice in turn, the other three slices'
largest deviation within 200 ns, in percent of the driven slice's peak, with the 1% limit. The run
is `signoff sim signoff/tersa.toml row --corner tt -j 1 --out build/datasheet/row` (`make
curve-row`), drawn from its printed figures on 2026-12-24, on the present design.

![4 fC pulse at every corner](pulse_corners.png)

The 4 fC pulse into 20 pF, trimmed, at each of the six corners, as V(OUTP) - V(OUTN) against the
time from charge arrival (t0 = 100 ns in the deck). The run is
`signoff sim signoff/tersa.toml pulse --corner tt,ss_hot,ff_cold,ss_cold,ff_hot,ss_cold_hv_high -j 2 --out build/datasheet/pulse`
(`make curve-pulse`), and the curves are the `pulse_trim.txt` tables in its corner folders. It runs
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
