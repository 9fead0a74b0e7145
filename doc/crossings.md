# Crossings

The sign-off corners pair slow transistors with hot or cold and fast with cold or hot. Here each
block's shortest bench is run once at the other crossings that the specification's ranges allow:
both passive corners against ss and ff, fast and hot at low supply with typical passives, slow and
cold at the top of the supply, and the skewed sf and fs corners. The corners are defined in
`bench/crossings.toml`, outside `signoff/`, and `make crossings` runs them (`signoff sim`, about
70 s on 8 cores). The figures below come from that run on 2026-12-23, on the schematic with
estimated wire loads.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ss_cold_high | ss | 1.71 V | -20 C | high |
| ff_cold_high | ff | 1.89 V | -20 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ff_hot_typ | ff | 1.71 V | 85 C | typical |
| ss_cold_hv_low | ss | 1.89 V | -20 C | low |
| ss_cold_hv_high | ss | 1.89 V | -20 C | high |
| sf_hot, fs_hot | sf, fs | 1.71 V | 85 C | high |
| sf_cold, fs_cold | sf, fs | 1.89 V | -20 C | low |

## Pulse at 4 fC, after trim

Gain in mV/fC. The OUTM and shaper columns are the stage peaks, and the followers' column is the
output peak over the shaper's.

| crossing | gain | peak ns | OUTM mV | shaper mV | followers | tail % | VDD-V(C) V | tails V |
|---|---|---|---|---|---|---|---|---|
| tt | 20.54 | 10.22 | 20.64 | 84.8 | 0.969 | 0.59 | 0.568 | 0.661 |
| ss_hot_low | 19.18 | 10.02 | 19.05 | 82.2 | 0.933 | 1.14 | 0.451 | 0.551 |
| ss_cold_high | 20.40 | 10.42 | 20.72 | 84.0 | 0.971 | 0.40 | 0.405 | 0.391 |
| ff_cold_high | 20.03 | 10.22 | 21.39 | 83.2 | 0.962 | 0.40 | 0.675 | 0.773 |
| ff_hot_low | 18.00 | 10.02 | 18.90 | 75.4 | 0.954 | 1.12 | 0.545 | 0.757 |
| ff_hot_typ | 18.58 | 10.62 | 19.61 | 77.5 | 0.959 | 0.78 | 0.570 | 0.787 |
| ss_cold_hv_low | 22.05 | 9.32 | 20.76 | 90.5 | 0.975 | 0.78 | 0.549 | 0.526 |
| ss_cold_hv_high | 21.66 | 10.12 | 21.79 | 89.0 | 0.974 | 0.40 | 0.585 | 0.567 |
| sf_hot | 19.89 | 10.92 | 20.28 | 82.6 | 0.963 | 0.49 | 0.614 | 0.599 |
| sf_cold | 21.34 | 9.32 | 20.59 | 88.0 | 0.970 | 0.79 | 0.666 | 0.520 |
| fs_hot | 19.17 | 11.02 | 20.27 | 79.3 | 0.967 | 0.54 | 0.474 | 0.819 |
| fs_cold | 20.83 | 9.42 | 20.53 | 85.8 | 0.972 | 0.84 | 0.525 | 0.741 |

## Loops and start-up

| crossing | PM 15 pF | PM 25 pF | A0 | node-C pole MHz | ref PM | DAC PM | bias loop | gm loop | start-up us | current mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.7 | 61.9 | 247 | 40.0 | 89.9 | 83.5 | 0.510 | 0.316 | 0.88 | 5.05 |
| ss_hot_low | 59.6 | 67.0 | 222 | 41.2 | 89.9 | 125.2 | 0.543 | 0.321 | 0.95 | 6.97 |
| ss_cold_high | 52.7 | 61.2 | 245 | 40.7 | 89.9 | 89.0 | 0.485 | 0.317 | 0.95 | 3.84 |
| ff_cold_high | 52.0 | 60.4 | 259 | 40.5 | 89.9 | 82.8 | 0.480 | 0.313 | 0.84 | 3.82 |
| ff_hot_low | 59.8 | 67.0 | 226 | 40.1 | 89.9 | 88.5 | 0.537 | 0.319 | 0.89 | 6.72 |
| ff_hot_typ | 56.4 | 64.1 | 234 | 38.8 | 89.9 | 84.4 | 0.515 | 0.311 | 0.89 | 5.51 |
| ss_cold_hv_low | 55.3 | 63.2 | 249 | 42.3 | 89.9 | 83.4 | 0.518 | 0.325 | 0.86 | 5.68 |
| ss_cold_hv_high | 50.2 | 59.0 | 260 | 40.9 | 89.9 | 82.9 | 0.484 | 0.314 | 0.87 | 3.98 |
| sf_hot | 54.4 | 62.5 | 241 | 39.5 | 89.9 | 84.0 | 0.502 | 0.309 | 0.94 | 4.76 |
| sf_cold | 56.5 | 64.1 | 250 | 42.2 | 89.9 | 81.2 | 0.518 | 0.326 | 0.86 | 5.51 |
| fs_hot | 53.6 | 62.0 | 238 | 38.9 | 89.9 | 94.3 | 0.498 | 0.306 | 0.91 | 4.83 |
| fs_cold | 55.7 | 63.5 | 247 | 41.7 | 89.9 | 83.9 | 0.512 | 0.323 | 0.84 | 5.60 |

## What the crossings found

A first run found one miss. At ss_cold_hv_high (slow, -20 C, 1.89 V, high passives) the preamp's
phase margin at 15 pF was 48.6 degrees against 50, because A0 there is the highest of all (260, up
6% from 1.71 V) while bin 4 put the node-C pole at 37.3 MHz. The node-C bank now takes out about 6%
more than the resistor spread, which lifts the bin-4 pole to 40.9 MHz and the margin to 50.2
degrees, and ss_cold_hv_high has joined the sign-off corners, so every row of the channel is held
there. In the run below every row holds at every crossing. The gain spans 18.00 mV/fC (fast and hot
with low passives, where the shaper passes 4% less than at typical) to 22.05 mV/fC (slow and cold at
1.89 V with low passives).
