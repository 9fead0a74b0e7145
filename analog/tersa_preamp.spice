* tersa_preamp: transimpedance preamp of the strip input

.subckt tersa_preamp VDD VSS IN OUTM FBO FBI VREF T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VMP VCAS

* bias filters
* VBM, VMP and VCAS are filtered locally because the noise of the diodes and the lines, gained up
* by the bleed and XMP, came close to M1's own channel noise. The VBMF time constant (1.6 us) sets
* how fast the bleed comes up after power-up.
XRFP VBM VBMF VSS sky130_fd_pr__res_high_po w=1.41 l=433 $ 100k
* 10 pF (16 pF with the bleed's gate), drawn as three by three units
XCFP0 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP1 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP2 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP3 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP4 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP5 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP6 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP7 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XCFP8 VBMF VDD sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
XRFM VMP VMPF VSS sky130_fd_pr__res_high_po w=1.41 l=433 $ 100k
* 2 pF, drawn as two by two units
XCFM0 VMPF VDD sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFM1 VMPF VDD sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFM2 VMPF VDD sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFM3 VMPF VDD sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XRFC VCAS VCASF VSS sky130_fd_pr__res_high_po w=1.41 l=433 $ 100k
* 2 pF, drawn as two by two units
XCFC0 VCASF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFC1 VCASF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFC2 VCASF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFC3 VCASF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68

* input device and cascode
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2080 l=0.5 nf=208 ad=301.6 as=304.5 pd=2140.32 ps=2160.9 $ about 55 mS at 3.1 mA, L for flicker, 10 um fingers for the gate poly
XM2 C VCASF D1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long, its output conductance would load node C

* The bleed feeds the cascode's source, not node C. Hung on node C, its drain-gate
* overlap coupled C into VBM and cost a third of A0 above 1 MHz. It is an lvt device at L = 2 um
* so that it runs at half the gm of a pfet_01v8 at the same current and still leaves its diode
* room for the line's cascoded sink at 1.71 V.
XMB D1 VBMF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=672 l=2 nf=48 ad=97.44 as=101.5 pd=686.96 ps=715.96 $ 48x the VBM diode, 2.9 mA at gm/Id near 4

* current source on node C
* XMP has a diode and a line of its own. On the bleed's gate an lvt source needs about 0.4 V and
* node C has 0.37 V at ss_cold, which put it in triode and took A0 with it.
XMP C VMPF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8x the VMP diode, 0.12 mA for gm of M2

* load of node C
* R_C is not trimmed. gm1 follows 1/R through the gm core, so A0 holds across the
* bins and the bank below only has to hold the pole.
XRC VDD C VSS sky130_fd_pr__res_high_po w=1.41 l=24 $ R_C 5.8k

* node-C cap bank
* Cap i is in while TB[i] is high, so bin 0 (resistors 15% low) has all four and
* bin 4 none. The drawn block adds wiring and per-finger device capacitance that
* acts like about 240 fF more on node C, so the MIM and its steps are set on the
* extracted netlist, for a trimmed pole of 58 to 63 MHz at every corner. The switches
* hang below the caps, so an open one leaves its drain junction in series with the
* cap, not on node C.
XCC C VSS sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ 56 fF, fixed part
XCB0 C CB0 sky130_fd_pr__cap_mim_m3_1 w=5.29 l=5.29 $ 60 fF
XCB1 C CB1 sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 $ 37 fF
XCB2 C CB2 sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94 $ 34 fF
XCB3 C CB3 sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 38 fF
XSC0 CB0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 200 Ohm, zero far above the pole
XSC1 CB1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC2 CB2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC3 CB3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower
XM3 VDD C OUTM OUTM sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ lvt in deep n-well keeps V(C) low, L=0.3 for output resistance
XM4 OUTM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ 18x the VBN diode, 0.38 mA

* attenuator
* 20k from OUTM to VREF with taps at k = 0.511, 0.564, 0.600, 0.636 and 0.683 for
* bins 0 to 4, so that R_F/k stays at 51k in the corner's own bin.
XRA5 OUTM A4 VSS sky130_fd_pr__res_high_po w=1.41 l=26.3
XRA4 A4 A3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.87
XRA3 A3 A2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.92
XRA2 A2 A1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.92
XRA1 A1 A0 VSS sky130_fd_pr__res_high_po w=1.41 l=3.39
XRA0 A0 VREF VSS sky130_fd_pr__res_high_po w=1.41 l=43.1

* tap select
* Tap b is selected by T[b-1] and TB[b]. Bins 0 and 4 need one switch, drawn at half
* width to match the two in series of the other taps.
XST0 A0 TB0 FBO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST1A A1 T0 N1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST1B N1 TB1 FBO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST2A A2 T1 N2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST2B N2 TB2 FBO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST3A A3 T2 N3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST3B N3 TB3 FBO VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST4 A4 T3 FBO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback resistor
XRF FBI IN VSS sky130_fd_pr__res_high_po w=1.41 l=111.3 $ R_F 26.0k, the tap adds 4.8k, long for a lower crossover

.ends tersa_preamp
