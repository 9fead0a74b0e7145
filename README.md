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
            | bias diodes: the bleeds' line, MP's line, VBN,   |     ^ tersa_ofsdac
            |   the cascodes' stack                            |
            +--------------------------------------------------+
 BIN[2:0] o--> tersa_trimdec --> T[3:0], TB[3:0] to every trim bank
 OFS[3:0] o--> tersa_trimdec --> O[3:0], OB[3:0] to tersa_ofsdac
 TRP      o--- tersa_testres (res_high_po to VSS, read with 50 uA at 27 C)
               tersa_bias (beta multiplier and start-up)   --> IBN, ICAS (front end), IDAC (DAC),
                          (gm core at M1's density)             IOB (followers), IBM, IMP (front end),
                                                                ISH (shaper): each a current into a
                                                                diode of the block it biases
```

The signal path (`tersa_frontend`, `tersa_shaper`, `tersa_ofsdac`, `tersa_outbuf` and its own
`tersa_trimdec`) is one subcircuit, `tersa_slice`, on two supply domains: VDDA and VSSA for the
decoder and the front end, VDDO and VSSO for the shaper, the DAC and the followers.
`tersa_channel` is one slice with its own bias and test resistor, the two domains tied at its VDD
pin. `tersa_row4` (`analog/tersa_row4.spice`) is the four-channel row: four slices on one bias core
with a line set each, one test resistor, BIN[2:0] bussed to the four decoders, an offset code a
slice, decoupling in each domain, and the rails' resistance between the slices as wire estimates.

The preamps' gain follows gm1 R_C, so the bleeds that set M1's current take their current from a gm
core of their own: a beta multiplier whose diode is a slice of M1 at M1's length and current
density. Its current leaves the bias block through cascoded sinks as lines, and each line ends in a
diode inside the front end, drawn beside the devices it biases and tied to the same local rail: the
bleeds' line in a PMOS diode that is one finger of the 4:1 bleed row, the current sources' line in a
diode beside XMP, a 20 uA line into the sinks' diode and a 10 uA line into the cascodes' diode stack. A voltage
referred to the macro's pins would carry the rails' drop into every gate. The shaper, the DAC and the
followers take theirs the same way, each line ending in a diode of the block. The shaper's tails and
sinks take their line from the same gm core, because the pair runs near gm/Id = 15, where the main
core's law (gm R for devices at L = 1 um in strong inversion) let the shaper's pulse gain drift 6% each way
with temperature (scratch runs of the schematic, see the design failures).

The bleeds are pfet_01v8_lvt at L = 2 um and gm/Id near 4: half the gm of the earlier L = 1 um
bleed at the same current, which halves their share of the noise, and the lvt threshold leaves the
line's diode room for its cascoded sink at 1.71 V. M1 is 208 fingers of 10 um by 0.5 um at about 3.1
mA and 55 mS (operating point of the schematic at tt), with its gates contacted at both ends. The node-C
pole sits near 60 MHz and the shaper's pole lower, which keeps the 10 ns peak and leaves the preamp
loop at least 60 degrees of margin at 15 pF.

The front end is drawn for the resistance of the nets that carry its signal current as well as for
its DC currents. IN runs on metal4 straps over M1's gate bars and never enters the routing channel,
the cascode sits over the centre of the input pair on a wide D1 strap, and OUTM has a wide track.
The channel is signed off twice: `signoff/tersa.toml` on the front end extracted with capacitance
only, and `signoff/tersa_rc.toml`, which runs the pulse and noise benches at tt and ff_hot on the
front end extracted with its wire resistance. `make agreement` then compares gain, peaking time, ENC
and the transfer's shape between the two reports of the same run (`doc/layout.md`).

## Decoder

The trim decoder `tersa_trimdec` is static logic with no clock and no state. `make trimdec` maps it
with Yosys into the SPICE subcircuit that the channel's benches simulate. `make flow` takes the same
RTL through the stock OpenROAD-flow-scripts flow on sky130hd, from synthesis to a routed GDS in
`build/flow`, in under a minute on 2 cores. The routed block holds 11 logic cells and the 23 port
buffers that the flow adds. The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners together, with a 5% derate (1.05 late, 0.95 early) and a hold margin
of 0.1 ns. Its constraints time every input-to-output path against a 100 ns virtual clock, with 20 ns
of input delay, 20 ns of output delay and 0.1 pF on each output. The code is written once at wafer
probe and then held, so nothing needs a faster period.

| Worst slack | Slow corner | Fast corner |
|---|---|---|
| Setup | 57.87 ns | 59.33 ns |
| Hold | 40.87 ns | 40.31 ns |

These figures come from the stock flow's final reports, in `signoff sim signoff/tersa.toml flow --out
build/flowsim` on 2026-12-23. The stock final report gives only the worst slack over both corners,
so the flow's last step also writes each corner's own. The router's DRC and antenna checks and the
final report's slew, capacitance and fanout checks found no violation. Hold is the tighter check at
both corners because the output delay also sets the hold requirement (-20 ns).

## Model

`model/tersa_channel.va` is a Verilog-A model of the channel for OpenVAF and ngspice, written with
`ddt` only. It takes the detector current on IN and gives OUTP and OUTN. The preamp is a
transimpedance loop: the input node carries the amplifier's own capacitance beside the detector's,
the open loop from IN to node C has the gain A0 and a pole pair (node C and the cascode node), the
follower drives OUTM, and the attenuator tap returns k V(OUTM) through R_F with the tap's own pole.
The shaper has its gain, a pole pair and a soft output limit, and the followers their gain, pole and
limit about the output common mode. One more term carries a coupling that the blocks' schematics
don't show at a glance: above the corner of the OUTR filter (about 380 kHz), the shaper pair's gate
capacitance moves OUTR with about 17% of OUTM, which takes the same share off the pulse. Every
parameter is given for each of the five trim bins, and the parameter `bin` picks one.

The `model` bench (`bench/model.tcl`) takes every parameter from block benches on transistors at the
corner, with the front end extracted. The channel's pulse comes first and gives the corner's bin;
`bench/model_blocks.spice` then runs at that bin and at bin 2, the two that the model's pulses use:
an AC analysis with the detector current driving the closed loop, one with 1 V in the loop break
(the tap ratio with no current in R_F), and a 6 ms ramp of the detector current to 6 uA, static to
0.01%, for the large-signal limits. The card holds the bins fitted; the others keep the model's
defaults. The lowpass
blocks are fitted from 2 to 100 MHz, where the pulse lies, and OUTR's share from 10 kHz to 3 MHz.
The bench then runs the model's 4 fC pulse at the corner's bin and at bin 2 against the channel's
pulse on transistors, and prints `peak_error_pct` and the model's gain and peak time. `make
model` compiles the model into `build/model`; the bench compiles its own copy.

`make records` runs the model's linearity sweep (0.5 to 40 fC at tt and ss_cold, with the
transistors' 2, 16 and 40 fC beside it) and a 200-hit pile-up record at tt, outside CI. Their
results are in the datasheet, misses included.

## Results

<!-- results: written by doc/results.tcl from the last signoff run -->

From `signoff run signoff/tersa.toml` on 2026-12-24 (verdict PASS), the front end from
its extracted layout (capacitance only) and every other block from its schematic with
estimated wire loads. Worst is the worst value over the corners, seeds and
detector loads of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential peak at 4 fC, after trim, at typical | at least 40 | 81.35 | mV | tt | 81.35 | 81.35 | met, front end extracted |
| Differential peak at 4 fC, after trim | at least 40 | 77.18 | mV | ff_hot | 77.18 | 85.29 | met, front end extracted |
| Equivalent noise charge at 20 pF, from .noise | at most 2200 | 1715 | e | ff_hot | 1352 | 1715 | met, front end extracted |
| Differential charge gain at 4 fC, after trim | at least 17.6, at most 22.4 | 21.32 | mV/fC | ss_cold_hv_high | 19.3 | 21.32 | met, front end extracted |
| Differential charge gain at 4 fC, bin 2 and offset code 8 (reported) | no limit | 20.34 | mV/fC | tt | 19.28 | 21.33 | measured, front end extracted (stretch) |
| Peaking time from charge arrival at 4 fC, after trim | at least 8, at most 12 | 10.93 | ns | ff_hot | 9.27 | 10.93 | met, front end extracted |
| Largest deviation from baseline from 60 ns after arrival, share of the peak | at most 5 | 0.8761 | % | ff_cold | 0.3983 | 0.8761 | met, front end extracted |
| Preamp loop phase margin, detector 15 to 25 pF, trim applied | at least 50 | 63.24 | deg | ss_cold_hv_high cdet=15p | 63.24 | 72.8 | met, front end extracted |
| Differential output DC offset, trim set for each seed at 27 C and 1.8 V and held | at most 8 | 4.626 | mV | ss_cold sample 9 | 0.007874 | 4.626 | met, front end extracted |
| Differential output DC offset, bin 2 and offset code 8 (reported) | no limit | 14.84 | mV | tt sample 1 | 0.03857 | 15.31 | measured, front end extracted (stretch) |
| Supply power, idle | at most 14 | 10.73 | mW | tt | 10.73 | 10.73 | met, front end extracted |
| Reference preamp loop phase margin, trim applied | at least 50 | 89.31 | deg | ss_cold | 89.31 | 89.52 | met, front end extracted |
| Time from the start of a 1 us supply ramp until the supply current exceeds 2 mA | at most 5 | 1.31 | us | ss_cold_hv_high | 0.9324 | 1.31 | met, front end extracted |
| Verilog-A model against transistors, peak at 4 fC | at most 5 | 2.412 | % | ss_cold_hv_high | 0.2932 | 2.412 | met, front end extracted |
| Decoder self-checking bench, all inputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decoder power-up test in Icarus, outputs still unknown | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the decoder's stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst slack of the decoder at the slow corner, 5% derate | at least 0 | 40.868 | ns | tt | 40.868 | 40.868 | met |
| Worst slack of the decoder at the fast corner, 5% derate | at least 0 | 40.306 | ns | tt | 40.306 | 40.306 | met |
| Gain error at 16 fC against 2 fC | at most 5 | 4.91 | % | ss_cold_hv_high | 2.916 | 4.91 | met, front end extracted (stretch) |
| Equivalent noise charge at 20 pF, typical | at most 1600 | 1525 | e | tt | 1525 | 1525 | met, front end extracted (stretch) |
| Smallest differential charge gain of the four slices of the row at 4 fC, after trim | at least 17.6 | 19.13 | mV/fC | ff_hot | 19.13 | 21.12 | met, front end extracted |
| Largest differential charge gain of the four slices of the row at 4 fC, after trim | at most 22.4 | 21.16 | mV/fC | ss_cold_hv_high | 19.17 | 21.16 | met, front end extracted |
| Largest deviation of any other slice's output within 200 ns of a 4 fC arrival, share of the driven peak | at most 1 | 0.7412 | % | ff_cold | 0.6133 | 0.7412 | met, front end extracted |
| Supply power of the row, idle, a channel | at most 14 | 10.61 | mW | tt | 10.61 | 10.61 | met, front end extracted |
| Time from the start of a 1 us ramp of both supplies until the row's VDDA current exceeds 8 mA | at most 5 | 4.25 | us | ss_cold_hv_high | 2.079 | 4.25 | met, front end extracted |
| Differential output DC offset, trim set at 27 C and 1.8 V and held, slow and cold at 1.89 V with high passives | at most 8 | 3.579 | mV | ss_cold_hv_high sample 6 | 0.01429 | 3.579 | met, front end extracted |
| Equivalent noise charge at 20 pF, from .noise, M1's drawn gate resistance in series with IN | at most 1760 | 1715 | e | ff_hot | 1352 | 1715 | met, front end extracted |
| Preamp loop phase margin at 15 pF, trim applied | at least 60 | 63.24 | deg | ss_cold_hv_high cdet=15p | 63.24 | 68.33 | met, front end extracted |
| Differential charge gain at 4 fC, after trim, inside 80% of the specification's window | at least 18.08, at most 21.92 | 21.32 | mV/fC | ss_cold_hv_high | 19.3 | 21.32 | met, front end extracted |
| Supply power, idle, at typical | at most 11 | 10.73 | mW | tt | 10.73 | 10.73 | met, front end extracted |
| Differential charge gain at 4 fC, after trim, slow and cold at 1.89 V | at least 18.08, at most 21.92 | 20.97 | mV/fC | ss_cold vdd=1.89 | 20.97 | 20.97 | met, front end extracted |
| Differential charge gain at 4 fC, after trim, slow and hot at 1.89 V with high passives | at least 17.6, at most 22.4 | 21.9 | mV/fC | ss_hot vdd=1.89 | 21.9 | 21.9 | met, front end extracted |
| VDD - V(C) of the preamp, bleed saturated | at least 0.3 | 0.36973 | V | ss_cold | 0.36973 | 0.64399 | met, front end extracted |
| VDD less the shaper's source nodes, the smaller of the two | at least 0.25 | 0.34188 | V | ss_cold | 0.34188 | 0.79019 | met, front end extracted |
| Preamp open-loop gain V(C)/V(IN) at 1 kHz | at least 140 | 244.7 |  | ss_cold | 244.7 | 266.1 | met, front end extracted |
| Preamp node-C pole after trim | at least 54, at most 66 | 63.54 | MHz | ss_cold_hv_high | 59.85 | 63.54 | met, front end extracted |
| Preamp node-C pole at bin 2 (reported) | no limit | 60.01 | MHz | tt | 49.65 | 74.16 | measured, front end extracted (stretch) |
| Peaking time from charge arrival at 4 fC, bin 2 and offset code 8 (reported) | no limit | 10.1 | ns | tt | 8.223 | 12.28 | measured, front end extracted (stretch) |
| \|H(100 MHz)\| / \|H(10 MHz)\| from the detector current to the output (reported) | no limit | 0.05158 |  | tt | 0.04223 | 0.06198 | measured, front end extracted (stretch) |
| DC shift of V(OUTP) - V(OUTN) per nA of detector leakage into IN at the corner's temperature, trimmed, operating points at 0 and 5 nA (reported) | no limit | 0.3267 | mV/nA | tt | 0.31404 | 0.34764 | measured, front end extracted (stretch) |
| Current of both start-up branches 20 us after a 1 us ramp | at most 1 | 3.3836e-06 | uA | ff_hot | 4.1136e-10 | 3.3836e-06 | met, front end extracted |
| Supply current over the last 1 us of the 1 us ramp bench | at least 3.5, at most 9 | 4.6 | mA | ss_cold_hv_high | 4.6 | 6.387 | met, front end extracted |
| Supply current at the end of a 10 ms ramp | at least 3.5, at most 9 | 4.6013 | mA | ss_cold_hv_high | 4.6013 | 6.3871 | met, front end extracted |
| Output common mode at the end of a 10 ms ramp | at least 0.9, at most 1.5 | 1.0753 | V | ff_hot | 1.0753 | 1.2732 | met, front end extracted |
| Supply current 40 us after a start from the zero-current state | at least 3.5, at most 9 | 4.6013 | mA | ss_cold_hv_high | 4.6013 | 6.3871 | met, front end extracted |
| Output common mode 40 us after a start from the zero-current state | at least 0.9, at most 1.5 | 1.0753 | V | ff_hot | 1.0753 | 1.2732 | met, front end extracted |
| Offset DAC unit reference loop phase margin, return ratio from two current injections | at least 50 | 80.99 | deg | ff_cold | 80.99 | 98.21 | met, front end extracted |
| Bias core positive-feedback loop gain, largest magnitude from 10 Hz to 10 GHz | at most 0.8 | 0.5163 |  | ss_cold | 0.4841 | 0.5163 | met, front end extracted |
| Preamp gm core positive-feedback loop gain, largest magnitude from 10 Hz to 10 GHz | at most 0.8 | 0.3304 |  | ss_cold | 0.3096 | 0.3304 | met, front end extracted |
| Differential charge gain at 4 fC, after trim, TRP read 0.5% each side of every bin edge and at +-15% | at least 17.6, at most 22.4 | 20.58 | mV/fC | tt edge_guard_pct=0.5 edge_part=5 | 19.76 | 20.58 | met, front end extracted |
| Peaking time from charge arrival at 4 fC, after trim, TRP read 0.5% each side of every bin edge and at +-15% | at least 8, at most 12 | 10.51 | ns | tt edge_guard_pct=0.5 edge_part=1 | 9.822 | 10.51 | met, front end extracted |
| Differential charge gain at 4 fC, after trim, res_high_po at the kit's low and high sheet values | at least 18.08, at most 21.92 | 18.27 | mV/fC | ff_hot res_factor=1 | 18.27 | 20.29 | met, front end extracted |
| Model's differential charge gain at 4 fC, parameters from the corner's block benches | at least 17.6, at most 22.4 | 19.04 | mV/fC | ff_hot | 19.04 | 20.81 | met, front end extracted |
| Model's peaking time from charge arrival at 4 fC | at least 8, at most 12 | 10.88 | ns | ff_hot | 9.388 | 10.88 | met, front end extracted |
| Verilog-A model against transistors, peak at 4 fC, bin 2 and offset code 8 | at most 5 | 1.329 | % | ff_cold | 0.2932 | 1.329 | met, front end extracted |
| VDDA current of the channel's slice, idle (reported; the row's windows come from it) | no limit | 4.414 | mA | tt | 3.443 | 4.737 | measured, front end extracted (stretch) |
| VDDO current of the channel's slice, idle (reported; the row's windows come from it) | no limit | 1.434 | mA | tt | 1.069 | 1.546 | measured, front end extracted (stretch) |
| Smallest VDDA current of the row's four slices after either order of the domains' ramps | at least 2.9 | 3.363 | mA | ss_cold_hv_high | 3.363 | 4.719 | met, front end extracted |
| Largest VDDA current of the row's four slices after either order of the domains' ramps | at most 5.6 | 4.722 | mA | ss_cold | 3.364 | 4.722 | met, front end extracted |
| Smallest VDDO current of the row's four slices after either order of the domains' ramps | at least 0.9 | 1.069 | mA | ss_cold_hv_high | 1.069 | 1.545 | met, front end extracted |
| Largest VDDO current of the row's four slices after either order of the domains' ramps | at most 1.85 | 1.545 | mA | ff_cold | 1.069 | 1.545 | met, front end extracted |
| Time from a start of the row in the zero-current state until its VDDA current exceeds 8 mA | at most 5 | 3.115 | us | ss_cold_hv_high | 0.06823 | 3.115 | met, front end extracted |
| Smallest VDDA current of the row's four slices after a start from the zero-current state | at least 2.9 | 3.393 | mA | ss_cold_hv_high | 3.393 | 4.724 | met, front end extracted |
| Smallest VDDO current of the row's four slices after a start from the zero-current state | at least 0.9 | 1.069 | mA | ss_cold_hv_high | 1.069 | 1.545 | met, front end extracted |
| Largest of the row's four gains over the smallest, at 4 fC after trim | at most 2 | 0.5923 | % | ss_cold | 0.1822 | 0.5923 | met, front end extracted |
| Largest deviation of a slice's output from 200 ns after its own arrival to the next, share of its peak, slice 1 unbonded | at most 5 | 0.4391 | % | tt cdet1=1p | 0.3611 | 0.4391 | met, front end extracted |
| Crosstalk over the twelve pairs with slice 1 unbonded | at most 1 | 0.8367 | % | tt cdet1=1p | 0.8061 | 0.8367 | met, front end extracted |
| Largest neighbour deviation within 200 ns, share of strip 1's peak, 4 pF to the backplane and 8 pF to each neighbour (reported) | no limit | 14.83 | % | tt | 14.83 | 14.83 | measured, front end extracted (stretch) |
| Largest deviation of any output 200 to 500 ns after the charge, share of strip 1's peak, interstrip detector (reported) | no limit | 0.5638 | % | tt | 0.5638 | 0.5638 | measured, front end extracted (stretch) |
| Preamp loop phase margin at 7 and 33 pF, the interstrip detector's lowest and highest modes (reported) | no limit | 59.03 | deg | tt cdet=7p | 59.03 | 73.29 | measured, front end extracted (stretch) |
| Magnitude of slice 1's input impedance at 10 MHz (reported) | no limit | 237.67 | Ohm | tt | 237.67 | 237.67 | measured, front end extracted (stretch) |
| Coherent noise of the row, sqrt((N_sum^2 - N_0^2 - N_1^2 - N_2^2 - N_3^2) / 12), signed as its radicand (reported) | no limit | 124.8 | e | tt | 124.8 | 124.8 | measured, front end extracted (stretch) |
| Gain from VDDA's board source to slice 1's differential output at 1 MHz, through the package (reported) | no limit | 0.36822 | V/V | tt | 0.36822 | 0.36822 | measured, front end extracted (stretch) |
| Gain from VDDA's board source to slice 1's differential output at 10 MHz, through the package (reported) | no limit | 4.0036 | V/V | tt | 4.0036 | 4.0036 | measured, front end extracted (stretch) |
| Gain from VDDA's board source to slice 1's differential output at 30 MHz, through the package (reported) | no limit | 7.274 | V/V | tt | 7.274 | 7.274 | measured, front end extracted (stretch) |
| Gain from VDDO's board source to slice 1's differential output at 1 MHz, through the package (reported) | no limit | 0.019665 | V/V | tt | 0.019665 | 0.019665 | measured, front end extracted (stretch) |
| Gain from VDDO's board source to slice 1's differential output at 10 MHz, through the package (reported) | no limit | 0.11453 | V/V | tt | 0.11453 | 0.11453 | measured, front end extracted (stretch) |
| Gain from VDDO's board source to slice 1's differential output at 30 MHz, through the package (reported) | no limit | 0.17486 | V/V | tt | 0.17486 | 0.17486 | measured, front end extracted (stretch) |

<!-- end of results -->

Rows named in `signoff/pending` are not met yet, and the parts listed there are not built yet. The
datasheet is in `doc/datasheet.md`, with curves that `make datasheet` rebuilds from their own runs
(front end extracted, the rest schematic); the design review and its coverage in `doc/design_review.rst`.

## Running

| command | what it does |
|---|---|
| `make` | builds the decoder's netlist from its RTL and the front end's layout, and runs the sign-off of the channel and of the front end |
| `make test` | the tests of the trim procedure, of the bench measurements and of the plotting, results, agreement, noise split and wire-resistance scripts, then `signoff run` on every configuration in `signoff/` (the wire-resistance one beside the others) and `make agreement` |
| `make agreement` | compares the pulse and noise figures of the last sign-off runs of `tersa.toml` and `tersa_rc.toml` at tt and ff_hot, and fails beyond 2% unless `frontend_rc_agreement` stands in `signoff/pending` |
| `make split` | the output noise power at tt split by net and by device, with and without the front end's wire resistance, in `build/split` |
| `make pulse CORNER=ss_hot` | one bench at one corner (also noise, loop, ofsdac_loop, bias_loop, startup, startup_slow, startup_zero, linearity, leakage, offset, logic, bins, and the row's row, row_startup, row_startup_zero, row_interstrip, row_noise, row_supply) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.md`) |
| `make flow` | the decoder through the stock OpenROAD flow, in `build/flow`, printing its violations and each corner's worst slack |
| `make model` | compiles the Verilog-A model into `build/model` |
| `make records` | the model's linearity sweep and pile-up record, with the transistors' pulses beside them, in `build/records` |
| `make results` | writes the last sign-off run's tables into this file and the datasheet |
| `make layout` | draws the front end into `build/layout` (`doc/layout.md`) |
| `make picture` | renders the front end's layout into `doc/tersa_frontend.png` |
| `make datasheet` | reruns the pulse bench at the six corners, the bins bench and the records, and redraws the datasheet's curves and the layout picture in `doc/` |

The project needs `signoff`, the sign-off command of this machine, besides ngspice, OpenVAF, Yosys
(with `read_slang`), OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, Magic, Tcl, Python 3
with pytest, and the sky130A kit under `$PDK_ROOT`;
the picture of the layout needs the klayout module of `$PYTHON_EXE`, and the datasheet's curves need
gnuplot, which `make datasheet` installs from Debian's gnuplot-nox where it is missing.
`.ci/run` installs what a fresh runner lacks and runs `make test`. Only a run whose last line reads
SIGNOFF PASS is signed off; until every row is met the run ends SIGNOFF OPEN, with the open items
printed from `signoff/pending`.

`.ci/run` took 57.8 min on a clean clone on 8 cores with nothing else running (2026-12-24, commit
6c1e2ce), 3464 s of it in `make test`; `signoff run signoff/tersa.toml` ended SIGNOFF PASS after its
spec rows (2247 s) and faults (1190 s), while `signoff/tersa_rc.toml` and
`signoff/tersa_frontend.toml` ran one after the other beside it on two cores. That is over the 30
minutes that CI aims at. The four-channel row's benches at every corner and its fault take about a
third of the channel's time; the design failures ("CI at 72 minutes", "CI at 43 minutes with the
row") give the rest. The tables above come from the run before it, on commit 37221b5 with the same
circuits.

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
