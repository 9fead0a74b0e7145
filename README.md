# TERSA readout channel

TERSA is a hard-macro readout channel for a silicon-strip detector in SKY130 at 1.8 V. A charge impulse
on the strip becomes a differential voltage pulse that peaks 10 ns after the charge arrives, with an
equivalent noise charge under 2200 e rms at 20 pF. Like the QPA02 ("A High Speed, Low Noise ASIC
Preamplifier for Silicon Strip Detectors"), it takes out the spread of the kit's resistors with a
discrete trim chosen at wafer probe from one test resistor, and nulls its DC offset with a 4-bit current
trim.

```
            +------------------ tersa_frontend ------------------+
 IN o-------+ tersa_preamp: M1 - cascode - node C (cap bank) -    |   tersa_shaper         tersa_outbuf
            |   follower -> OUTM, attenuator taps, R_F to IN   +--+-> PMOS pair, R_L  +--> followers --o OUTP
            | tersa_refamp: quarter replica, slow loop ->      |     C_L banks,     |     2 pF each  --o OUTN
            |   VREF (attenuator bottoms), low-pass -> OUTR    +---> degeneration   |
            +--------------------------------------------------+     ^ tersa_ofsdac
 BIN[2:0] o--> tersa_trimdec --> T[3:0], TB[3:0] to every trim bank
 OFS[3:0] o--> tersa_trimdec --> O[3:0], OB[3:0] to tersa_ofsdac
 TRP      o--- tersa_testres (res_high_po to VSS, read with 50 uA at 27 C)
               tersa_bias (beta multiplier and start-up) --> VBN, VBP, VCAS
                          (gm core at M1's density)    --> VBM, bleeds of both preamps
```

The preamps' gain follows gm1 R_C, so the bleeds that set M1's current take their gate from a gm core
of their own: a beta multiplier whose diode is a slice of M1 at M1's length and current density. It
holds gm1 R_C within about 2% over process, supply and temperature, where the main core, built for
devices at L = 1 um, let the gain fall 20% with fast transistors hot at low supply.

## Results

<!-- results: written by doc/results.tcl from the last signoff run -->

From `signoff run signoff/tersa.toml` on 2026-12-23 (verdict OPEN), every figure from the
schematic with estimated wire loads. Worst is the worst value over the corners, seeds and
detector loads of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak at 4 fC, after trim, at typical | at least 40 | 78.63 | mV | tt | 78.63 | 78.63 | met on the schematic |
| Differential peak at 4 fC, after trim | at least 40 | 73.35 | mV | ff_cold | 73.35 | 84.23 | met on the schematic |
| Equivalent noise charge at 20 pF, from .noise | at most 2200 | 1847 | e | ss_hot | 1431 | 1847 | met on the schematic |
| Differential charge gain at 4 fC, after trim | at least 17.6, at most 22.4 | 18.34 | mV/fC | ff_cold | 18.34 | 21.06 | met on the schematic |
| Differential charge gain at 4 fC, bin 2 and offset code 8 (reported) | no limit | 19.66 | mV/fC | tt | 18.86 | 20.78 | measured on the schematic (stretch) |
| Peaking time from charge arrival at 4 fC, after trim | at least 8, at most 12 | 9.02 | ns | ff_cold | 9.02 | 10.72 | met on the schematic |
| Largest deviation from baseline from 60 ns after arrival, share of the peak | at most 5 | 1.011 | % | ff_cold | 0.5015 | 1.011 | met on the schematic |
| Preamp loop phase margin, detector 15 to 25 pF, trim applied | at least 50 | 56.61 | deg | ss_cold cdet=15p | 56.61 | 70.08 | met on the schematic |
| Differential output DC offset, trim set for each seed at 27 C and 1.8 V and held | at most 8 | 4.45 | mV | ss_hot sample 9 | 0.01425 | 4.45 | met on the schematic |
| Differential output DC offset, bin 2 and offset code 8 (reported) | no limit | 1.468 | mV | tt sample 1 | 0.2022 | 12.53 | measured on the schematic (stretch) |
| Supply power, idle | at most 14 | 10.17 | mW | tt | 10.17 | 10.17 | met on the schematic |
| Reference preamp loop phase margin, trim applied | at least 50 | 89.89 | deg | ss_cold | 89.89 | 90.02 | met on the schematic |
| Time from the start of a 1 us supply ramp until the supply current exceeds 2 mA | at most 5 | 0.9918 | us | ss_hot | 0.861 | 0.9918 | met on the schematic |
| Verilog-A model against transistors, peak at 4 fC | at most 5 |  | % |  |  |  | not measured |
| Decoder self-checking bench, all inputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decoder power-up test in Icarus, outputs still unknown | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the decoder's stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst slack of the decoder at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack of the decoder at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Gain error at 16 fC against 2 fC | at most 5 | 3.361 | % | ss_cold | 2.282 | 3.361 | met on the schematic (stretch) |
| Equivalent noise charge at 20 pF, typical | at most 1600 | 1617 | e | tt | 1617 | 1617 | missed on the schematic (stretch) |
| VDD - V(C) of the preamp, bleed saturated | at least 0.3 | 0.35755 | V | ss_cold | 0.35755 | 0.69157 | met on the schematic |
| VDD less the shaper's source nodes, the smaller of the two | at least 0.25 | 0.3841 | V | ss_cold | 0.3841 | 0.72084 | met on the schematic |
| Preamp open-loop gain V(C)/V(IN) at 1 kHz | at least 140 | 252.4 |  | ss_hot | 252.4 | 266.3 | met on the schematic |
| Preamp node-C pole | at least 80 | 35.87 | MHz | ss_cold | 35.87 | 42.33 | missed on the schematic |
| Start-up branch current 20 us after a 1 us ramp | at most 1 | 5.0225e-07 | uA | ss_hot | 1.9705e-10 | 5.0225e-07 | met on the schematic |
| Supply current over the last 1 us of the 1 us ramp bench | at least 3.5, at most 9 | 4.19 | mA | ss_cold | 4.19 | 6.188 | met on the schematic |
| Supply current at the end of a 10 ms ramp | at least 3.5, at most 9 | 4.1942 | mA | ss_cold | 4.1942 | 6.1876 | met on the schematic |
| Output common mode at the end of a 10 ms ramp | at least 0.9, at most 1.5 | 1.3215 | V | ss_cold | 1.2639 | 1.3215 | met on the schematic |
| Supply current 40 us after a start from the zero-current state | at least 3.5, at most 9 | 4.1942 | mA | ss_cold | 4.1942 | 6.1876 | met on the schematic |
| Output common mode 40 us after a start from the zero-current state | at least 0.9, at most 1.5 | 1.3215 | V | ss_cold | 1.2639 | 1.3215 | met on the schematic |

<!-- end of results -->

Rows named in `signoff/pending` are not met yet, and the parts listed there are not built yet. The
datasheet is in `doc/datasheet.md`; the design review and its coverage in `doc/design_review.rst`.

## Running

| command | what it does |
|---|---|
| `make` | builds the decoder's netlist from its RTL and the front end's layout, and runs the sign-off of the channel and of the front end |
| `make test` | the tests of the trim procedure and of the bench measurements, then `signoff run` on every configuration in `signoff/` |
| `make pulse CORNER=ss_hot` | one bench at one corner (also noise, loop, ofsdac_loop, bias_loop, startup, startup_slow, startup_zero, linearity, offset, logic, bins) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.md`) |
| `make results` | copies the last run's table into this file |
| `make layout` | draws the front end into `build/layout` (`doc/layout.md`) |
| `make picture` | renders the front end's layout into `doc/tersa_frontend.png` |

The project needs `signoff`, the sign-off command of this machine, besides ngspice, Yosys (with
`read_slang`), Icarus Verilog, Magic, Tcl, Python 3 with pytest, and the sky130A kit under `$PDK_ROOT`;
the picture of the layout needs the klayout module of `$PYTHON_EXE`.
`.ci/run` installs what a fresh runner lacks and runs `make test`. Only a run whose last line reads
SIGNOFF PASS is signed off; until every row is met the run ends SIGNOFF OPEN, with the open items
printed from `signoff/pending`.

`.ci/run` took 64 s on a clean clone on 8 cores (2026-12-23), most of it in `signoff run`.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the top level `tersa_channel` |
| `layout/` | the front end's layout script and the script that renders its picture |
| `rtl/` | the trim decoder in SystemVerilog, its testbenches, its synthesis and SPICE scripts |
| `bench/` | the ngspice decks and their measurement script |
| `trim/` | the production trim procedure and the offset bench that drives it |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the trim procedure and of the measurements, known-answer cases and planted faults |
| `doc/` | datasheet, front-end layout, design review, design failures |
