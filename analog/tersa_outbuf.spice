* tersa_outbuf: PMOS source followers driving the output pads

.subckt tersa_outbuf VDD VSS SHP SHN OUTP OUTN VBN VBP

* current sources
XMCP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 25x the VBP diode, 0.5 mA
XMCN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 25x the VBP diode, 0.5 mA

* followers
* L is 0.17 rather than 0.15 because at 0.15 the output conductance takes the gain down to 0.84 at ff.
XMFP VSS SHP OUTP OUTP sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ gm about 6.4 mS, OUTP near 1.28 V
XMFN VSS SHN OUTN OUTN sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ gm about 6.4 mS, OUTP near 1.28 V

.ends tersa_outbuf
