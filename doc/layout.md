# Front-end layout

`tersa_frontend` is drawn by `layout/tersa_frontend.tcl`, a Magic script that places the kit's device
generators and draws every wire itself. `make layout` writes `build/layout/tersa_frontend.mag` with
its generator cells and a GDS, and `make picture` renders `doc/tersa_frontend.png` from the GDS.

![tersa_frontend](tersa_frontend.png)

## Floorplan

The block has two bands of devices with a routing channel between them. Every net has a horizontal
metal2 track in the channel, and each pin climbs in metal3 straight to its own track, so a wire is a
via stack, a stub and a piece of track. The supplies and TB0 to TB3 have a track on each side of the
channel, joined at its ends.

The lower band holds, from the left, the tap switches of both preamps, the matched resistor array,
the input pair with the two cascodes beside it, the lvt followers with their loads, the sinks and the
four 100 kOhm bias filters. The 10 pF and the two 2 pF filter caps sit under the pair and the
cascodes. The upper band holds the bleeds and current sources, the node-C bank with its switches
under the caps, and the caps of node C, of the reference's node C and of OUTR.

| structure | drawn as |
|---|---|
| M1 of both preamps | one nfet_01v8 row of 102 fingers (20 um, L = 0.5 um): 40 drain-sharing finger pairs of the preamp and 10 of the reference in the pattern AABAA, ten times, with a dummy finger at each end |
| R_F and attenuators | 13 straight res_high_po strips (w = 1.41 um) at a 2.5 um pitch, tops aligned: a dummy, XRA0 to XRA5, the preamp's R_F, the reference's R_F as four strips in series, a dummy |
| lvt followers | each in its own deep n-well with its n-well ring on VDD, the p-tap ring on the source |
| MIM caps over 30 um | arrays of equal units (3 x 3 of 23.44 um, 2 x 2 of 15.68 um and 19.23 um), stated the same way in the schematic |
| R_C and the bias filters | the kit's snakes of 2, 8 and 5 strips |

## Changing a size or a net

Every device, with its size and its nets, is in a table at the top of the script. A new net must be
added to the channel list among the nets of both bands or of one band, as it is used; a net missing
from the list still gets a track at the bottom of the channel. The script stops when two stubs would
touch, and names both nets. A lower cap whose stubs land on the pins of the row they cross is moved
with the space figure of its table row; an upper cap is placed by the x of its top-plate pin, so a
resized cap keeps its stubs where they were.

## Checks and figures

`signoff run signoff/tersa_frontend.toml` runs DRC (KLayout and Magic), LVS, extraction, the block's
loop bench at tt, ss_hot and ff_cold, and the planted layout fault. In its run of 2026-12-23 DRC
found nothing, LVS matched, the fault failed LVS as it must, and the block (75,558 um²) kept 62.0 to
65.2 degrees of margin at 20 pF on its extracted netlist.

The drawn block puts about 136 fF of wiring and coupling on node C and 459 fF on D1, most of it
between the contact strips and the gates inside the finger devices, and its per-finger devices show
more of node C's capacitance than the schematic's. On the first draw, at the first landing's sizes, this moved
the node-C pole at tt from 38.9 to 25.9 MHz and the gain from 19.66 to 18.26 mV/fC (`signoff sim` of
the loop and pulse benches at tt, schematic against extracted). The node-C MIM and its bank steps are
therefore set on the extracted netlist. In the sign-off run of 2026-12-23 the channel, with the front
end extracted, holds the pole at 39.1 to 41.2 MHz, the gain at 18.52 to 21.43 mV/fC and the peak at
9.02 to 10.72 ns over its six corners.
