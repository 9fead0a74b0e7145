* wafer probe: read TRP with 50 uA at 27 C, bin it, set BIN, return to the corner
* The netlist's .temp line leaves the corner's temperature in the variable temp.
set corner_tempv = $temp
option temp=27
alter itrp dc = 50u
op
let logic_high = v(vdd)
set logic_highv = $&logic_high
let trp_v = v(trp)
let trim_bin = 2
if trp_v < 0.485
  let trim_bin = 1
end
if trp_v < 0.455
  let trim_bin = 0
end
if trp_v > 0.515
  let trim_bin = 3
end
if trp_v > 0.545
  let trim_bin = 4
end
if trp_v < 0.375 | trp_v > 0.625
  echo "probe fault: TRP reads $&trp_v V at 50 uA, beyond +-25 percent; no trim code"
  quit
end
alter vbin0 dc = 0
alter vbin1 dc = 0
alter vbin2 dc = 0
if trim_bin = 1 | trim_bin = 3
  alter vbin0 dc = $logic_highv
end
if trim_bin = 2 | trim_bin = 3
  alter vbin1 dc = $logic_highv
end
if trim_bin = 4
  alter vbin2 dc = $logic_highv
end
print trim_bin
alter itrp dc = 0
option temp=$corner_tempv
