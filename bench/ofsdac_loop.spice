* TERSA offset DAC loop bench: return ratio of the DAC's unit reference, two current injections
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

* The unit reference is a loop of two nodes inside tersa_ofsdac: Y (XMI, XMA's drain, XCY, XMB's
* gate) drives X (XMB's source, XRU, XMA's gate) through the follower XMB, and X drives Y through
* XMA. The channel is left closed and unchanged; two shunt current sources on the inner nodes, 0 in
* DC, inject in turn. With H_XY = v(X)/v(Y) for a current into Y and H_YX = v(Y)/v(X) for a current
* into X, T = -H_XY H_YX, and 1 + T is the circuit's determinant over the product of the two nodes'
* own admittances, so T has the loop's closed-loop poles as the zeros of 1 + T and serves the
* Nyquist test and the margin as a return ratio does. Every other node, Z and XMZ's mirror gates
* among them, stays in the circuit with its real load.
iprobe_y 0 xdut.xch.xdac.y dc 0 ac 0
iprobe_x 0 xdut.xch.xdac.x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* source-drain voltage of the feed device XMI
op
let headroom_y_v = v(vdd) - v(xdut.xch.xdac.y)
print headroom_y_v

* a current into Y, then a current into X
alter iprobe_y acmag = 1
ac dec 20 10 10g
let hxy = v(xdut.xch.xdac.x) / v(xdut.xch.xdac.y)
set y_plot = $curplot
alter iprobe_y acmag = 0
alter iprobe_x acmag = 1
ac dec 20 10 10g
let hyx = v(xdut.xch.xdac.y) / v(xdut.xch.xdac.x)
let tdac = -{$y_plot}.hxy * hyx
wrdata ofsdac_loop.txt tdac
alter iprobe_x acmag = 0
.endc
.end
