* TERSA model bench: the model's 4 fC pulse
.param t0=100n

* detector
cdet in 0 {cdet}
iq 0 in pulse(0 {qin/1n} {t0} 0.1n 0.1n 0.9n 1)

* the channel's model, its card written by the bench
nchannel in outp outn tersa_model

* output loads
cloadp outp 0 2p
cloadn outn 0 2p

.control
pre_osdi tersa_channel.osdi
set wr_singlescale
set wr_vecnames
tran 0.05n 600n 0 0.1n
let outd = v(outp) - v(outn)
wrdata model_pulse.txt outd
.endc
.end
