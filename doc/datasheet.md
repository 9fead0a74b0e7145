# TERSA datasheet

TERSA turns the charge of one silicon strip into a differential voltage pulse. A positive charge
flowing into IN raises V(OUTP) - V(OUTN) by about 20 mV/fC, with the peak 10 ns after the charge
arrives. The channel runs from one 1.71 to 1.89 V supply between -20 and 85 C and draws about 9 mW
at typical. These figures, and the DC levels of IN and the outputs in the table below (pulse bench,
`in_dc_v` and `out_cm_v` at tt), come from the sign-off run of 2026-12-23, with the front end from
its extracted layout.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, one ground |
| IN | input | about 0.67 V DC | strip input, DC coupled; positive charge flows into IN |
| OUTP, OUTN | output | about 1.28 V common mode | differential pulse, each side into 2 pF |
| BIN[2:0] | static input | CMOS | trim bin 0 to 4 read from the test resistor; 5 to 7 act as 4 |
| OFS[3:0] | static input | CMOS | offset code, offset binary; code 8 applies no correction |
| TRP | analog | about 0.5 V at 50 uA | test resistor to VSS, for wafer probe only |

## Characteristics

Every figure below comes from the channel as the sign-off configuration simulates it, with the
front end (`tersa_frontend`) from its extracted layout (capacitance only) and the other blocks from
their schematics with estimated wire loads. Each is given at tt and as the range over the six
corners of the sign-off. The model's own figures are under Model.

| corner | transistors | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_hot | slow | 1.71 | 85 | high |
| ff_cold | fast | 1.89 | -20 | low |
| ss_cold | slow | 1.71 | -20 | low |
| ff_hot | fast | 1.71 | 85 | high |
| ss_cold_hv_high | slow | 1.89 | -20 | high |

The pulse figures are for 4 fC into 20 pF on IN, with the trim that the deck reads from TRP, unless
the row says bin 2 (untrimmed, offset code 8).

| characteristic | tt | over the corners | unit | source |
|---|---|---|---|---|
| differential peak | 81.49 | 74.10 to 85.74 | mV | extracted front end, pulse run |
| charge gain | 20.37 | 18.52 to 21.43 | mV/fC | extracted front end, pulse run |
| peak time from charge arrival | 9.92 | 9.02 to 10.72 | ns | extracted front end, pulse run |
| largest deviation from baseline from 60 ns after arrival | 0.58 | 0.36 to 0.87 | % of the peak | extracted front end, pulse run |
| charge gain at bin 2 | 20.37 | 18.45 to 21.36 | mV/fC | extracted front end, pulse run |
| peak time at bin 2 | 9.92 | 8.02 to 12.12 | ns | extracted front end, pulse run |
| DC level of IN | 0.670 | 0.622 to 0.716 | V | extracted front end, pulse run |
| output common mode | 1.282 | 1.142 to 1.380 | V | extracted front end, pulse run |
| supply power, idle | 9.09 | 7.51 to 10.29 | mW | extracted front end, pulse run |
| equivalent noise charge at 20 pF, from .noise | 1706 | 1488 to 1937 | e rms | extracted front end, sign-off run |
| preamp loop phase margin, detector 15 to 25 pF | | 55.2 to 69.7 | deg | extracted front end, sign-off run |
| output DC offset, trim set at 27 C and 1.8 V and held, 20 mismatch seeds | | 0.01 to 6.16 | mV | extracted front end, sign-off run |
| gain error at 16 fC against 2 fC | 2.1 | 1.9 to 4.3 | % | extracted front end, sign-off run |
| time from a 1 us supply ramp until the supply current exceeds 2 mA | | 0.83 to 0.95 | us | extracted front end, sign-off run |

The pulse run is the one that `make datasheet` makes for the curves (see Curves), and its figures
are the `name = number` lines that it prints for each corner. They equal those of the sign-off run,
which runs the same deck. The sign-off run is `signoff run signoff/tersa.toml` of 2026-12-23, whose
rows are listed in "TERSA readout channel", section Results. The rows without a tt value have only
their range there.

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

At typical the trimmed gain stays within 20.16 to 20.40 mV/fC and the peak within 9.62 to 10.32 ns
at every point, while at bin 2 the peak would run from 8.62 to 11.22 ns. Inside a bin the peak time
rises by about 0.5 ns as the resistance rises, and each edge takes it back. At ff_hot the low sheet
value gives the least gain of the channel, 17.95 mV/fC in bin 0, against 17.6. Peak times are read on
the transient's 0.1 ns grid.

The figures come from the bins rows of the sign-off run of 2026-12-23, with the front end from its
extracted layout. The bins run of `make datasheet` (see Curves) printed the same figures. Each run
also writes its points to `bins.tsv` in its folder.

## Model

The Verilog-A model (`model/tersa_channel.va`) takes its parameters at each corner from block benches
on transistors with the front end extracted, and is compared with the channel's own 4 fC pulse.
These figures come from the model rows of the sign-off run of 2026-12-23.

| corner | bin | model peak (mV) | transistors (mV) | error (%) | error at bin 2 (%) | model peak time (ns) |
|---|---|---|---|---|---|---|
| tt | 2 | 82.39 | 81.49 | 1.11 | 1.11 | 10.02 |
| ss_hot | 4 | 81.45 | 81.54 | 0.11 | 0.42 | 10.72 |
| ff_cold | 0 | 82.26 | 80.14 | 2.65 | 2.07 | 9.22 |
| ss_cold | 0 | 82.64 | 80.57 | 2.57 | 1.92 | 9.42 |
| ff_hot | 4 | 74.08 | 74.10 | 0.03 | 0.58 | 10.72 |
| ss_cold_hv_high | 4 | 85.37 | 85.74 | 0.43 | 0.30 | 9.92 |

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

## Curves

`make datasheet` reruns the benches below and redraws each curve from the tables of its own run.
The curves are drawn by `doc/plots.tcl` with gnuplot, and the runs are kept in `build/datasheet`.
As in the sign-off, the front end is simulated from its extracted layout and every other block from
its schematic.

![4 fC pulse at every corner](pulse_corners.png)

The 4 fC pulse into 20 pF, trimmed, at each of the six corners, as V(OUTP) - V(OUTN) against the
time from charge arrival (t0 = 100 ns in the deck). The run is
`signoff sim signoff/tersa.toml pulse --corner tt,ss_hot,ff_cold,ss_cold,ff_hot,ss_cold_hv_high -j 2 --out build/datasheet/pulse`
(`make curve-pulse`), and the curves are the `pulse_trim.txt` tables in its corner folders. The
figures it printed are the pulse rows under Characteristics.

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
