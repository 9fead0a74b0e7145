* tersa_frontend: preamp and reference preamp, M1 of each in one common-centroid array

.subckt tersa_frontend VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS

* bias diodes
* Each line from tersa_bias ends here, beside the devices it biases and on their rails, so the
* drop on the rails between the blocks does not enter a gate voltage.
XMDM IBM IBM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ one finger of the bleed row
XMDP IMP IMP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of XMP, the current sources' line
XMDN IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sinks' diode
XMDC1 ICAS ICAS NC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two lvt diodes for the cascodes, 10 uA
XMDC2 NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpre VDD VSS IN OUTM FBO FBI VREF T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS tersa_preamp
xref VDD VSS OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM IMP ICAS tersa_refamp
.ends tersa_frontend
