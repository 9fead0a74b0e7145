* tersa_outbuf: PMOS source followers driving the output pads

.subckt tersa_outbuf VDD VSS SHP SHN OUTP OUTN VBN VBP

* current sources
XMCP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 25x the VBP diode, 0.5 mA
XMCN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 25x the VBP diode, 0.5 mA

* followers
* L is 0.2 to hold the gain near 0.96 against output conductance. At L = 0.3 the higher V_SG
* pushed OUTP up until the current source above left saturation at ss and 85 C.
XMFP VSS SHP OUTP OUTP sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ OUTP near 1.33 V at tt
XMFN VSS SHN OUTN OUTN sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ OUTP near 1.33 V at tt

.ends tersa_outbuf
