# Crossings

The sign-off corners pair slow transistors with hot or cold and fast with cold or hot. Here each
block's shortest bench is run once at the other crossings that the specification's ranges allow:
both passive corners against ss and ff, fast and hot at low supply with typical passives, slow and
cold at the top of the supply, and the skewed sf and fs corners. The corners are defined in
`bench/crossings.toml`, outside `signoff/`, and `make crossings` runs them (`signoff sim`, about
100 s on 8 cores). The figures below come from that run on 2026-12-23, with the front end from its
extracted layout (capacitance only) and the other blocks from their schematics with estimated wire
loads. They were run before the output followers were made twice as wide and before the transient
tolerance went to 1e-4 (see "Linearity at ss_cold against the stretch row" in the design failures),
and have not been run again since, nor after the front end was redrawn for its currents and the
shaper's bias moved to the gm core, so they describe the earlier design. At the six sign-off corners that change moved the gain by -0.7%
to +0.7% and the peak time by up to 0.2 ns (sign-off runs of 2026-12-23 before and after it).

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
| tt | 20.47 | 9.72 | 20.55 | 84.6 | 0.968 | 0.58 | 0.568 | 0.661 |
| ss_hot_low | 19.05 | 9.62 | 18.82 | 81.6 | 0.933 | 1.04 | 0.450 | 0.550 |
| ss_cold_high | 20.29 | 10.02 | 20.65 | 83.6 | 0.971 | 0.38 | 0.405 | 0.391 |
| ff_cold_high | 19.97 | 9.82 | 21.42 | 83.0 | 0.962 | 0.37 | 0.676 | 0.773 |
| ff_hot_low | 17.90 | 9.62 | 18.73 | 75.0 | 0.954 | 1.01 | 0.545 | 0.757 |
| ff_hot_typ | 18.52 | 10.22 | 19.53 | 77.3 | 0.958 | 0.69 | 0.571 | 0.787 |
| ss_cold_hv_low | 21.90 | 8.92 | 20.56 | 89.9 | 0.975 | 0.78 | 0.549 | 0.525 |
| ss_cold_hv_high | 21.56 | 9.82 | 21.75 | 88.6 | 0.974 | 0.36 | 0.584 | 0.567 |
| sf_hot | 19.81 | 10.52 | 20.25 | 82.3 | 0.963 | 0.46 | 0.616 | 0.600 |
| sf_cold | 21.19 | 8.82 | 20.42 | 87.4 | 0.970 | 0.79 | 0.667 | 0.521 |
| fs_hot | 19.12 | 10.62 | 20.22 | 79.1 | 0.966 | 0.48 | 0.472 | 0.819 |
| fs_cold | 20.73 | 9.02 | 20.36 | 85.3 | 0.972 | 0.83 | 0.523 | 0.740 |

## Loops and start-up

| crossing | PM 15 pF | PM 25 pF | A0 | node-C pole MHz | ref PM | DAC PM | bias loop | gm loop | start-up us | current mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.4 | 65.8 | 254 | 39.8 | 89.4 | 83.5 | 0.510 | 0.316 | 0.88 | 5.05 |
| ss_hot_low | 63.9 | 70.3 | 228 | 40.6 | 89.4 | 125.2 | 0.543 | 0.321 | 0.94 | 6.96 |
| ss_cold_high | 57.3 | 65.0 | 252 | 40.9 | 89.4 | 89.0 | 0.485 | 0.317 | 0.95 | 3.83 |
| ff_cold_high | 56.9 | 64.5 | 267 | 40.7 | 89.4 | 82.8 | 0.480 | 0.313 | 0.84 | 3.82 |
| ff_hot_low | 64.3 | 70.5 | 233 | 39.2 | 89.4 | 88.5 | 0.537 | 0.319 | 0.89 | 6.72 |
| ff_hot_typ | 60.7 | 67.7 | 241 | 38.4 | 89.4 | 84.4 | 0.515 | 0.311 | 0.89 | 5.51 |
| ss_cold_hv_low | 60.3 | 67.3 | 256 | 41.7 | 89.4 | 83.4 | 0.518 | 0.325 | 0.86 | 5.67 |
| ss_cold_hv_high | 55.2 | 63.2 | 268 | 41.2 | 89.4 | 82.9 | 0.484 | 0.314 | 0.87 | 3.97 |
| sf_hot | 58.9 | 66.3 | 248 | 39.9 | 89.4 | 84.0 | 0.502 | 0.309 | 0.93 | 4.75 |
| sf_cold | 61.4 | 68.2 | 256 | 41.6 | 89.5 | 81.2 | 0.518 | 0.326 | 0.86 | 5.50 |
| fs_hot | 58.1 | 65.7 | 246 | 39.2 | 89.4 | 94.3 | 0.498 | 0.306 | 0.91 | 4.83 |
| fs_cold | 60.7 | 67.6 | 255 | 40.8 | 89.4 | 83.9 | 0.512 | 0.323 | 0.84 | 5.61 |

## What the crossings found

A first run, on the schematic, found one miss. At ss_cold_hv_high (slow, -20 C, 1.89 V, high
passives) the preamp's phase margin at 15 pF was 48.6 degrees against 50, because A0 there is the
highest of all (260, up 6% from 1.71 V) while bin 4 put the node-C pole at 37.3 MHz. The node-C bank
was then set to take out more than the resistor spread, and ss_cold_hv_high joined the sign-off
corners, so every row of the channel is held there. On the extracted front end the bank is set for a
pole of 38 to 42 MHz over all the crossings, and the margin at ss_cold_hv_high is 55.2 degrees. In the
run below every row holds at every crossing. The gain spans 17.90 mV/fC (fast and hot with low
passives, where the shaper passes 4% less than at typical) to 21.90 mV/fC (slow and cold at 1.89 V
with low passives).
