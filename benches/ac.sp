* cdet ac bench: VLOG to amp_out
vdd vdd 0 {vdd}
vlog vlog 0 dc {vdd} ac 1
vtrig trig 0 0
xdut vdd 0 vlog trig req cdet

.control
op
let amp_in_v = v(xdut.amp_in)
let amp_out_v = v(xdut.amp_out)
echo "amp_in_v = $&amp_in_v"
echo "amp_out_v = $&amp_out_v"
ac dec 100 1k 1g
wrdata ac.txt vm(xdut.amp_out)
.endc
.end
