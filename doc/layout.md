# Front-end layout

`tersa_frontend` is drawn by `layout/tersa_frontend.tcl`, a Magic script that places the kit's device
generators and draws every wire itself. `make layout` writes `build/layout/tersa_frontend.mag` with
its generator cells, a GDS, and `build/layout/tersa_frontend_rgate.inc` with the gate resistance of
M1 (below). `make picture` renders `doc/tersa_frontend.png` from the GDS.

![tersa_frontend](tersa_frontend.png)

## Floorplan

The block has two bands of devices with a routing channel between them. Bias and control nets have a
horizontal metal2 track in the channel, and each pin climbs in metal3 straight to its own track, so
such a wire is a via stack, a stub and a piece of track. The supplies and TB0 to TB3 have a track on
each side of the channel, joined at its ends. The supply currents do not use these tracks. They leave
every device that carries them through via stacks ("drops") straight up to metal5 rails over the
device rows.

The nets that carry the preamp's signal current are drawn apart from that pattern. IN never enters the
channel: it runs on metal4 straps over M1's gate bars and joins R_F's end at the pair's left edge. D1
runs from the drain bars up to a metal4 strap under the cascode, which sits over the centre of the
pair. OUTM has a track four pitches wide with wide stubs, and every pin on OUTM, D1, VBMF and a signal
cap's plate is a 0.8 um stub with as many via2 cuts at its track as the track's width takes.

The lower band holds, from the left, the tap switches of both preamps, the matched resistor array,
the input pair with the preamp's cascode over its centre, the reference's cascode with the two cascode
diodes, the sinks with the VBN diode, the lvt followers with their loads, and the five 100 kOhm bias
filters. The 10 pF and the three 2 pF filter caps sit under the pair and the cascodes. The upper band
holds the bleed row centred over the pair, the two current sources MP on either side of it with the
current sources' diode XMDP beside the preamp's, the node-C bank with its switches under its caps, and
over the bleed row the caps of OUTR, of the reference's node C and of node C.

| structure | drawn as |
|---|---|
| M1 of both preamps | two nfet_01v8 rows, each of five segments of 28 fingers (10 um, L = 0.5 um) with a guard ring of their own; a segment holds 13 drain-sharing finger pairs and a dummy finger at each end, and each row carries 52 pairs of the preamp and 13 of the reference in the pattern AABAA, thirteen times |
| M1's gates | contacted at both ends of every finger, each end with a metal2 bar for each device (the B fingers reach the outer bar through a metal1 tab) |
| IN | three metal4 straps, over the upper row's top bars, between the rows and under the lower row's bottom bars, each reaching its A bars through 2 x 2 via2 and via3 stacks, two in each span between drops (80 stacks); a spine at the pair's left joins the straps and takes R_F's end, a rung at the right joins them again |
| preamp's cascode and D1 | the cascode over the pair's centre, its two source straps on a metal4 D1 strap that lies over the upper row's ring; a 2 x 2 riser from the drain bars of both rows in every span (10) and six wide stubs from the channel's D1 track bring the bleeds' current down to the strap |
| rings of the pair | every ring drops to the pair's VSS rail at each base along its long sides, and each ring's short sides drop to it three times between the bars |
| bleeds and the line's diode | one pfet_01v8_lvt row: two halves of 15 drain-sharing pairs (AABAA three times, 24 preamp and 6 reference fingers a half) with a dummy at each end, and the diode XMDM as one finger between them in a diffusion of its own, on the same two source straps |
| VBN, cascode and current-source diodes | XMDN beside the sinks, XMDC1 and XMDC2 beside the cascodes, XMDP beside the preamp's MP, each dropping to the rail of the devices it biases |
| R_F and attenuators | 13 straight res_high_po strips (w = 1.41 um) at a 2.5 um pitch, tops aligned: a dummy, XRA0 to XRA5, the preamp's R_F (IN at its top), the reference's R_F as four strips in series, a dummy |
| lvt followers | each in its own deep n-well with its n-well ring on VDD, the p-tap ring on the source; the preamp's follower has a second source strap at the far end of its fingers |
| MIM caps over 30 um | arrays of equal units (3 x 3 of 23.44 um, 2 x 2 of 15.68 um and 19.23 um), stated the same way in the schematic; the 10 pF has its top plate on VBMF and the current sources' 2 pF on VMPF; each plate of a cap has a wide pin, two on an array |
| R_C and the bias filters | the kit's snakes of 2, 8 and 5 strips; both R_C drop their VDD end to the followers' rail |

Both rows of the pair carry the same pattern, symmetric about the block's centre line, so each device
has half of its fingers in each row and its centroid at the centre of the pair. The segments' rings
cost 16 um of width and bring a tap within 12 um of every finger.

The bleed row is symmetric about the diode and both of its patterns are symmetric about their own
centres, so a gradient along the row, or the drop along its source straps, moves the diode and both
bleeds alike. The diode needs a diffusion of its own because a single finger cannot share a drain with
a neighbour, so each half ends in a dummy on the diode's side as well.

## Rails and currents

VSS is a metal5 rail in two parts that meet only at the VSS port. One part lies over the input pair
and carries M1's sources and the pair's rings. It runs on over the cascode and across the channel to
the upper VSS tracks, and drops from both sides' VSS tracks every 12 um along it, so the caps and
switches of the upper band return to M1's sources across the channel rather than round its ends. The
other part lies over the cascodes, the sinks and their diodes, and a tab of it takes both sides' VSS
tracks too. VDD is a metal5 rail over the whole upper device row, with a strap across the channel to
a second piece over the followers and the R_C snakes; that strap also takes the channel's VDD tracks.
The VDD port is labelled on the rail above the line's diode.

The bias ports IBM, IMP, IBN and ICAS are labelled on their tracks where the stub from the diode's drain
lands, so the line's current runs only down that stub and the gates that the diode biases see its
voltage. In the same way every other port is labelled at the end of its track that the circuit senses,
away from the current that some tracks carry (OUTM and VREF carry their sinks' currents between the
follower and the sink). IN is labelled on its metal4 spine.

Each structure is drawn for the current at the tt operating point of the schematic (bias as in the
block's DC bench, bin 2) plus 25%, against the kit's rules at 90 C: 0.36 mA a mcon, 0.29 mA a via1,
0.48 mA a via2 or via3, 2.49 mA a via4, 2.8 mA/um of metal1 or metal2, 6.8 mA/um of metal3 or metal4
and 10.17 mA/um of metal5. A drop is 2 x 2 cuts of via2 and via3 and one via4 (1.92 mA), with 2 x 2
via1 below it where it starts on metal1 (1.16 mA). The script stops when a drop, a pin or a track is
asked to carry more than its cuts or width allow.

| structure | drawn for | drawn as | rated |
|---|---|---|---|
| VDD rail over the upper row | 5.4 mA | metal5, 14.3 um high | 145 mA |
| VDD strap to the followers | 0.7 mA | metal5, 12 um wide | 122 mA |
| VDD piece over the followers and R_C | 0.7 mA | metal5, 14.7 um high | 149 mA |
| VSS rail over the pair, its cascode and the channel | 4.7 mA | metal5, 123 um wide, 36 um high over the pair | 367 mA |
| VSS rail over cascodes and sinks | 0.7 mA | metal5, 6.75 um high | 69 mA |
| bleed row source straps | 4.6 mA in all, at most 0.15 mA between drops | two metal2 straps, 1 um wide, 32 drops | 0.29 mA a strip's via1, 1.92 mA a drop |
| bleed row drains | 3.6 mA (D1), 0.9 mA (rD1) | metal2, 0.6 um, a pin on every drain (0.15 mA a pin) | 0.48 mA a pin |
| M1 source bars | 4.7 mA in all | four metal2 bars, 1 um wide, a drop at each of 15 bases (60 drops, 0.08 mA each) | 1.92 mA a drop |
| M1 drain bars | 3.8 mA (D1), 0.95 mA (rD1) | metal2, 0.6 um, ten D1 risers of 2 x 2 cuts (0.38 mA a riser), four rD1 pins | 1.92 mA a riser, 0.48 mA a pin |
| D1 strap | 3.6 mA | metal4, 2 um, widened under the cascode | 13.6 mA |
| D1 stubs from the track to the strap | 2.9 mA | six wide stubs, three via2 at the track and 2 x 2 via3 at the strap | 1.44 mA a stub |
| D1 track | 3.6 mA | metal2, 1.4 um (two pitches) | 3.9 mA |
| OUTM track | 0.48 mA | metal2, 3.4 um (four pitches) | 9.5 mA |
| rD1, VREF, C and rC tracks | 0.9 mA or less | metal2, 0.4 um | 1.1 mA |
| sinks and followers | 0.48 mA (preamp), 0.12 mA (reference) | two drops and two pins on the preamp's, one of each on the reference's | 0.48 mA a pin |
| source and drain strips | 0.12 mA (bleed strip), 0.03 mA (M1 strip), 0.12 mA (sink strip) | one via1 at each strap a strip crosses, the generator's full mcon column | 0.29 mA a via1 |

## Gate resistance of M1

The kit's MOS models have no gate resistance. For the channel's sign-off on the capacitance-only
extraction the script writes the drawn one as `.param rgate_in`, which the noise bench puts in series
with IN as a marked estimate. For a finger contacted at both ends the distributed poly gives
R_sheet W / (12 L), and the two contacts (one poly contact, mcon and via1 each) give half of one
contact in series. With the kit's 48.2 Ohm/sq poly and 152 Ohm a poly contact cut (Magic's extraction
section in `sky130A.tech`), a 10 um finger of L = 0.5 um has 80.3 Ohm of distributed poly and 82.9
Ohm of contacts. The preamp's 208 fingers in parallel, with 0.02 Ohm of stacks and 0.17 Ohm of
straps, give `rgate_in` = 0.98 Ohm.

Magic's extraction with wire resistance ties each finger's poly to one point, which counts about
R_sheet W / (4 L) = 241 Ohm a finger, so the same geometry comes to 1.75 Ohm there (`rgate_lumped`
in the same file). The noise bench leaves its estimate out in that configuration, because the
extraction carries the gate itself. On the extracted netlist the effective resistance from the IN
port to the 208 gates is 1.87 Ohm (next section), so IN's own metal and vias add about 0.1 to 0.3 Ohm
to the lumped poly and contacts.

## Signal nets and their resistance

The effective resistance of a net between two groups of terminals, each group's current shared
equally, is what `bench/wire_resistance.tcl` computes from the extracted netlist with wire resistance.
It takes only the net's wire resistors, so it also counts the devices' own contacts and strips but
none of their channels. The figures below are from the cells of `signoff sim` at tt, before the
redraw (the drawing of the channel's sign-off run of 2026-12-23) and after it (2026-12-24).

| net | from | to | before | after |
|---|---|---|---|---|
| IN | the IN port | the gates of M1 | 16.7 Ohm | 1.87 Ohm |
| D1 | M1's drains | the cascode's sources | 20.6 Ohm | 3.2 Ohm |
| OUTM | the follower's sources | the OUTM port | 67.4 Ohm | 10.3 Ohm |

Most of what is left on D1 and OUTM lies in the cascode's and the follower's own fingers, between
their straps and the channel, which is why both have a second source strap. OUTM's track alone is
about 6 Ohm over the 150 um between the followers and the attenuator.

The split of the output noise power at tt by net, for the wire resistors, comes from `.noise` with
its per-generator output (`make split`, which writes the tables into `build/split`). Before the redraw
the wire resistors gave 20.8% of the output noise power, after it 4.7%:

| net | before | after |
|---|---|---|
| IN | 15.2% | 2.2% |
| VSS | 3.9% | 1.1% |
| VDD | 0.6% | 0.6% |
| VBMF | 0.8% | 0.5% |
| VCASF | 0.2% | 0.3% |
| every other net | 0.2% | 0.2% |

By device, M1 gives 61.0% before and 76.7% after, the bleeds 5.8% and 7.3%, R_F 3.0% and 3.4%, the
cascode 1.7% and 2.0% and the current source on node C 1.5% and 1.7%. Before the redraw the bench
still added its 2.48 Ohm estimate on top of the extraction's gate poly, which gave another 2.2%. The
"before" split is from the noise deck that `signoff sim` wrote at tt for the drawing of 2026-12-23,
rerun by hand with the per-generator output; the "after" split is from `make split` on 2026-12-24,
on the present design. On the capacitance-only extraction the same command gives ENC 1525 e and with
wire resistance 1552 e.

Most of VSS's share, and about half of the transfer's remaining difference, is in the resistance that
Magic extracts from the substrate under each row of M1 to the taps (the body of a whole row is one
node there, tied to the rings through 20 to 170 Ohm of well), and not in the drawn metal.

## Changing a size or a net

Every device, with its size, its nets and its current, is in a table at the top of the script, and a
size change is a one-line edit. A new net must be added to the channel list among the nets of both
bands or of one band, as it is used; a net missing from the list still gets a track at the bottom of
the channel. The script stops when two stubs or drops would touch, and names both nets. The caps and
the bleed row find their pins themselves: each stub takes the free x nearest to where it belongs,
clear of the stubs of the other band that cross the channel there, so a resized cap or device moves
its stubs with it. The lower caps are checked against the resistors above them, the upper caps against
the bank, and the metal5 pieces of VDD and VSS against each other.

## Checks and figures

`signoff run signoff/tersa_frontend.toml` runs DRC (KLayout and Magic), LVS, the extraction with wire
resistance, the block's loop bench and DC bench at tt, ss_hot and ff_cold, and the planted layout
faults: a finger pair of the reference's M1 drawn in each row on the preamp's nets, which LVS must
refuse, and the OUTM port labelled at the follower's end of its track. Both benches bias the block
from `tersa_bias` and take the bin from TRP. In its run of 2026-12-24 in `make test` on a clean clone (verdict OPEN)
DRC found nothing, LVS matched, the LVS fault was caught, and the block (101,270 um²) gave, extracted
with wire resistance:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current against the schematic's (row within 2%) | -0.76% | -0.83% | -0.71% |
| V(OUTM) - V(VREF) (row within 2 mV) | -0.06 mV | -0.05 mV | -0.08 mV |
| preamp loop margin at 20 pF (row at least 50 degrees) | 68.0 deg | 67.6 deg | 70.3 deg |

The OUTM label fault went uncaught. The redrawn OUTM track carries no DC current between the
attenuator's end and the followers, so the label's place no longer moves a DC figure; the fault stays
in as a listed miss in `signoff/pending`.

The largest drops from a pin to a device terminal were read on the drawing of 2026-12-23 (operating
point of the extracted block at tt with bin 2 and the block's bias currents): 0.95 mV for M1, 2.64 mV
for the bleeds, 1.59 mV for the followers and 4.98 mV for the sinks, and R_C's VDD end 5.52 mV below
the pin, almost all of it in the resistor's own end contact. They were not read again on the redrawn
block, whose rails are the same or wider and whose R_C ends now drop straight to the followers' rail.

## The channel with the front end's wire resistance

`signoff/tersa_rc.toml` runs the channel's pulse and noise decks at tt and ff_hot with
`parasitics = "rc"` on tersa_frontend. Its corners set `wires = 1`, so the pulse deck keeps only its
trimmed transient, both decks stop 60 ns after the charge arrives, and the noise deck leaves the gate
estimate out. `make agreement` compares the two configurations' figures from the reports of one
`make test`. In the clean-clone CI run of 2026-12-24 (commit 37221b5):

| figure | corner | capacitance only | wire resistance | difference |
|---|---|---|---|---|
| gain | tt | 20.34 mV/fC | 20.41 mV/fC | +0.34% |
| gain | ff_hot | 19.30 mV/fC | 19.35 mV/fC | +0.26% |
| peaking time | tt | 10.10 ns | 10.28 ns | +1.78% |
| peaking time | ff_hot | 10.93 ns | 11.10 ns | +1.56% |
| ENC | tt | 1525 e | 1552 e | +1.77% |
| ENC | ff_hot | 1715 e | 1743 e | +1.63% |
| \|H(100 MHz)\| / \|H(10 MHz)\| | tt | 0.05158 | 0.04973 | -3.59% |
| \|H(100 MHz)\| / \|H(10 MHz)\| | ff_hot | 0.04223 | 0.04082 | -3.34% |

Gain, peaking time and ENC agree within 2%. The transfer falls off above the band 3.3 to 3.6% faster
with wire resistance, after three attempts recorded in the design failures, so `frontend_rc_agreement`
stays in `signoff/pending` and the check prints the two misses. With wire resistance the ENC keeps
3.0% of margin at tt to the 1600 e row and 1.0% at ff_hot to the 1760 e row.

The configuration's planted fault takes IN back to the routing channel on 0.4 um stubs with single
cuts, as the front end was once drawn, with the straps and spine left out. DRC and LVS pass on it,
and its ENC at tt reads 1639 e against 1552 e (the fault's run in the clean-clone CI run of
37221b5), which the 1600 e row refuses.
