* cdet ac bench: VLOG to amp_out, open and from the auto-zero
vdd vdd 0 {vdd}
vlog vlog 0 dc {vdd} ac 1 sin({vdd} 1m 1k 0 0 0)
* TRIG is high for the .op and .ac, so the switch is open; the transient starts closed and opens at 2 us
vtrig trig 0 dc {vdd} pwl(0 0 2u 0 2.005u {vdd})
xdut vdd 0 vlog trig req cdet

.control
op
let amp_in_v = v(xdut.amp_in)
let amp_out_v = v(xdut.amp_out)
echo "amp_in_v = $&amp_in_v"
echo "amp_out_v = $&amp_out_v"
let supply = v(vdd)
set supply = "$&supply"
ac dec 100 1k 1g
wrdata ac.txt vm(xdut.amp_out)

* SENSING GAIN
* a 1 mV sine at the centre of the band, from the closed switch through its opening
let gain = db(v(xdut.amp_out))
meas ac peak_db max gain
let edge_db = peak_db - 3
meas ac f_rise when gain=edge_db rise=1
meas ac f_fall when gain=edge_db fall=1
let fsig = sqrt(f_rise * f_fall)
let vsig = 0.001
alter @vlog[sin] = [ $supply $&vsig $&fsig 0 0 0 ]
let tstep = 0.005 / fsig
let tstop = 2.1e-6 + 1.6 / fsig
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
wrdata tran.txt v(xdut.amp_out) v(vlog) v(xdut.buf_n)
.endc
.end
