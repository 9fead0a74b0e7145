# Front-end layout

`tersa_frontend` is drawn by `layout/tersa_frontend.tcl`, a Magic script that places the kit's device
generators and draws every wire itself. `make layout` writes `build/layout/tersa_frontend.mag` with
its generator cells, a GDS, and `build/layout/tersa_frontend_rgate.inc` with the gate resistance of
M1 (below). `make picture` renders `doc/tersa_frontend.png` from the GDS.

![tersa_frontend](tersa_frontend.png)

## Floorplan

The block has two bands of devices with a routing channel between them. Every signal net has a
horizontal metal2 track in the channel, and each pin climbs in metal3 straight to its own track, so
a wire is a via stack, a stub and a piece of track. The supplies and TB0 to TB3 have a track on each
side of the channel, joined at its ends. The supply currents do not use these tracks. They leave
every device that carries them through via stacks ("drops") straight up to metal5 rails over the
device rows.

The lower band holds, from the left, the tap switches of both preamps, the matched resistor array,
the input pair, the cascodes with the two cascode diodes, the sinks with the VBN diode, the lvt
followers with their loads, and the five 100 kOhm bias filters. The 10 pF and the three 2 pF filter
caps sit under the pair and the cascodes. The upper band holds the bleed row centred over the pair,
the two current sources MP on either side of it with the current sources' diode XMDP beside the preamp's, the node-C bank with its switches under its caps,
and over the bleed row the caps of OUTR, of the reference's node C and of node C.

| structure | drawn as |
|---|---|
| M1 of both preamps | one nfet_01v8 row of 132 fingers (20 um, L = 0.5 um): 52 drain-sharing finger pairs of the preamp and 13 of the reference in the pattern AABAA, thirteen times, with a dummy finger at each end |
| M1's gates | contacted at both ends of every finger, each end with a metal2 bar for each device (the B fingers reach the outer bar through a metal1 tab); 13 pins on every bar |
| bleeds and the line's diode | one pfet_01v8_lvt row: two halves of 15 drain-sharing pairs (AABAA three times, 24 preamp and 6 reference fingers a half) with a dummy at each end, and the diode XMDM as one finger between them in a diffusion of its own, on the same two source straps |
| VBN, cascode and current-source diodes | XMDN beside the sinks, XMDC1 and XMDC2 beside the cascodes, XMDP beside the preamp's MP, each dropping to the rail of the devices it biases |
| R_F and attenuators | 13 straight res_high_po strips (w = 1.41 um) at a 2.5 um pitch, tops aligned: a dummy, XRA0 to XRA5, the preamp's R_F, the reference's R_F as four strips in series, a dummy |
| lvt followers | each in its own deep n-well with its n-well ring on VDD, the p-tap ring on the source |
| MIM caps over 30 um | arrays of equal units (3 x 3 of 23.44 um, 2 x 2 of 15.68 um and 19.23 um), stated the same way in the schematic; the 10 pF has its top plate on VBMF and the current sources' 2 pF on VMPF |
| R_C and the bias filters | the kit's snakes of 2, 8 and 5 strips |

The bleed row is symmetric about the diode and both of its patterns are symmetric about their own
centres, so a gradient along the row, or the drop along its source straps, moves the diode and both
bleeds alike. The diode needs a diffusion of its own because a single finger cannot share a drain with
a neighbour, so each half ends in a dummy on the diode's side as well.

## Rails and currents

VSS is a metal5 rail in two parts that meet only at the VSS port. One part lies over the input pair
and carries M1's sources and the pair's ring, the other lies over the cascodes, the sinks and their
diodes, and a tab of it takes the channel's VSS tracks. VDD is a metal5 rail over the whole upper
device row, with a strap across the channel to a second piece over the followers; that strap also
takes the channel's VDD tracks. The VDD port is labelled on the rail above the line's diode.

The bias ports IBM, IMP, IBN and ICAS are labelled on their tracks where the stub from the diode's drain
lands, so the line's current runs only down that stub and the gates that the diode biases see its
voltage. In the same way every other port is labelled at the end of its track that the circuit senses,
away from the current that some tracks carry (OUTM and VREF carry their sinks' currents between the
follower and the sink).

Each structure is drawn for the current at the tt operating point of the schematic (bias as in the
block's DC bench, bin 2) plus 25%, against the kit's rules at 90 C: 0.36 mA a mcon, 0.29 mA a via1,
0.48 mA a via2 or via3, 2.49 mA a via4, 2.8 mA/um of metal1 or metal2, 6.8 mA/um of metal3 or metal4
and 10.17 mA/um of metal5. A drop is 2 x 2 cuts of via2 and via3 and one via4 (1.92 mA), with 2 x 2
via1 below it where it starts on metal1 (1.16 mA). The script stops when a drop, a pin or a track is
asked to carry more than its cuts or width allow.

| structure | drawn for | drawn as | rated |
|---|---|---|---|
| VDD rail over the upper row | 5.4 mA | metal5, 14 um high | 145 mA |
| VDD strap to the followers | 0.6 mA | metal5, 8 um wide | 81 mA |
| VDD piece over the followers | 0.6 mA | metal5, 3 um high | 30 mA |
| VSS rail over the pair | 4.7 mA | metal5, 21 um high | 218 mA |
| VSS rail over cascodes and sinks | 0.7 mA | metal5, 6.7 um high | 68 mA |
| bleed row source straps | 4.6 mA in all, at most 0.15 mA between drops | two metal2 straps, 1 um wide, 32 drops | 0.29 mA a strip's via1, 1.92 mA a drop |
| bleed row drains | 3.6 mA (D1), 0.9 mA (rD1) | metal2, 0.6 um, a pin on every drain (0.15 mA a pin) | 0.48 mA a pin |
| M1 source bars | 4.7 mA in all | two metal2 bars, 1 um wide, a drop every ten strips (28 drops, 0.17 mA each) | 1.92 mA a drop |
| M1 drain bars | 3.8 mA (D1), 0.95 mA (rD1) | metal2, 0.6 um, 13 pins each (0.29 mA a pin on D1) | 0.48 mA a pin |
| D1 track | 3.6 mA | metal2, 1.4 um (two pitches) | 3.9 mA |
| rD1, OUTM, VREF, C and rC tracks | 0.9 mA or less | metal2, 0.4 um | 1.1 mA |
| sinks and followers | 0.48 mA (preamp), 0.12 mA (reference) | two drops and two pins on the preamp's, one of each on the reference's | 0.48 mA a pin |
| source and drain strips | 0.12 mA (bleed strip), 0.06 mA (M1 strip), 0.12 mA (sink strip) | one via1 at each strap a strip crosses, the generator's full mcon column | 0.29 mA a via1 |

## Gate resistance of M1

The kit's MOS models have no gate resistance, so the script writes the drawn one as `.param rgate_in`
for the noise bench, which puts it in series with IN as a marked estimate. For a finger contacted at
both ends the distributed poly gives R_sheet W / (12 L), and the two contacts (one poly contact, mcon
and via1 each) give half of one contact in series. With the kit's 48.2 Ohm/sq poly and 152 Ohm a poly
contact cut (Magic's extraction section in `sky130A.tech`), a 20 um finger of L = 0.5 um has 160.7 Ohm
of poly and 82.9 Ohm of contacts, and the preamp's 104 fingers in parallel, with their bars and stubs,
give 2.48 Ohm.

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
faults: a finger pair of the reference's M1 drawn on the preamp's nets, which LVS must refuse, and
the OUTM port labelled at the follower's end of its track, which only the DC bench sees. Both benches
bias the block from `tersa_bias` and take the bin from TRP. In its run of 2026-12-23 (verdict PASS)
DRC found nothing, LVS matched, both faults were caught, and the block (95,838 um²) gave, extracted
with wire resistance:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current against the schematic's (row within 2%) | -0.78% | -0.84% | -0.74% |
| V(OUTM) - V(VREF) (row within 2 mV) | 0.13 mV | 0.12 mV | 0.15 mV |
| preamp loop margin at 20 pF (row at least 50 degrees) | 68.0 deg | 67.5 deg | 70.3 deg |

The old drawing, with its supplies on 1.4 um metal2 and its bias referred to the ports, drew 2.45 mA
against 3.68 mA in its schematic under the same extraction.

The largest drops from a pin to a device terminal, from an operating point of the extracted block at
tt with bin 2 and the block's bias currents, are 0.95 mV for M1, 2.64 mV for the bleeds, 1.59 mV for
the followers and 4.98 mV for the sinks. R_C's end on VDD sits 5.52 mV below the VDD pin, over the 5 mV
that the rails are drawn for. Almost all of it is in the extracted resistance of the resistor's own
end contact (about 100 Ohm), and the metal side of that contact is within 0.8 mV of the pin, so the
excess belongs to the kit's contact rather than to the rail.

The channel's rows simulate this block from its capacitance-only extraction, because with wire
resistance the channel's 600 ns pulse and its `.noise` run take more than the 30 minutes a sign-off
run allows each of them. The two decks that `signoff sim` wrote for them at tt, with `parasitics =
"rc"` on tersa_frontend, were run to the end by hand with ngspice on 2026-12-23 (the pulse without
its second, bin-2 transient, which at tt is the same bin), against the capacitance-only figures of
the sign-off run of the same netlists:

| figure at tt | capacitance only | with wire resistance | change |
|---|---|---|---|
| gain | 20.65 mV/fC | 20.10 mV/fC | -2.7% |
| peaking time | 10.02 ns | 10.82 ns | +8.0% |
| ENC | 1531 e | 1695 e | +10.7% |
| idle power | 10.87 mW | 10.81 mW | -0.6% |

The two extractions agree in DC, as the block's DC rows show, but not within 2% on the pulse and the
noise: the wire resistance slows the pulse and adds noise that the capacitance-only netlist does not
carry. The cause is not found yet, and the item stands open in `signoff/pending`. With wire
resistance the ENC keeps 3.6% of margin at tt to the 1760 e row and 23% to the specification's 2200 e;
the other corners were not run this way.
