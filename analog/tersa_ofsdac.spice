* tersa_ofsdac: 4-bit offset DAC, binary PMOS cells steered between IDP and IDN

.subckt tersa_ofsdac VDD VSS O0 O1 O2 O3 OB0 OB1 OB2 OB3 IDP IDN IDAC

* bias: the main core's DAC line into a diode beside XMI
XMD IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, the density of the core's VBP diode

* unit reference
* The cells copy VGS(XMA)/XRU rather than the bias current. The bias current times R_L grows
* about 30% from -20 C to 85 C, which would move a held offset code by several mV. XMA is sized
* so that the output step stays within 1% over that range, and XRU is the same resistor type as
* R_L, so the step does not follow the resistor corner either.
XMI Y IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3.7 uA into XMA
XMA Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=3.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ long, VGS about 0.86 V with a flat step over temperature
XMB Z Y X X sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ body on its source in deep n-well, low VGS for XMI
XRU X VSS VSS sky130_fd_pr__res_high_po w=1.41 l=437 $ about 100 kOhm, 8.5 uA
XMZ Z Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five unit fingers
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ makes Y the dominant pole of the loop

* bit 0
XMC0 D0 Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit finger, 1.98 uA
XMSP0 D0 O0 IDP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ width follows the cell current
XMSN0 D0 OB0 IDN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ width follows the cell current

* bit 1
XMC1 D1 Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 unit fingers, 3.96 uA
XMSP1 D1 O1 IDP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width follows the cell current
XMSN1 D1 OB1 IDN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width follows the cell current

* bit 2
XMC2 D2 Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 unit fingers, 7.92 uA
XMSP2 D2 O2 IDP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width follows the cell current
XMSN2 D2 OB2 IDN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width follows the cell current

* bit 3
XMC3 D3 Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 unit fingers, 15.8 uA
XMSP3 D3 O3 IDP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width follows the cell current
XMSN3 D3 OB3 IDN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ width follows the cell current

* zero cell
* One more unit always goes to IDN, so code 8 puts 8 units on each side and applies no offset.
XMZC DZ Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit finger, 1.98 uA
XMSZ DZ VDD IDN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, matches the drain voltage of the other cells

.ends tersa_ofsdac
