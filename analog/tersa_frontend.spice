* tersa_frontend: preamp and reference preamp, M1 of each in one common-centroid array

.subckt tersa_frontend VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM ICAS

* bias diodes
XMDM IBM IBM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ one finger of the bleed row
XMDN IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sinks' diode
XMDC1 ICAS ICAS NC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two wide lvt diodes for the cascodes
XMDC2 NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

xpre VDD VSS IN OUTM FBO FBI VREF T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM ICAS tersa_preamp
xref VDD VSS OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 IBN IBM ICAS tersa_refamp
.ends tersa_frontend
