* tersa_refamp: quarter-scale replica of the preamp that sets VREF and OUTR

.subckt tersa_refamp VDD VSS OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VMP VCAS

* input device and cascode
XM1 D1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=520 l=0.5 nf=52 ad=75.4 as=78.3 pd=535.08 ps=555.66 $ quarter of the preamp's M1, same fingers
XM2 C VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ quarter

* bleed and load of node C
XMB D1 VBM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=168 l=2 nf=12 ad=24.36 as=28.42 pd=171.48 ps=201.24 $ 12x the VBM diode, a quarter of the preamp's bleed row
XMP C VMP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ quarter of the preamp's, on the same VMP diode
XRC VDD C VSS sky130_fd_pr__res_high_po w=1.41 l=103 $ 4x R_C

* Miller cap
* The loop has unity feedback and its input pole sits near 3 MHz, so we make it a
* one-pole loop that crosses near 1.3 MHz.
XCM C IN sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF

* follower, its output is VREF
XM3 VDD C VREF VREF sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ quarter, lvt in deep n-well
XM4 VREF VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 4.5x the VBN diode, 95 uA

* The sink's gate is filtered because VREF is an open-loop follower output in the
* signal band, and noise on VREF reaches OUTM multiplied by 1/k - 1.
XRFN VBN VBNF VSS sky130_fd_pr__res_high_po w=1.41 l=433 $ 100k
* 2 pF, drawn as two by two units
XCFN0 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFN1 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFN2 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
XCFN3 VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68

* tap select
* The same decode as in the preamp, at quarter width. Every tap is VREF here.
XST0 VREF TB0 RFBO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1A VREF T0 N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST1B N1 TB1 RFBO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2A VREF T1 N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2B N2 TB2 RFBO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3A VREF T2 N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3B N3 TB3 RFBO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4 VREF T3 RFBO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback resistor
XRF RFBI IN VSS sky130_fd_pr__res_high_po w=1.41 l=391 $ 90.4k, 4x R_F

* OUTR low-pass
* 300 ns at typical, so that low R and low C together stay above 200 ns.
XRO VREF OUTR VSS sky130_fd_pr__res_high_po w=1.41 l=433 $ 100k
* 3 pF, drawn as two by two units
XCO0 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
XCO1 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
XCO2 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23
XCO3 OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=19.23 l=19.23

.ends tersa_refamp
