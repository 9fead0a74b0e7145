* noise split case: tests/noise_split.test runs ngspice -b divider.sp in a scratch folder for the raw files
.subckt kitres a b
rbody a b 1k
.ends kitres
.subckt stage drain gate
mx drain gate 0 0 nch w=10u l=1u
.ends stage
.model nch nmos level=1 vto=0.5 kp=100u kf=1e-25
.include cells.spice

* divider: the block's wire and kit resistor over r2
vin in 0 dc 0 ac 1
xblk in out blk
r2 out 0 1k
c1 out 0 100n

* common-source stage for transistor noise and its parts
vdd vdd 0 1.8
vgate gate 0 dc 1 ac 1
rload vdd drain 10k
xm1 drain gate stage

.control
set num_threads=1
set filetype=ascii
noise v(out) vin dec 1 1k 1meg 1
write divider_integrated.raw all
setplot previous
write divider_spectrum.raw all
noise v(drain) vgate dec 1 1k 1meg 1
setplot previous
write stage_spectrum.raw all
.endc
.end
