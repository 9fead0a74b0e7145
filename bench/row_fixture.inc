* TERSA row fixture: board supplies through the package, detectors, static pins, probe, loads
* cdet0 to cdet3 are the detectors; a bench may set one of them to an input's pad alone.
.param cdet0=20p cdet1=20p cdet2=20p cdet3=20p

* board supplies, steady unless a start-up bench ramps them; the wafer probe reads its logic
* level from vdd
vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
vddo vddo 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})

* package: two pins a rail, 2 nH and 0.2 Ohm a pin
lpa1 vdd pa1 2n
rpa1 pa1 vdda 0.2
lpa2 vdd pa2 2n
rpa2 pa2 vdda 0.2
lga1 0 ga1 2n
rga1 ga1 vssa 0.2
lga2 0 ga2 2n
rga2 ga2 vssa 0.2
lpo1 vddo po1 2n
rpo1 po1 vddop 0.2
lpo2 vddo po2 2n
rpo2 po2 vddop 0.2
lgo1 0 go1 2n
rgo1 go1 vsso 0.2
lgo2 0 go2 2n
rgo2 go2 vsso 0.2

xdut vdda vssa vddop vsso in0 in1 in2 in3 outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
+ bin0 bin1 bin2 ofs0_0 ofs0_1 ofs0_2 ofs0_3 ofs1_0 ofs1_1 ofs1_2 ofs1_3
+ ofs2_0 ofs2_1 ofs2_2 ofs2_3 ofs3_0 ofs3_1 ofs3_2 ofs3_3 trp tersa_row4

* detectors, returned to the board's ground
cdet0 in0 0 {cdet0}
cdet1 in1 0 {cdet1}
cdet2 in2 0 {cdet2}
cdet3 in3 0 {cdet3}

* BIN, bussed to the four decoders, through a driver's output resistance; set by the probe step
vbin0 bin0d 0 0
vbin1 bin1d 0 0
vbin2 bin2d 0 0
rbin0 bin0d bin0 1k
rbin1 bin1d bin1 1k
rbin2 bin2d bin2 1k

* offset code 8 on every slice, no correction, the high bit following the A supply
rofs00 0 ofs0_0 1k
rofs01 0 ofs0_1 1k
rofs02 0 ofs0_2 1k
rofs03 vdd ofs0_3 1k
rofs10 0 ofs1_0 1k
rofs11 0 ofs1_1 1k
rofs12 0 ofs1_2 1k
rofs13 vdd ofs1_3 1k
rofs20 0 ofs2_0 1k
rofs21 0 ofs2_1 1k
rofs22 0 ofs2_2 1k
rofs23 vdd ofs2_3 1k
rofs30 0 ofs3_0 1k
rofs31 0 ofs3_1 1k
rofs32 0 ofs3_2 1k
rofs33 vdd ofs3_3 1k

* wafer-probe current, on only while TRP is read
itrp 0 trp 0

* output loads
cloadp0 outp0 0 2p
cloadn0 outn0 0 2p
cloadp1 outp1 0 2p
cloadn1 outn1 0 2p
cloadp2 outp2 0 2p
cloadn2 outn2 0 2p
cloadp3 outp3 0 2p
cloadn3 outn3 0 2p
