* tersa_bias: constant-gm bias cores with start-up, and the current lines of a slice
* The cores' gate voltages stay inside the bias block: every block of a slice takes its bias as a
* current into a diode of its own, on its own rails. The row puts one core beside four line sets.

* The channel's bias: the cores and one slice's lines. VBN, VBP, VCB and VGM are brought out for
* the row's other line sets; the channel leaves them unconnected.
.subckt tersa_bias VDD VSS IBN IBM IMP ICAS ISH IDAC IOB VBN VBP VCB VGM
xcore VDD VSS VBN VBP VCB VGM tersa_bias_core
xlines VDD VSS VBN VBP VCB VGM IBN IBM IMP ICAS ISH IDAC IOB tersa_bias_lines
.ends tersa_bias

.subckt tersa_bias_core VDD VSS VBN VBP VCB VGM

* beta multiplier core
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBN reference diode, 20 uA
XMN2 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8x MN1 sets the VGS step
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25 $ 20.0 uA at tt
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with MP2
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VBP reference diode, 20 uA

* start-up
* The injector pulls VBP to VSS rather than into VBN. Tied between VBP and VBN it shorted the two
* gates and held the core at 0.4 uA at ss_cold with the start-up still on.
XMS1 SU VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, starved by VBN once running
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of MN1, holds SU near VSS once running
xmstart VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, 40 uA peak into 20 pF of mirror gates

* the lines' cascode gate
XMP3 VCB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy
XMCB VCB VCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ narrow diode, one VGS and about 0.2 V above the sinks

* gm core of the preamps
* A second beta multiplier whose diode is a slice of the preamps' M1, at M1's length and current
* density. It holds gm x R of that slice constant, so M1, mirrored at the same density through
* the bleeds, keeps gm1 x R_C and with it A0 over temperature and process. XMG2 is cascoded
* because its DIBL moved the core's current 2.7% over the supply range at ss_cold, and the lvt
* mirror above leaves the cascode its headroom.
XMG1 VGM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ M1's length and current density
XMGC VGP VCB NGC VSS sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=16 ad=25.52 as=28.71 pd=180.64 ps=203.22 $ holds XMG2's drain
XMG2 NGC VGM NG VSS sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=16 ad=25.52 as=28.71 pd=180.64 ps=203.22 $ 16x XMG1, a large step against its DIBL
XRG NG VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.7 $ 17 uA at tt
XMPG1 VGM VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with XMPG2, long against its output conductance
XMPG2 VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the core's PMOS diode

* gm core start-up
XMSG1 SUG VGM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, starved by VGM once running
XMSG2 SUG VGM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SUG near VSS once running
xmstartg VGP SUG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector

* bypass
XC1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XC2 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, VBP follows VDD
XC3 VCB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XC4 VGM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XC5 VDD VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, VGP follows VDD

.ends tersa_bias_core

* One slice's current lines, each from a core's gate voltage. The gm core's sinks are cascoded
* from VCB. The main core's two sinks are not: a cascode from VCB left them 0.25 V and cost the
* followers 19% of their current; plain, they sit 0.3 to 0.5 V up, a diode's VSG below VDDO.
.subckt tersa_bias_lines VDD VSS VBN VBP VCB VGM IBN IBM IMP ICAS ISH IDAC IOB

* lines of the main core
XMPN IBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA into the front end's VBN diode
XMP4 ICAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the front end's cascode diodes
XMND IDAC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of XMN1 and 5% for its lower VDS, 10 uA out of the DAC's diode
XMNO IOB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of XMN1 and 5% for its lower VDS, 10 uA out of the followers' diode

* lines of the gm core
* Cascoded copies of the slice, so the bleeds' and the current sources' currents follow M1's
* density whatever the drop on the rails between the bias and the front end. The shaper's
* tails and sinks take their line from the same core, because its pair runs near gm/Id = 15,
* where this core's law holds its gain over temperature and the main core's does not.
XMGS NL VGM VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ 4x XMG1, 60 uA
XMGK IBM VCB NL VSS sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=7.975 pd=46.32 ps=57.9
XMGS2 NM VGM VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 1x XMG1, the current sources' line, 16 uA
XMGK2 IMP VCB NM VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMGS3 NS3 VGM VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 1x XMG1, the shaper's line
XMGK3 ISH VCB NS3 VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

.ends tersa_bias_lines
