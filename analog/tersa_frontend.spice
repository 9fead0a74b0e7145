* tersa_frontend: preamp and reference preamp, M1 of each in one common-centroid array

.subckt tersa_frontend VDD VSS IN OUTM FBO FBI OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VCAS
xpre VDD VSS IN OUTM FBO FBI VREF T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VCAS tersa_preamp
xref VDD VSS OUTR VREF RFBO RFBI T0 T1 T2 T3 TB0 TB1 TB2 TB3 VBN VBM VCAS tersa_refamp
.ends tersa_frontend
