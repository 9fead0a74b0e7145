* tersa_shaper: PMOS differential shaper with trimmed load, pole and degeneration

.subckt tersa_shaper VDD VSS INM INR SHP SHN T0 T1 T2 T3 TB0 TB1 TB2 TB3 IDP IDN ISH

* bias: the gm core's shaper line into a diode beside the tails, and a copy into the sinks' diode
XMPS ISH ISH VDD VDD sky130_fd_pr__pfet_01v8 w=4.3 l=1 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ tails' diode, 16 uA
XMPS2 VBN ISH VDD VDD sky130_fd_pr__pfet_01v8 w=10.9 l=1 nf=1 ad=3.161 as=3.161 pd=22.38 ps=22.38 $ into the sinks' diode
XMNS VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks' diode

* tail sources
XMTP SP ISH VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 $ 20x the tails' diode, 0.25 mA
XMTN SN ISH VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 $ 20x the tails' diode, 0.25 mA

* input pair
XM1 SHP INM SP SP sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ gm/Id near 15, long L for output resistance
XM2 SHN INR SN SN sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ gm/Id near 15, long L for output resistance

* degeneration, fixed legs
XRD0 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2 $ six in parallel, all of the degeneration at bin 0; their length centres the gain
XRD1 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2
XRD2 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2
XRD3 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2
XRD4 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2
XRD5 SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=8.2

* degeneration, trim legs
* Each leg is switched in while its T bit is high and lowers the degeneration. With the preamps on
* the gm core the untrimmed gain falls only 1% from -15% to +15% resistors, so the legs are weak.
XRT0 SP DG0 VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ +0.26% gain per leg
XMTGN0 DG0 T0 SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 400 Ohm with its partner
XMTGP0 DG0 TB0 SN SN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 400 Ohm with its partner
XRT1 SP DG1 VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ +0.26% gain per leg
XMTGN1 DG1 T1 SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 400 Ohm with its partner
XMTGP1 DG1 TB1 SN SN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 400 Ohm with its partner
XRT2 SP DG2 VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ +0.26% gain per leg
XMTGN2 DG2 T2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 400 Ohm with its partner
XMTGP2 DG2 TB2 SN SN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 400 Ohm with its partner
XRT3 SP DG3 VSS sky130_fd_pr__res_high_po w=1.41 l=120 $ +0.26% gain per leg
XMTGN3 DG3 T3 SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 400 Ohm with its partner
XMTGP3 DG3 TB3 SN SN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 400 Ohm with its partner

* bleed sinks
* Each sink takes about half of its side past R_L, so R_L and the gain can be larger at the same
* drain voltage. The drain is kept near 0.46 V because the drop on R_L grows about 30% from -20 C
* to 85 C, and the pair must stay saturated at ff and 85 C.
XMBP SHP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ 5.5x the sinks' diode, 0.18 mA
XMBN SHN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ 5.5x the sinks' diode, 0.18 mA

* loads
XRLP1 SHP IDP VSS sky130_fd_pr__res_high_po w=1.41 l=4 $ SHP near 0.46 V at tt
XRLP2 IDP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.37 $ tap for the DAC, sets the 8 mV step
XRLN1 SHN IDN VSS sky130_fd_pr__res_high_po w=1.41 l=4 $ SHN near 0.46 V at tt
XRLN2 IDN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.37 $ tap for the DAC, sets the 8 mV step

* pole caps
* XCLP and XCLN set the shaper pole together with the device load on each output, the followers'
* gates among it. The bank below only follows R_L, so a shift of the shaper's pole is made here.
XCLP SHP VSS sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ pole cap, 0.92 pF
XCLN SHN VSS sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ pole cap, 0.92 pF

* pole cap bank
* Cap i is switched in while T[i] is low, so bin 0 gets all four. The steps cover only 86% of the
* resistor spread because the pair output resistance does not track R_L.
XCP0 SHP KP0 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 $ 123 fF
XMKP0 KP0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCP1 SHP KP1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 73 fF
XMKP1 KP1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCP2 SHP KP2 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58 $ 66 fF
XMKP2 KP2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCP3 SHP KP3 sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03 $ 76 fF
XMKP3 KP3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCN0 SHN KN0 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 $ 123 fF
XMKN0 KN0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCN1 SHN KN1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 73 fF
XMKN1 KN1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCN2 SHN KN2 sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58 $ 66 fF
XMKN2 KN2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns
XCN3 SHN KN3 sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03 $ 76 fF
XMKN3 KN3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ Ron x C under 0.1 ns

.ends tersa_shaper
