# Design failures

Each entry is a failure met while building the channel, with its cause and the fix. The figures come
from the schematic, in block and channel benches run while the blocks were sized; those scratch decks
are not kept, and the channel's present figures are in the README.

## Bias start-up injector between VBP and VBN

An early start-up branch injected current from VBP into VBN. At ss_cold the core then hung at 0.4 uA
with the start-up still conducting, because the injector shorted the two reference gates. The injector
(`xmstart`) now pulls VBP to VSS.

## Start-up pull-up that never turns off

With the gate of the start-up pull-up on VSS, the branch kept 0.4 to 0.8 uA after the core had started.
The gate is back on VBN, which starves the pull-up to 2 to 23 nA once the core runs.

## VCAS stack too high

Two narrow (W = 2 um) lvt diodes gave 1.63 V, and two nfet_01v8 diodes 1.65 V, where about 1.2 V is
needed. Two W = 16 um lvt diodes give 1.18 to 1.26 V over the four corners.

## Decoder outputs undriven after synthesis

Yosys reported every output of the decoder as undriven, because the kit cells were unknown to it when
the netlist was checked. The script reads the Liberty file with `read_liberty -lib` before `read_slang`.

## Decoder subcircuit with a broken port list

The first generated `tersa_trimdec.spice` split the `.subckt` port list over two lines without a `+`.
The generator now writes the port list on one line.

## Bench vectors lost across analyses

The probe step kept the logic level and, in two decks, the analysis results as vectors of one plot. Each
new analysis makes a new current plot, so `alter ... = logic_high` and references such as `ac1.tv`
failed (ngspice numbers its plots across all analyses of a run). The level is now kept in a shell
variable, and each deck records the plot it needs from `$curplot`.

## Preamp bleed on node C

With the PMOS bleed hung on node C, its drain-gate overlap coupled node C into VBP, and the bleed's own
gm fed it back. A0 fell from 107 to 72 above 1 MHz and the OUTM peak to 9.8 mV. The bleed now feeds the
cascode's source (D1), and a 0.2 mA VBP mirror on node C keeps the cascode's current.

## Cascode starved of current

With 0.15 mA in M2, M1's signal current divided between 1/gm of M2 and the 1.4 kOhm output resistance
of M1, which cost 27% of A0. M2 now carries 0.3 mA and is 40 um wide.

## Bias noise through the bleed

The bias core's noise on VBP, gained up by the 20 mS bleed, raised the ENC from 1655 e to 1985 e. The
preamp filters VBP (100 kOhm, 10 pF) and VCAS (100 kOhm, 2 pF) locally, and the reference preamp its
VBN.

## Reference preamp no longer a replica

After the preamp was resized, the reference preamp was no longer a quarter of it, and OUTM - VREF
read -12 mV (24 mV after a later change of M1 alone). The reference preamp is now always scaled with
the preamp, and OUTM - VREF stays under 1 mV.

## Input level of the nfet_01v8 input device

At 3 mA an nfet_01v8 M1 puts IN, OUTM and VREF at 0.67 to 0.71 V. An nfet_01v8_lvt input was tried to
bring them to 0.58 V, but the specification names nfet_01v8, so M1 is nfet_01v8 (W = 1600 um,
L = 0.5 um) and the shaper and node C were checked at the higher level: node C keeps 0.358 V and the
shaper's tails 0.384 V at ss_cold. The ENC at typical rose from 1312 e to 1617 e with it.

## Node-C bank over-corrects

Bank steps computed from R_C times C alone moved the node-C pole by about 35% too much (39.8, 42.0 and
44.4 MHz in bins 0, 2 and 4), because only about three quarters of a MIM step shows in the measured
pole. The steps were set from runs with the resistors moved to the bin centres, which hold the pole
within 0.6%.

## Gain low at ff_cold with a fixed R_C

Fixing R_C at its former bin-2 value of 6.4 kOhm dropped the trimmed gain at ff_cold to 17.51 mV/fC.
R_C is 7.8 kOhm, which puts A0 at 252 to 266 and the gain at 18.3 to 21.1 mV/fC over the corners.

## Peaking time short at ff_cold

With 0.39 pF on node C the channel peaked at 9.1 ns at typical and 7.92 ns at ff_cold, below the 8 ns
limit. More capacitance on node C (about 0.45 pF of MIM in bin 2) moves the typical peak to 9.9 ns.

## Shaper gain lost to the pair's output resistance

The split-tail pair at L = 0.35 um gave a gain of 3.4, because its own output resistance (2 kOhm with
0.2 V across it) sat in parallel with R_L. The pair is L = 0.7 um, W = 1000 um, and bleed sinks take
half of each side's current past R_L.

## Shaper pair out of saturation when hot

At 85 C and at ff the pair left saturation (gain 0.7 to 3.3), because the drop on R_L grows about 30%
from -20 C to 85 C while the pair's VSG falls. SHP sits at 0.46 V with the bleed sinks, and the output
followers (pfet_01v8, L = 0.17 um) bring OUTP and OUTN back to about 1.28 V.

## Degeneration switches that did not conduct

Plain pfet switches in the shaper's degeneration legs barely conducted, because the regular pfet's
threshold is about 1 V against 0.95 V of drive. The legs use lvt transmission gates.

## DAC step drifting over temperature

DAC cells mirrored from VBP gave a step that drifted +-11% over temperature. The unit current is now
VGS(XMA)/XRU from a local reference, flat within 1%, and XMB (body on source) keeps the feed device
saturated at ss_cold.

## Output follower gain at ff

Followers at L = 0.15 um gave a gain of 0.84 at ff because of their output conductance. They are
L = 0.17 um, W = 240 um.

## Gain falling with fast transistors, hot, at low supply

With the preamps' bleeds on the bias core's VBP, the gain at ff, 85 C and 1.71 V was 15.5 to 15.9
mV/fC, and 22.9 mV/fC at ss, -20 C and 1.89 V with low passives. M1 runs near gm/Id = 17, far from
the inversion level of the core's L = 1 um diode, so its gm drifted off the core's constant-gm law.
The bleeds now take VBM from a second beta multiplier whose diode is a slice of M1 at M1's length
and current density, which holds gm1 R_C within 2% over the corners.

## gm core alone not enough

With the gm core in place the OUTM peak still fell 13% from tt to ff at 85 C. The cascode at
L = 0.15 um put about 30 uS of output conductance on node C next to R_C's 130 uS, and it grew 45% at
ff and 85 C; the lvt follower at L = 0.15 um lost 3.5% of its gain to its own gds there. The cascode
is now L = 0.5 um (A0 within 9% over the corners, from 20%) and the follower L = 0.3 um.

## Output followers starved at L = 0.3 um

Lengthening the output followers to L = 0.3 um raised their V_SG, OUTP rose to 1.49 V, and at ss,
85 C and 1.71 V the PMOS current source above had 0.22 V left. It left saturation and the follower
gain fell to 0.82. The followers are L = 0.2 um and W = 480 um (gain 0.93 to 0.97).

## Node-C pole low after the longer cascode

The longer, wider cascode added its drain capacitance to node C, and the pole fell to 33 MHz with a
phase margin of 49.4 degrees at 15 pF and ss_hot. The node-C MIM was cut and then set to centre the
pole between the bin-0 corners (cold, low capacitors, 42 MHz) and the bin-4 corners (hot, high
capacitors, 35.5 MHz), with every bank step scaled by the same factor.

## Bin bench points named by a word

A first cut of the bin bench chose its points with a row parameter holding a word
(`resistors = "edges"`). Its decks stopped before they simulated, because signoff writes each row
parameter into the header as a `.param` and ngspice reads the word as an undefined parameter. The rows
now pass numbers, the guard around the bin edges (`edge_guard_pct`) or the kit's corner factor
(`res_factor`).

## Phase margin short at slow, cold and high supply

At ss, -20 C and 1.89 V with high passives the preamp's margin at 15 pF was 48.6 degrees. A0 is
highest there (260) and bin 4 left the node-C pole at 37.3 MHz, since the kit's high resistors come
with high capacitors and the bank took out only the resistor. Lengthening the current source on
node C to L = 2 um to cut A0's supply dependence added more capacitance than it saved. The bank
steps now take out about 6% more than the resistor spread (bin 4 has 40 fF less MIM, bin 0 the same),
and the margin there is 50.2 degrees.

## DAC feed device in triode at ss_cold

The DAC's loop bench showed XMI with 0.22 V across it at ss, -20 C and 1.71 V against a saturation
voltage near 0.3 V, so the unit reference's DC loop gain falls to 2.1 there (23 at tt). The loop
stays stable (110 degrees) and the unit current is still set by XMA and XRU, so the offset row holds
(5.4 mV worst over 20 seeds). The comment that claimed XMI saturated at 1.71 V was wrong and is gone;
the cell is unchanged.

## Metal2 slots between the input pair's gate pads

The first front-end layout had 0.05 um slots of metal2 between the via pads on the pair's gate
fingers and the stubs' landing pads, because the gate strap was narrower than the pads. The gate
straps are now as tall as the pads.

## Lone gate pads under the metal1 area rule

A single finger of L = 0.15 um leaves a gate pad of 0.067 um², under the 0.083 um² rule. The
script paints a bar over each row of gate pads and grows it 0.06 um away from the fingers.

## Straps against the gate pins on 1 um fingers

On the 1 um switches of the reference preamp the drain strap, the ring's via and the gate pins came
within 0.12 um of each other in metal2. The ring is now reached at the end of its own metal1, and the
drain strap sits 0.25 um from the finger's centre, nearer the gate bar than the source strap.

## Snake contacts without a metal1 margin

The kit's snake resistor stops its end contacts at local interconnect. The script adds the contact to
metal1, with 0.06 um of metal1 beyond it in one direction (met1.5).

## Snake length after extraction

Magic extracts a snake of nx strips as nx strip lengths plus 0.27 um less 0.93 um for each strip past
the second, so the 433 um filters first came out at 432.1 um and R_C of the reference at 134.9 um.
The script cuts the strips by that amount, and every snake now extracts within 0.03% of its
schematic length.

## Filter caps over the load resistors

With R_C drawn as long snakes, the first floorplan put the VCASF cap's bottom plate over the end of
R_C, which would have joined their metal3. The load resistors are now short snakes (2 and 8 strips)
that end above the caps, and the script refuses a cap that lies over a resistor.

## Node-C pole low on the extracted front end

The extracted front end puts the node-C pole at 25.9 MHz against 38.9 MHz on the schematic (block
loop bench at tt). About 126 fF of wiring and contact coupling sits on node C and 455 fF on D1, most
of it between the contact strips and the gates inside the finger devices. Regrouping the devices on
node C cut its track from 260 um to about 80 um but moved the pole by only 0.5 MHz. The channel's
gain at tt fell from 19.66 to 18.26 mV/fC and its peaking time rose from 9.92 to 10.72 ns, and the
gain at ff_cold (16.97 mV/fC) and the peaking time at ff_hot (12.02 ns) now miss their rows. Node C
and D1 each cost about half of it. The node-C MIM was then set on the extracted netlist: the fixed
cap went from 286 to 106 fF and the bank steps from 238 to 169 fF in all, because the drawn block
acts like about 240 fF more on node C and shows relatively more of each step. The pole is now 38 to
42 MHz at every corner and crossing, R_C and the shaper's degeneration were set to centre the gain
again (20.4 mV/fC at tt), and every row is met on the extracted front end.

## Channel benches could not probe node C on the extracted front end

signoff turns xdut.x1.n into xdut.x1_n only where the deck itself instantiates the extracted cell.
The pulse and loop benches reach the front end through tersa_channel, so v(xdut.xch.xfe.xpre.c) was
not found and both benches stopped. They now probe the extracted name (xpre_c); a run with
--schematic needs xpre.c there.

## Resized devices clash in the layout script

Drawing the channel's new sizes (a longer cascode and follower, other node-C caps) moved the pins
of every device after them, and the script stopped on stubs that would touch (VCASF against OUTM,
rC against the pair's drain pins, OUTR against the reference cascode). The lower caps' space figures
were set again, the bank starts 1 um further right, and the upper caps are now placed by the x of
their top-plate pin, so resizing one of them moves none of the others.

## Degeneration trim legs over-correcting

Once the preamps were on the gm core, the bins bench showed the trimmed gain at tt rising 5.6% from
bin 0 to bin 4 while the gain at bin 2 stayed within 1%: the shaper's trim legs still took out a
resistor dependence that the preamp no longer had. The legs are now four equal, weak ones
(l = 120 um, about 0.26% each), and the trimmed gain at tt spans 1.3% over all bin-edge points.

## Larger gm-core step against the supply dependence

The gain rises about 6% from 1.71 V to 1.89 V at ss and -20 C, and the gm core's current 2.6% of it.
Raising the core's ratio from 8:1 to 16:1, to shrink the effect of XMG2's DIBL, cut the rise only
from 6.5% to 6.2%; the rest comes from R_C's current through M1 and from the output conductance of
XMP near the edge of saturation. The 16:1 core is kept, and the supply dependence is covered by the
ss_cold_hv_high corner rather than removed.

## First model 20% above the transistors

The first cut of the model took each block's gain at 1 kHz and one pole at its -3 dB point, and its
4 fC peak at tt came out at 98.5 mV against the channel's 81.9 mV. OUTR, the shaper's reference
input, sits on the reference preamp's 100 kOhm, 3 pF filter, and above that filter's corner the
shaper pair's gate capacitance moves it with about 17% of OUTM (the same on the schematic as on the
extracted front end), which takes that share off the pulse. The model now carries OUTR's share of
OUTM as a highpass term, and the shaper's gain is taken against OUTM - OUTR, where it has a clean
pole pair. The coupling is left in the circuit: the gain rows hold with it, and it only adds the slow
positive tail that the tail row already measures (0.58% at tt).

## Preamp open loop lower in the band than at 1 kHz

V(C)/V(IN) reads 254 at 1 kHz and about 210 from 1 to 30 MHz at tt. Above about 100 kHz, where the
VBMF filter's 10 pF holds the bleed's gate, XMP's gate-drain capacitance couples node C into VBMF,
and the 20 mS bleed answers it, so the open loop loses about 17% in a doublet between 100 kHz and
1 MHz. A one-pole fit of the band then put the node-C pole near 64 MHz and left the model's pulse
9% low and 1.2 ns early, because the cascode node (near 280 MHz) and the tap's own parasitics (a
pole near 280 MHz in the feedback network) add phase that a single pole lacks. The model bench now
fits the open loop and the shaper each with a pole pair, and the feedback network with a pole, all
from 2 to 100 MHz, and the model's closed-loop transimpedance follows the transistors' within about
1% up to 100 MHz. Note that the pole_c row reads the -3 dB point against the 1 kHz gain, so its
39 to 41 MHz sits below the doublet, not at node C's own pole.

## Pole pair fit refused a peaking shaper

With the planted slip in the shaper's pole caps, the shaper's two poles came out just complex
(Q = 0.53), and a fit that asked for two real poles stopped the bench instead of moving its
figures. The model writes each pole pair as a natural frequency and a Q, which covers both cases.
## ENC at typical against the stretch row

At tt the channel gives 1715 e with the front end extracted (`signoff sim` noise bench at tt), against
the 1600 e of the stretch row. Split by device on that extracted netlist, M1 gives 76% of the output
noise power (64% channel noise, 13% flicker), the bleed 15%, R_F 3%, XMP 2% and the cascode 1%, and
everything after the preamp stays under 1%. Almost all of it is series noise at IN, so the power must
fall 13% through more gm1 against the input capacitance or through longer shaping.

Changes to the front end were run on its schematic (`signoff sim --schematic`, which gives 1790 e at
tt because the schematic lacks the wiring that puts node C at 40 MHz when extracted) and as an
estimate on the sign-off run's extracted netlist, with the added fingers copied into it and the
coupling on D1 scaled with them (scratch ngspice runs of the noise, pulse and loop decks). The
estimate lacks the wiring of the added fingers.

Attempt 1 made M1 and the bleed 1.5 times wider in both preamps (M1 2400 um in 120 fingers, the
bleed 96 fingers), so that M1 keeps the gm core's current density at 3.6 mA, with R_C and the node-C
MIM set again for A0 and the pole. The schematic gave 1628 e at tt. The estimate, with R_C at 0.9
of its length and the node-C MIM at 0.7 of its area, gave 1589 e at tt with 20.27 mV/fC, 9.22 ns,
a 40.5 MHz pole and 11.57 mW. At the other corners it gave 18.30 mV/fC and 1800 e at ff_hot, 8.32 ns
at ff_cold and 59.5 degrees at ss_cold_hv_high with 15 pF. It was not kept, because 11 e under the
row is less than the wiring of 40 more fingers on IN and D1 would add, and the 2% of gain lost at
ff_hot would take the bins bench's low-sheet point there (17.96 mV/fC in the sign-off run) to about
17.6 mV/fC.

Attempt 2 lowered the shaper's pole with larger pole caps (XCLP and XCLN 0.96 pF, w = l = 21.78 um),
a change to the shaper alone, run with the front end extracted. The ENC at tt fell to 1685 e, while
the peak moved to 10.12 ns at tt and 10.92 ns at ss_hot and the gain at tt fell from 20.47 to 19.47
mV/fC. Reaching 1600 e this way would take the slow corners past 12 ns, so it was not kept.

Attempt 3 made only the bleed 1.5 times wider in both preamps, so that M1 carries 3.6 mA at its
present width, with R_C at 0.8 of its length and the node-C MIM at 1.25 of its area. The schematic
gave 1644 e at tt, with IN 22 mV higher. The estimate gave 1573 e at tt with 20.21 mV/fC, 9.52 ns, a
40.0 MHz pole, 60.9 degrees at 15 pF and 11.58 mW. At ff_hot the gain was 18.36 mV/fC, at ss_cold
19.72 mV/fC (21.66 mV/fC at 1.89 V), and node C kept 0.349 V at ss_cold. It was not kept, because
M1 no longer runs at the density of the gm core's slice, which would have to be narrowed 1.5 times
to hold gm1 R_C over the corners (not simulated), and its 27 e of margin is again within the
estimate's error. The row stays unmet at 1715 e. Whether the wider bleed holds under 1600 e can
only be shown on a drawn layout.

## Linearity at ss_cold against the stretch row

At ss_cold (bin 0) the channel gives 20.07 mV/fC at 2 fC and 18.91 mV/fC at 16 fC, a gain error of
5.77% with the front end extracted (`signoff sim` linearity bench at ss_cold). A copy of that deck
with the stage outputs probed shows OUTM expanding by 1.6% at 16 fC, the shaper's differential output
compressing by about 5% against OUTM, and the followers by a further 2.4%. The loss sits on the rising
side. SHP loses 7.2% and OUTP another 6.5%, while SHN and OUTN gain 1 to 2%. The 16 fC pulse moves
the shaper pair's currents by about 40% of the 0.22 mA tails, and OUTP, which rests at 1.42 V at
ss_cold, rises to 1.56 V and leaves the follower's current source (XMCP) 0.15 V.

Every attempt below changed only blocks that sign-off simulates from their schematics, and was run
with the front end extracted.

Attempt 1 raised the shaper's tails from 0.22 to 0.33 mA (XMTP and XMTN w = 132 um in 12 fingers)
and doubled the bleed sinks (w = 44 um in 4 fingers), so that R_L carries the same current, and held
the gain with four fixed degeneration legs of l = 7.8 um in place of six of l = 7.3 um. The gain error
at ss_cold fell to 4.39%. The pulse bench gave 19.11 (ff_hot) to 22.21 mV/fC (ss_cold_hv_high) and
8.82 to 10.42 ns at the six corners, 0.326 V for the tails at ss_cold and 9.47 mW at tt. The ENC at tt
was 1725 e and the offset at ss_cold 5.37 mV, worst of 20 seeds. It meets the row on every binding
row that was run, but the gain at ss_cold_hv_high rose 3.0% towards its 22.4 mV/fC limit because the
weak trim legs now move a larger share of the degeneration, and the bins bench was not run. It was
not kept, since attempt 3 does the same with a smaller change.

Attempt 2 raised the degeneration instead of the current, with four fixed legs of l = 7.3 um, R_L
raised by a longer top segment (XRLP1 and XRLN1 l = 6.3 um), the sinks widened to 25 um to hold SHP,
and the pole caps cut to 0.61 pF (w = l = 17.42 um). The gain error at ss_cold was 4.68%, with 19.76
mV/fC and 9.12 ns at ss_cold and 21.46 mV/fC at 1.89 V. Only ss_cold was run, because attempt 3 gave
more margin.

Attempt 3 made the output followers twice as wide (XMFP and XMFN w = 960 um in 96 fingers), which
lowers OUTP by about 40 mV at ss_cold and gives XMCP more room. A first cut that also cut the pole
caps to 0.61 pF to hold the peak time gave 4.59%, but raised the gain at ss_cold and 1.89 V to 22.57
mV/fC, over the 22.4 mV/fC limit. With the pole caps left as they are, the gain error was 4.32% at
ss_cold and 1.91 to 3.40% at the other five corners. The pulse bench gave 18.52 (ff_hot) to 21.82
mV/fC (ss_cold at 1.89 V) and 9.02 to 10.72 ns at the six corners, with the output common mode at
least 1.14 V. The ENC at tt was 1706 e, the offset at ss_cold 6.17 mV (worst of 20 seeds), and the
power at tt 9.09 mW. This attempt meets the stretch row with every binding row that was run held.
The loop, start-up and bins benches were not run in the attempt, since the followers sit outside both
loops and the trim does not reach them. This change is adopted, and the sign-off run that follows
it holds every row.

## Transient peaks that moved with the order of the cells

The model record's transistor pulses, run with the model bench's header and cells, read 41.29 mV at
2 fC at tt where the pulse bench read 41.00 mV, with the same netlist whose subcircuits were only
listed in another order. At the default relative tolerance of 1e-3 the solver's steps, and with them
the shaper's peak, depended on the matrix order by 0.7%. At 1e-4 both orders give 41.00 mV, and the
pulse, noise, loop, start-up and linearity benches at tt printed the same figures as before in the same
time, so every configuration now runs with reltol = 1e-4.

## Records that ran outside signoff

The first `make records` ran the transistors' 2, 16 and 40 fC pulses through `signoff sim` with
`--at qin=...`, and the run exited 1 because the gain rows, which read their figure for 4 fC, missed
at the other charges. The records now run the pulse deck themselves with the header and cells of the
model bench's run at the corner. Run that way, ngspice found no start-up file, and at ss_cold the
kit's parameter check stopped the operating point on a negative Pclm of the gm core's start-up
device, so every deck failed. The records script now writes its own start-up file (HSPICE
compatibility, one thread, no model checks) and points ngspice at it.

## Current source on node C in triode with the lvt bleed's gate

The quieter bleed (pfet_01v8_lvt, L = 2 um, gm/Id near 4) first shared its gate with the current
source XMP on node C, as an lvt device of L = 0.5 um and then of L = 4 um. Its gate then sits about
0.5 V above a pfet_01v8's, so XMP saw 0.37 V across it at ss_cold with a saturation voltage of 0.39
V, and at ff, 85 C with low passives 0.54 V against 0.59 V. A0 fell with the supply and the gain at
ss_cold moved from 17.2 to 21.7 mV/fC between 1.71 and 1.89 V, and to 15.4 mV/fC at ff, 85 C, 1.71 V
with low passives. Dropping XMP and carrying the cascode's current in R_C alone left the same
dependence (15.7 against 17.7 mV/fC). XMP is back to a pfet_01v8 of L = 1 um on a diode of its own
(XMDP), fed from the gm core by a second line (IMP) and filtered by 100 kOhm and 2 pF. These figures
come from scratch runs of the schematic with an estimate of the drawn block's wiring (200 fF on node
C, 1.4 pF on IN, 260 fF on D1).

## Shaper gain drifting with temperature

With the preamp's supply dependence gone, the gain still spanned 17.3 to 21.3 mV/fC over the corners
and the kit's resistor ends, because the shaper's pulse gain (its peak over the OUTM peak) fell 6%
from tt to ff at 85 C and rose 6% at ss at -20 C. The pair runs near gm/Id = 15, while its tails came
from the main beta multiplier, whose law holds gm R for its own devices at L = 1 um in strong
inversion. The tails and the bleed sinks now take their gates from the gm core (VBS and VBNS), whose
slice runs at a similar inversion level, and the shaper's pulse gain holds within 2% over the same
points. Raising only the tails' current took the pair's drains up until it left saturation at ff and
85 C (pulse gain 5% low there), so the sinks were raised with the tails and the current in R_L kept.
Same scratch runs as above.

## gm core current with the supply

XMG2's drain sat on the core's PMOS diode, about 1.33 V below VDD at ss_cold, and its DIBL moved the
core's current 2.7% between 1.71 and 1.89 V. The core's mirror is now pfet_01v8_lvt at L = 4 um,
which leaves room for a cascode (XMGC) on XMG2, and the core's current moves 0.6%. The channel's gain
still rises about 7% over that supply range at ss_cold, through the output conductance on node C.
Same scratch runs as above.

## Wiring estimate of the drawn front end

The scratch estimate of the drawn block's wiring, set so that the old schematic matched its
extracted pole and gain, read the old block's phase margin at 15 pF 4 to 5 degrees below its
extracted figure. The design was sized against the old block's figures in the same estimate, with
that offset. On the new extracted netlist the margin came out 4.5 degrees above the estimate, and only
the shaper's bias was set again there, to centre the gain.

## Pulse and noise of the channel with the front end's wire resistance

The front end drawn for its DC currents held its operating point with wire resistance, but the
channel's pulse and noise at tt moved with that extraction: 20.10 mV/fC, 10.82 ns and 1695 e against
20.65 mV/fC, 10.02 ns and 1531 e with capacitance only (decks of `signoff sim` run by hand,
2026-12-23). The cause was resistance on the nets that carry signal current, drawn in the routing
channel's pattern of single-cut stacks and thin stubs: 16.7 Ohm on IN, 20.6 Ohm on D1, 67 Ohm on
OUTM and thin shared VSS returns. The wire resistors gave 20.8% of the output noise power.

Three attempts at the agreement within 2% followed. Each was judged first on a scratch deck (the
channel at tt and bin 2, `.noise` from 1 kHz to 10 GHz at 10 points a decade, run on the cells of
`signoff sim` with and without wire resistance), by the ratio of the two transfers' shapes
|H(100 MHz)| / |H(10 MHz)|, which was 0.839 before:

1. The redraw: IN on metal4 straps with via stacks and out of the channel, M1 in two rows of 10 um
   fingers, the cascode over the pair's centre on a D1 strap, OUTM three pitches wide, wide pins on
   D1, OUTM, VBMF and every cap plate, and the pair's rail across the channel to the upper VSS
   tracks. The ratio came to 0.955.
2. Ties from the rings' short sides to the rail, R_C's VDD end dropped to the followers' rail, a
   second source strap on the cascode and on the follower, OUTM four pitches wide: 0.960.
3. Each row in five segments with rings of their own, to bring a tap near every finger's body: 0.962.
   Magic still extracts the substrate under a whole row as one node, tied to the rings through 20 to
   170 Ohm of well, so the segments moved the figure little.

With every wire resistor of one net multiplied by 1e-3 in a copy of the last-but-one extraction, the
ratio rose by 1.4% for VSS, 0.6% each for OUTM and D1, 0.4% for VDD, 0.3% for IN and 0.2% for node C.
Of VSS's part, the substrate resistors at M1's body nodes alone gave 0.8%. What is left is spread over
many nets and the devices' own contacts and strips. The channel's benches on the final drawing (both
configurations of `signoff sim`, 2026-12-24) agree within 2% in gain (+0.3% at tt, +0.3% at ff_hot),
peaking time (+1.8%, +1.7%) and ENC (+1.8%, +1.6%), but the transfer's shape stays 3.7% (tt) and 3.5%
(ff_hot) below the capacitance-only figure. The item stays open with those figures.

## Conditional netlist lines with the kit's models

The noise bench first chose between the gate estimate and a plain link with `.if (wires == 0)`. In a
deck that loads the kit's combined models, ngspice stops on that line with "Cannot compute
substitute", although the same lines work in a deck without the models. The resistor now takes its
value from a conditional expression, and a 1 mOhm link stands in where the estimate is left out.

## Breakpoints near the peak

The first finer time step near the peak came from a source with edges every 20 ps over 7 ns. Each
breakpoint made ngspice take about four steps, which added some 1,500 points to every pulse
transient. The edges are now 40 ps apart over the 5 ns from 8 to 13 ns after arrival, where every
corner's peak lies.

## Guard-ring contacts on every side of a finger row

With the generator's metal1 on all four sides of the pair's rings, KLayout and Magic found metal1
narrower than 0.14 um at the rings' corners. The rings keep the generator's metal1 on their long
sides only, and the script ties the short sides to the rail through its own mcon and a single column
of cuts.

## MIM plates against wider top-plate stacks

A 2 x 2 via3 on a cap array's top-plate bar brought metal3 within 1.2 um of the bottom plate and
1.34 um of the MIM (capm.2b, capm.11). The bar takes two cuts side by side.

## Node-C pole low after the redraw

The cascode's drain over the pair's centre and node C's longer way to the channel lowered the pole
after trim to 56.9 MHz at tt (loop bench, capacitance-only extraction), 5% below its 60 MHz. The fixed
node-C cap went from 6 um to 5 um square (79 to 56 fF), which put tt, ss_hot, ff_hot and ss_cold at
59.9 to 61.1 MHz. The bank's steps were kept, because the total capacitance at each bin is the same
as before.

## OUTM label fault no longer caught

The planted fault that labels OUTM at the follower's end of its track was caught by the block's DC
offset row while the follower's current ran in the track between that end and the attenuator. On the
redrawn block the follower and its sink sit side by side and the track between them and the
attenuator carries no DC current, so the slip moves V(OUTM) - V(VREF) by far less than the row's
2 mV and the fault goes uncaught (sign-off run of 2026-12-24). It stays in as a listed miss.

## ENC split by device

Split of the output noise power by device, from `.noise` of the channel with the front end extracted
(capacitance only) and the gate-resistance estimate in series with IN (scratch runs of the noise deck
with a per-device summary, 2026-12-23). ENC 1531 e at tt and 1719 e at ff_hot, the worst corner
(1714 e at ss_hot).

| device | tt | ff_hot |
|---|---|---|
| M1 of the preamp | 77.9% (flicker 13.3%) | 78.5% (flicker 10.9%) |
| bleed of the preamp | 7.3% | 7.7% |
| R_F of the preamp | 3.6% | 3.2% |
| gate resistance estimate (2.48 Ohm) | 2.9% | 2.5% |
| cascode of the preamp | 2.0% | 2.4% |
| XMP of the preamp | 1.8% | 2.0% |
| slice of the gm core | 1.0% | 0.6% |
| everything else | 3.5% | 3.1% |

The bleed's share fell from 15% to about 7.5% with the lvt bleed at L = 2 um, and M1's from 76% with
the wider device, while the total fell from 1706 e to 1531 e at tt and from 1937 e to 1719 e at
ff_hot, against the same extraction of the older drawing.

## Test cases left out of the repository

The agreement check's known-answer cases keep each run's figures under a `spec` folder, and
`.gitignore` ignored every `spec/` and `build/` folder in the tree, so the first clean clone lacked
them and the agreement tests refused every case. Only the project root's `build/` and `spec/` are
ignored now.

## Planted fault tried on an unpatched copy

The first check of the fault that takes IN back to the channel built a copy whose script had been
overwritten by the unpatched one, so it passed while the real patch could not build: its IN stubs
from the lower row ran up through the cascode's pins. The patch now leaves out the stubs within
8 um of the pair's centre, and it builds, passes DRC and LVS, and reads 1642 e at tt.

## CI at 72 minutes

The clean-clone CI run of 2026-12-24 took 72 min, against 30. Its runs were several times slower
than the same runs alone: the pulse deck took about 280 s in CI and 133 s alone. The model and bins
benches each started four ngspice inside the one core that signoff gives a command bench, so up to
about twenty ran on eight cores. Three costs added to this:

- Sparse solved the 13,000-resistor wire-resistance extraction in 467 s where KLU took 109 s, with
  the same figures.
- The model bench's DC sweep ran a whole operating point at every one of its 31 points, 84 s of its
  96 s, under the kit's compatibility mode (a sweep of the decoder alone took 28 iterations a point
  with it and 5 without).
  It fitted all five bins, though its pulses use two.
- The pulse, noise and linearity transients stepped at most 0.1 ns over 600 to 1200 ns.

Fixes: a command bench runs as many ngspice at once as signoff's cores for it (OMP_NUM_THREADS,
one). The decks use KLU for operating points and transients; `.noise` keeps Sparse. The model
bench reads the large-signal transfer from a 6 ms ramp, within 0.01% of the DC sweep, and fits the
corner's bin and bin 2. The transients step at most 0.25 ns, still 40 ps at the peak: at tt the
gain moved from 20.90 to 20.92 mV/fC and ENC from 1528 to 1527 e (signoff sim of 2026-12-24). The
noise deck's transient stops 60 ns after the charge, once the peak is read. The front end's
configurations run one after the other on two cores beside the channel's.

## Gain read high on uniform 0.25 ns steps

The first CI run on uniform 0.25 ns steps (2026-12-24) failed `gain_margin` at ss_cold_hv_high with
21.93 mV/fC against 21.92. Coarser steps read the peak higher: at tt 83.61 mV on 0.1 ns and 0.05 ns
steps, 83.66 mV on 0.25 ns, 84.38 mV on 1 ns. The decks now step 0.25 ns from 1 ns before each
charge to 60 ns after it, with breakpoints, 40 ps at the peak, and up to 1 ns elsewhere: 83.60 mV
at tt in 60 s, against 261 s on uniform 0.05 ns steps.

## Line sinks in triode under the lines' cascode

The DAC's and the followers' new lines first copied the main core's diode through a cascode from
VCB, whose level was set for the gm core's sinks. The copies sat at 0.15 to 0.25 V, and the
followers lost 19% of their current (10.42 mW at tt and a peak 0.2 ns later). They are plain
mirrors now, 0.55 V up, 5% wider for their lower drain voltage than the diode's.

## Ammeters that slowed every transient

The channel first tied its two domains to VDD through 0 V sources, to read each domain's current.
Every transient step then took 11.5 iterations instead of 2 (70 s against 10 s for 160 ns at tt),
with the same figures. The ties are 0.1 Ohm wire estimates now, read through their currents.

## KLU's operating point on the front end's DC bench

With the bias block's new line outputs, the front end's DC bench (two bias blocks, the block
extracted with wire resistance and its schematic) found no operating point with KLU: gmin and
source stepping failed and the transient start ran for minutes. With Sparse it converges in about
3.5 min with the earlier figures (-0.76% current, -0.057 mV), so that bench keeps Sparse. The front
end's loop bench met the same at ff_cold in the second clean-clone CI run with the row, after it
had converged with KLU at every corner in the run before (Magic's extraction with wire resistance
numbers its nodes differently from run to run); it keeps Sparse too.

## CI at 43 minutes with the row

The clean-clone CI run with the row (2026-12-24) passed in 42.6 min. Signoff starts the benches in
the order of the rows, so the bins bench, whose rows come last, started 23.5 min in and ran its ten
edge points one after another for 7.5 min after every other run had ended; the row fault then ran
the row bench at six corners two at a time for 11 min. The edge sweep now runs as five parts side by
side (`edge_part`). The fault phase and the row's benches at six corners still keep CI over 30 min.

## Gain over the 22.4 mV/fC limit at slow, hot and 1.89 V

At ss, 85 C and high passives the trimmed gain was 21.57 mV/fC at 1.71 V and 22.54 mV/fC at 1.89 V,
against at most 22.4 (`signoff sim` pulse bench of 2026-12-24, front end extracted with capacitance
only). Every corner rose 3.7 to 6.4% from 1.71 to 1.89 V, and no sign-off corner paired slow and hot
with the top of the supply. Node C sits VGS1 + VGS3 above VSS, so the drop on R_C and its current
follow VDD (73 to 100 uA at ss_hot). Scratch copies of the deck split the 4.5% rise at ss_hot: holding
M2's current (M1's signal current then divides less into M1's and the bleed's output conductance)
took out 2.2%, holding the bleed's current 0.4%, holding XMP's output conductance 0.75%. The rest
sits in the gm core, the shaper and the followers.

Three attempts took the rise out of XMP's line, with a current from a resistor across a copy of node
C's level (an nfet_01v8 diode at L = 0.5 um under an lvt diode at L = 0.3 um) mirrored into IMP, all
in the bias block, run at the six sign-off corners at 1.71 and 1.89 V in scratch copies of the pulse
deck with the front end extracted (capacitance only):

1. Taking R_C's rise out of M2 exactly (an ideal source in a scratch deck, zero at 1.71 V) left
   22.26 mV/fC at ss_hot and 1.89 V.
2. 1.5 times R_C's rise (the resistor 106 um long, the line 1.7 times the gm core's copy) left a rise
   of 1.2 to 3.0% and lowered the gain at 1.71 V by up to 3.2% at ff. The copy's level follows the
   transistors, so the line's net current moved with process, and the sum of supply and corner
   spread stayed 18.42 to 21.72 mV/fC.
3. Twice R_C's rise (78 um, 2 times) left a rise of 0.1 to 2.3%, but XMP fell to 11 uA at ff_cold
   and 1.89 V, and the gain spanned 18.52 to 21.76 mV/fC, no narrower than without it.

A correction anchored on a level that follows the transistors trades the supply's spread for a
process spread of about half its size, and none was kept. The spread of the trimmed gain over the
corners, the supply and the kit's resistor ends (18.79 to 22.54 mV/fC) fits the window, but it sat
4.5% above 20 mV/fC at tt. The six fixed degeneration legs of the shaper are 8.2 um long in place of
7.3 um, which lowers the gain 2.8% at every corner and leaves every DC level as it was: 21.90 mV/fC
at ss_hot and 1.89 V, 20.34 at tt, 19.30 at ff_hot and 18.27 at ff_hot with the kit's high sheet
value, and the stretch linearity row at 4.91% at ss_cold_hv_high (signoff sim runs of 2026-12-24).

## Datasheet pulse curve judged against the typical power budget

`make curve-pulse` named the six corners with `--corner`, which also judges every row at each of
them. Once the slow and hot row at 1.89 V existed, the typical-only power budget was judged at ff_cold
(11.89 mW against 11 mW), signoff sim failed and no curve was drawn. The target now runs the pulse
bench at its rows' own corners, which include the six of the curve.

## Node-C pole window left behind in the crossings

`bench/crossings.toml` still held the node-C pole to 35 to 44 MHz after the pole was moved to 60 MHz
and the sign-off's own row to 54 to 66 MHz, so every crossing printed the pole as missed. The window
there is now the sign-off's, and the crossings' loop bench meets it (58.3 to 64.6 MHz, 2026-12-24).
