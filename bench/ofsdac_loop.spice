* TERSA offset DAC loop bench: return ratio of the DAC's unit reference, two current injections
.include ../analog/tersa_channel.spice
.param cdet=20p
.include fixture.inc

vdd vdd 0 {vdd}

xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel

* The unit reference is a loop through Y and X: Y drives X through the follower XMB, and X drives
* Y back through XMA. With a shunt current into Y, then into X, T = -v(X)/v(Y) * v(Y)/v(X) is a
* return ratio (1 + T is the determinant over the two nodes' own admittances), so its margin reads
* like Tian's. The channel stays closed.
iprobe_y 0 xdut.xch.xsl.xdac.y dc 0 ac 0
iprobe_x 0 xdut.xch.xsl.xdac.x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
.include wafer_probe.inc

* source-drain voltage of the feed device XMI
op
let headroom_y_v = v(vdd) - v(xdut.xch.xsl.xdac.y)
print headroom_y_v

* a current into Y, then a current into X
alter iprobe_y acmag = 1
ac dec 20 10 10g
let hxy = v(xdut.xch.xsl.xdac.x) / v(xdut.xch.xsl.xdac.y)
set y_plot = $curplot
alter iprobe_y acmag = 0
alter iprobe_x acmag = 1
ac dec 20 10 10g
let hyx = v(xdut.xch.xsl.xdac.y) / v(xdut.xch.xsl.xdac.x)
let tdac = -{$y_plot}.hxy * hyx
wrdata ofsdac_loop.txt tdac
alter iprobe_x acmag = 0
.endc
.end
