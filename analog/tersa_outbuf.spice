* tersa_outbuf: PMOS source followers driving the output pads

.subckt tersa_outbuf VDD VSS SHP SHN OUTP OUTN IOB

* bias: the main core's followers' line into a diode between the two current sources
XMO IOB IOB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, the density of the core's VBP diode

* current sources
XMCP OUTP IOB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=206.02 $ 45x the followers' diode, 0.39 mA at its lower VDS, trimmed for the 11 mW budget
XMCN OUTN IOB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=206.02 $ 45x the followers' diode, 0.39 mA at its lower VDS, trimmed for the 11 mW budget

* followers
* L is 0.2 to hold the gain near 0.96 against output conductance. At L = 0.3 the higher V_SG
* pushed OUTP up until the current source above left saturation at ss and 85 C. The width is
* doubled for the same reason at large pulses: at 480 um a 16 fC pulse at ss and -20 C took OUTP
* to 1.56 V and left the source 0.15 V, which cost 2.4% of the gain.
XMFP VSS SHP OUTP OUTP sky130_fd_pr__pfet_01v8 w=960 l=0.2 nf=96 ad=139.2 as=142.1 pd=987.84 ps=1008.42 $ OUTP near 1.28 V at tt
XMFN VSS SHN OUTN OUTN sky130_fd_pr__pfet_01v8 w=960 l=0.2 nf=96 ad=139.2 as=142.1 pd=987.84 ps=1008.42 $ OUTN near 1.28 V at tt

.ends tersa_outbuf
