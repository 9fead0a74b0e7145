# Crossings

The sign-off corners pair slow transistors with hot or cold and fast with cold or hot. Here each
block's shortest bench is run once at the other crossings that the specification's ranges allow:
both passive corners against ss and ff, fast and hot at low supply with typical passives, slow and
cold or hot at the top of the supply, and the skewed sf and fs corners. The corners are defined in
`bench/crossings.toml`, outside `signoff/`, and `make crossings` runs them (`signoff sim`, about
8 min on 8 cores). The figures below come from that run on 2026-12-24, with the front end from its
extracted layout (capacitance only) and the other blocks from their schematics with estimated wire
loads.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ss_cold_high | ss | 1.71 V | -20 C | high |
| ff_cold_high | ff | 1.89 V | -20 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ff_hot_typ | ff | 1.71 V | 85 C | typical |
| ss_cold_hv_low | ss | 1.89 V | -20 C | low |
| ss_cold_hv_high | ss | 1.89 V | -20 C | high |
| ss_hot_hv_high | ss | 1.89 V | 85 C | high |
| ss_hot_hv_low | ss | 1.89 V | 85 C | low |
| sf_hot, fs_hot | sf, fs | 1.71 V | 85 C | high |
| sf_cold, fs_cold | sf, fs | 1.89 V | -20 C | low |

## Pulse at 4 fC, after trim

Gain in mV/fC. The OUTM and shaper columns are the stage peaks, and the followers' column is the
output peak over the shaper's.

| crossing | gain | peak ns | OUTM mV | shaper mV | followers | tail % | VDD-V(C) V | tails V |
|---|---|---|---|---|---|---|---|---|
| tt | 20.34 | 10.10 | 20.17 | 84.1 | 0.967 | 0.62 | 0.569 | 0.648 |
| ss_hot_low | 19.55 | 9.83 | 18.74 | 80.7 | 0.969 | 0.95 | 0.448 | 0.536 |
| ss_cold_high | 20.21 | 10.51 | 20.26 | 83.5 | 0.969 | 0.41 | 0.405 | 0.380 |
| ff_cold_high | 19.83 | 10.24 | 20.98 | 82.7 | 0.959 | 0.42 | 0.679 | 0.764 |
| ff_hot_low | 18.14 | 9.88 | 18.42 | 75.7 | 0.959 | 1.04 | 0.545 | 0.742 |
| ff_hot_typ | 18.96 | 10.52 | 19.22 | 79.2 | 0.958 | 0.69 | 0.572 | 0.769 |
| ss_cold_hv_low | 20.97 | 9.20 | 20.05 | 86.1 | 0.974 | 0.81 | 0.549 | 0.518 |
| ss_cold_hv_high | 21.32 | 10.19 | 21.40 | 87.9 | 0.970 | 0.40 | 0.585 | 0.557 |
| ss_hot_hv_high | 21.90 | 10.64 | 21.29 | 90.5 | 0.968 | 0.45 | 0.676 | 0.760 |
| ss_hot_hv_low | 20.72 | 9.62 | 19.75 | 85.3 | 0.971 | 0.92 | 0.627 | 0.712 |
| sf_hot | 20.45 | 10.82 | 19.95 | 85.0 | 0.963 | 0.46 | 0.617 | 0.580 |
| sf_cold | 20.56 | 9.17 | 19.74 | 84.8 | 0.970 | 0.82 | 0.670 | 0.515 |
| fs_hot | 19.76 | 11.01 | 20.24 | 82.0 | 0.964 | 0.49 | 0.471 | 0.797 |
| fs_cold | 19.80 | 9.32 | 19.94 | 81.6 | 0.970 | 0.87 | 0.523 | 0.733 |

## Loops and start-up

| crossing | PM 15 pF | PM 25 pF | A0 | node-C pole MHz | ref PM | DAC PM | bias loop | gm loop | start-up us | current mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.3 | 70.5 | 257 | 60.1 | 89.5 | 82.6 | 0.510 | 0.320 | 1.00 | 5.96 |
| ss_hot_low | 68.7 | 73.2 | 242 | 58.8 | 89.4 | 112.8 | 0.543 | 0.324 | 0.99 | 8.43 |
| ss_cold_high | 64.7 | 69.9 | 254 | 62.5 | 89.4 | 85.0 | 0.485 | 0.320 | 1.50 | 4.47 |
| ff_cold_high | 64.8 | 70.1 | 262 | 64.6 | 89.5 | 82.5 | 0.480 | 0.319 | 1.22 | 4.40 |
| ff_hot_low | 69.7 | 74.0 | 242 | 58.5 | 89.5 | 85.4 | 0.537 | 0.322 | 0.94 | 8.10 |
| ff_hot_typ | 67.2 | 71.9 | 247 | 58.4 | 89.5 | 83.5 | 0.515 | 0.315 | 0.97 | 6.64 |
| ss_cold_hv_low | 66.8 | 71.6 | 258 | 61.8 | 89.5 | 81.8 | 0.518 | 0.330 | 0.96 | 6.59 |
| ss_cold_hv_high | 63.2 | 68.9 | 266 | 63.6 | 89.4 | 82.4 | 0.484 | 0.319 | 1.31 | 4.60 |
| ss_hot_hv_high | 63.6 | 69.2 | 266 | 60.5 | 89.4 | 83.3 | 0.504 | 0.311 | 0.96 | 6.04 |
| ss_hot_hv_low | 67.4 | 72.1 | 256 | 58.7 | 89.5 | 87.4 | 0.547 | 0.324 | 0.91 | 8.66 |
| sf_hot | 66.3 | 71.3 | 250 | 61.7 | 89.4 | 83.4 | 0.502 | 0.312 | 1.08 | 5.70 |
| sf_cold | 68.0 | 72.7 | 253 | 62.9 | 89.5 | 80.6 | 0.518 | 0.331 | 0.97 | 6.34 |
| fs_hot | 64.9 | 70.0 | 257 | 59.2 | 89.4 | 89.1 | 0.498 | 0.309 | 1.00 | 5.88 |
| fs_cold | 66.9 | 71.6 | 260 | 61.1 | 89.5 | 82.1 | 0.512 | 0.328 | 0.92 | 6.54 |

## What the crossings found

Two crossings became rows of the sign-off. At ss_cold_hv_high (slow, -20 C, 1.89 V, high passives)
A0 is the highest of all, and an early schematic of the channel had 48.6 degrees of margin at 15 pF
there, so that corner joined the sign-off corners and every row of the channel is held at it. At
ss_hot_hv_high (slow, 85 C, 1.89 V, high passives) the trimmed gain is the highest of all, because it
rises 3.7 to 6.3% from 1.71 to 1.89 V at every corner, and the project row `gain_ss_hot_high_supply`
holds it to the specification's window (see "Gain over the 22.4 mV/fC limit at slow, hot and 1.89 V"
in the design failures).

Every row holds at every crossing. The gain spans 18.14 mV/fC (fast and hot with low passives) to
21.90 mV/fC (slow and hot at 1.89 V with high passives), the trimmed node-C pole 58.3 to 64.6 MHz
over the detector loads, and the least phase margin is 63.2 degrees, at ss_cold_hv_high with 15 pF.
The loop bench was run a second time that day, after the pole's window in `bench/crossings.toml`
was set to the sign-off's 54 to 66 MHz, and gave the same figures.
